model_inject: steps of OUT at the reset, signal and rundown steering edges, no signal

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ELECTRODE AND HOLD
vhold hold 0 0.35
rhold hold vholdpin 1k
iel hold IIN 0
rel IIN hold 10meg
cel IIN hold 50p

* REFERENCE
iref 0 IREF 10u
riref IREF 0 1G

* CONTROL LEVELS
* Awake, comparator clock held low.
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xclkgate high high 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2

* SWITCH DRIVES
* The logic's edges of a frame, shortened. At 1.4 us reset opens and the signal goes to
* SUM, at 2.9 us the signal goes to DUMP and the rundown to SUM, through the chain's cells.
vcf cfsrc 0 pwl(0 {vddd} 1.4u {vddd} 1.4001u 0)
rcf cfsrc cfl 50
xrstinv cfl 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2
vsig sigsrc 0 pwl(0 0 1.4u 0 1.4001u {vddd} 2.9u {vddd} 2.9001u 0)
rsig sigsrc sigl 50
xsiginv sigl 0 0 VDDD VDDD SIGS_B sky130_fd_sc_hd__inv_2
xsigbuf SIGS_B 0 0 VDDD VDDD SIGS sky130_fd_sc_hd__inv_2
vrd rdsrc 0 pwl(0 0 2.9u 0 2.9001u {vddd})
rrd rdsrc rdl 50
xrdinv rdl 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2
xrdbuf RDS_B 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2

* CHAIN
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xocb2 IIN vholdpin feout PD PD_B NB NC PB PC BHOLD VDDA 0 ocb2
xmirror4 feout SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
xinteg SUM OUT VCM RST_B PD PD_B NB NC PB PC VDDA 0 integ
xcmp OUT VCM CLKC DEC PD PD_B VDDA 0 strongarm
xdecbuf DEC 0 0 VDDD VDDD deci sky130_fd_sc_hd__buf_1
.nodeset v(DEC)=0

* WIRE LOADS
cwfeout feout 0 50f
cwsum SUM 0 30f
cwout OUT 0 50f
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.save v(OUT) v(VCM)
.tran 1n 3.9u

.control
run
let level = v(OUT) - v(VCM)

* CLOSED
meas tran closed avg level from=1.0u to=1.35u

* INTEGRATE
* The line through OUT after settling is taken back to both edges, so the offset
* current's ramp stays out of the steps.
meas tran integrate0 find level at=1.8u
meas tran integrate1 find level at=2.8u
let drift = (integrate1 - integrate0)/1u
let opened = integrate0 - drift*0.4u
let ended = integrate1 + drift*0.1u

* RUNDOWN
meas tran rundown0 find level at=3.3u
meas tran rundown1 find level at=3.8u
let slope = (rundown1 - rundown0)/0.5u
let started = rundown0 - slope*0.4u

let vclosed_mv = closed*1e3
let step_start_mv = (opened - closed)*1e3
let step_rundown_mv = (started - ended)*1e3
let count_mv = slope*100n*1e3
echo "vclosed_mv = $&vclosed_mv"
echo "step_start_mv = $&step_start_mv"
echo "step_rundown_mv = $&step_rundown_mv"
echo "count_mv = $&count_mv"
.endc
.end
