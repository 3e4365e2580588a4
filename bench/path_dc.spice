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

* OUTPUT AT THE LOW END OF THE DUMP WINDOW
* The top of the window is VCM itself, the sweep above.
op
let vlow = v(VCM) - 0.3
alter vsum dc = $&vlow
dc iel 0 10u 0.1u
let isum = i(vsum)
let gain = (isum[100] - isum[0])/10u
let offset = isum[0]*1e9
echo "gain_dump_low = $&gain"
echo "offset_dump_low_na = $&offset"
.endc
.end
