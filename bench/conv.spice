coqslope conversion of one frame
.include spice/coqslope_core.spice

.include bench/chain_fixture.spice
.include bench/tran_settings.spice

* CLOCK AND POWER-DOWN
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
vpd pdsrc 0 0

.save v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.busy) v(xcore.out) v(xcore.sigs) i(vdda) v(xcore.vcm) v(xcore.sum)
.tran 10n 45.5u
.csparam vhalf={vddd/2}

.control
set xtrtol=$&xtrtol
if $&klu
  option klu
end
run
let outvcm = v(xcore.out) - v(xcore.vcm)
wrdata conv_out.txt outvcm v(xcore.sigs)
meas tran tframe when v(xcore.busy)=$&vhalf rise=1
meas tran tint when v(xcore.sigs)=$&vhalf fall=1
meas tran vout_int_v find v(xcore.out) at=$&tint

* SUM OVER THE SWING
* Read a cycle after reset opens and a cycle before the steering edge, clear of both edges.
let tfirst = tint - 12.7u
let tlast = tint - 0.1u
meas tran sum_first find v(xcore.sum) at=$&tfirst
meas tran sum_last find v(xcore.sum) at=$&tlast
meas tran out_first find v(xcore.out) at=$&tfirst
meas tran out_last find v(xcore.out) at=$&tlast
let sum_step_mv = (sum_last - sum_first)*1e3
let out_step_mv = (out_last - out_first)*1e3
print sum_step_mv out_step_mv
meas tran iavg avg i(vdda) from=$&tframe to=45.2u
let ivdda_ua = -iavg*1e6
print vout_int_v ivdda_ua
linearize v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata conv.txt v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
