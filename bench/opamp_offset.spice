opamp_offset: level that reset leaves on OUT against VCM

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* REFERENCE
iref 0 IREF 10u
riref IREF 0 1G

* CONTROL LEVELS
* Awake, rundown steered to DUMP, comparator clock held low.
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvrds high 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2
xinvrdsb low 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2
xclkgate high high 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2

* RESET
* Cf is shorted for 1 us and released with the chain's driver.
vrst rstsrc 0 pwl(0 {vddd} 1.0003u {vddd} 1.0013u 0)
rrst rstsrc cfl 50
xrstinv cfl 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2

* INTEGRATOR AND ITS LOADS
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
xinteg SUM OUT VCM RST_B PD PD_B NB NC PB PC VDDA 0 integ
xcmp OUT VCM CLKC DEC PD PD_B VDDA 0 strongarm
xdecbuf DEC 0 0 VDDD VDDD deci sky130_fd_sc_hd__buf_1
.nodeset v(DEC)=0

* WIRE LOADS
cwsum SUM 0 30f
cwout OUT 0 50f
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.save v(OUT) v(VCM)
.tran 2n 2.5u

.control
run
let level = v(OUT) - v(VCM)
meas tran closed avg level from=0.8u to=1u
meas tran held avg level from=2u to=2.5u
let vos_reset_mv = closed*1e3
let vos_mv = held*1e3
echo "vos_reset_mv = $&vos_reset_mv"
echo "vos_mv = $&vos_mv"

* OUT left high by reset needs fewer counts to reach VCM, so the code reads low.
let vos_codes = -vos_mv/3.125
echo "vos_codes = $&vos_codes"
.endc
.end
