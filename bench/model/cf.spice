model_cf: feedback capacitance from the slope of OUT under a known current into SUM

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
vrst rstsrc 0 pwl(0 {vddd} 1.0003u {vddd} 1.0013u 0)
rrst rstsrc cfl 50
xrstinv cfl 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2

* TEST CURRENT
* 1.25 uA into SUM for 128 cycles, the charge of a mid-scale conversion.
itest 0 SUM pwl(0 0 1.5u 0 1.501u 1.25u 14.3u 1.25u 14.301u 0)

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
.tran 2n 14.5u

.control
run
meas tran early find v(OUT) at=2u
meas tran late find v(OUT) at=14u
let cf_pf = 1.25u*12u/(early - late)*1e12
echo "cf_pf = $&cf_pf"
.endc
.end
