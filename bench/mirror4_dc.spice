mirror4 DC transfer from an ideal input current into a held SUM

.include spice/bias.spice

* SUPPLIES AND CONTROL LEVELS
* Awake, with the signal steered to SUM.
vvdda VDDA 0 {vdd}
vpd PD 0 0
vpdb PD_B 0 {vddd}
vsigs SIGS 0 {vddd}
vsigsb SIGS_B 0 0

* REFERENCE
iiref 0 IREF 10u
riref IREF 0 1G

* BIAS AND MIRROR
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xmirror4 IIN SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4

* INPUT AND OUTPUT
* The front end's 3 uA bias plus 0 to 10 uA of signal, drawn out of IIN.
iin IIN 0 3u
vsum SUM 0 {0.7*vdd}

.control
dc iin 3u 13u 0.1u
let isum = i(vsum)
wrdata mirror4_dc.txt isum
let gain = (isum[100] - isum[0])/10u
let offset = isum[0]*1e9
echo "gain = $&gain"
echo "offset_na = $&offset"
.endc
.end
