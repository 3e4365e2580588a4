current path transfer, ocb2 and mirror4 into a held SUM

.include bench/frontend_fixture.spice

* ELECTRODE
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p

.control

* SUM AT VCM
dc iel 0 10u 0.1u
let isum = i(vsum)
wrdata path_dc.txt isum
let gain = (isum[100] - isum[0])/10u
let offset = isum[0]*1e9
echo "gain = $&gain"
echo "offset_na = $&offset"
set gain_vcm = $&gain
set offset_vcm = $&offset

* MID-SCALE
* 5 uA reads 128 codes when SUM carries 1.25 uA, one code per 9.766 nA at SUM.
* More current at SUM reads high.
let isum_5u_ua = isum[50]*1e6
let isum_5u_codes = (isum[50] - 1.25u)/9.765625n
echo "isum_5u_ua = $&isum_5u_ua"
echo "isum_5u_codes = $&isum_5u_codes"

* OUTPUT AT THE LOW END OF THE DUMP WINDOW
* The top of the window is VCM itself, the sweep above.
op
let dump_below_vcm = v(VCM) - v(DUMP)
echo "dump_below_vcm_v = $&dump_below_vcm"
let vlow = v(VCM) - 0.3
alter vsum dc = $&vlow
dc iel 0 10u 0.1u
let isum = i(vsum)
let gain = (isum[100] - isum[0])/10u
let offset = isum[0]*1e9
echo "gain_dump_low = $&gain"
echo "offset_dump_low_na = $&offset"

* SHIFT ACROSS THE WINDOW
let gain_shift = (gain/($gain_vcm) - 1)*100
let offset_shift = offset - ($offset_vcm)
echo "gain_dump_shift_pct = $&gain_shift"
echo "offset_dump_shift_na = $&offset_shift"
.endc
.end
