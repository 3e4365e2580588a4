coqslope first conversions after power-down
.include spice/coqslope_core.spice

.include bench/chain_fixture.spice
.include bench/tran_settings.spice

* CLOCK AND POWER-DOWN
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
vpd pdsrc 0 pwl(0 {vddd} 1.03u {vddd} 1.031u 0)

.save v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.busy) v(pdpin) v(xcore.out) v(xcore.sigs) v(xcore.vcm)
.tran 10n 86.3u

.control
set xtrtol=$&xtrtol
if $&klu
  option klu
end
run
let outvcm = v(xcore.out) - v(xcore.vcm)
wrdata wake_out.txt outvcm v(xcore.sigs)
linearize v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pdpin) v(xcore.busy)
wrdata wake.txt v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pdpin) v(xcore.busy)
.endc
.end
