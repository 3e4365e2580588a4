coqslope conversion of one frame
.include spice/coqslope_core.spice

.include bench/chain_fixture.spice
.include bench/tran_settings.spice

* CLOCK AND POWER-DOWN
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
vpd pdsrc 0 0

.save v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.busy) v(xcore.out) v(xcore.sigs) i(vdda) v(xcore.vcm)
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
meas tran iavg avg i(vdda) from=$&tframe to=45.2u
let ivdda_ua = -iavg*1e6
print vout_int_v ivdda_ua
linearize v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata conv.txt v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
