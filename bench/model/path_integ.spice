model_path_integ: current path transfer into SUM at the integrator's virtual ground

.include bench/frontend_chain.spice

* ELECTRODE
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p

* CONTROL LEVELS
* Reset closed, so the op-amp holds SUM at VCM plus its own offset and takes the path's current through the switch. Rundown steered to DUMP, comparator clock low.
xinvrst high 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2
xinvrds high 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2
xinvrdsb low 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2
xclkgate high high 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2

* INTEGRATOR AND ITS LOADS
vsense SUM SUMI 0
xrundown SUMI DUMP RDS RDS_B NB NC VDDA 0 rundown
xinteg SUMI OUT VCM RST_B PD PD_B NB NC PB PC VDDA 0 integ
xcmp OUT VCM CLKC DEC PD PD_B VDDA 0 strongarm
xdecbuf DEC 0 0 VDDD VDDD deci sky130_fd_sc_hd__buf_1
.nodeset v(DEC)=0

* WIRE LOADS
cwsum SUMI 0 30f
cwout OUT 0 50f
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.control
dc iel -0.3u 10.4u 0.1u
let isum = i(vsense)
let vsum = v(SUMI) - v(VCM)
wrdata path_integ.txt isum vsum
.endc
.end
