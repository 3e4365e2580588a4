front end input impedance, ocb2 loaded by mirror4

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
iel hold el {iin}
rel el hold 10Meg
cel el hold 50p

* The test current returns to ground, not through the hold node, because X follows
* VHOLD and the hold resistor would otherwise appear in series with the input.
itest 0 el dc 0 ac 1
vmeas el IIN 0

* FRONT END
xbias IREF VCM DUMP NB NC PB PC PD PD_B VDDA 0 bias
xocb2 IIN hold IOUT PD PD_B NB NC PB PC VDDA 0 ocb2
xmirror4 IOUT SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4
vsum SUM 0 {0.7*vdd}

.control
op
ac dec 20 1 10k
let zin = mag(v(IIN)/i(vmeas))
meas ac rin_worst max zin
echo "rin_ohm = $&rin_worst"
.endc
.end
