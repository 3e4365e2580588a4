current path transfer, ocb2 and mirror4 into a held SUM

* SUPPLIES
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}

* CONTROL LEVELS
vlow low 0 0
vhigh high 0 {vdd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvsigs low 0 0 VDDD VDDD SIGS sky130_fd_sc_hd__inv_1
xinvsigsb high 0 0 VDDD VDDD SIGS_B sky130_fd_sc_hd__inv_1

* REFERENCE
iiref 0 IREF 10u
riref IREF 0 1G

* HOLD AND ELECTRODE
.param vhold=0.35
vhsrc hsrc 0 {vhold}
rhold hsrc hold 1k
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p

* FRONT END
xbias IREF VCM DUMP NB NC PB PC PD PD_B VDDA 0 bias
xocb2 IIN hold IOUT PD PD_B NB NC PB PC VDDA 0 ocb2
xmirror4 IOUT SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4
vsum SUM 0 {0.7*vdd}

.control
set wr_singlescale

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
