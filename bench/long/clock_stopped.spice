coqslope power-down through a stopped clock
.include spice/coqslope_core.spice
.include bench/chain_fixture.spice
.include bench/tran_settings.spice

* CLOCK AND POWER-DOWN
* PD cuts frame 0 at 20 us, the clock stops low from 21 to 60 us, and PD is released at 40 us while it is stopped.
vclkrun clkrun 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
bclk clksrc 0 v = (time < 21u || time > 60u) ? v(clkrun) : 0
vpd pdsrc 0 pwl(0 0 20.03u 0 20.031u {vddd} 40.03u {vddd} 40.031u 0)

.save v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pdpin) v(xcore.busy) v(xcore.sigs) v(xcore.out) v(xcore.vcm)
.tran 10n 145.5u

.control
set xtrtol=$&xtrtol
if $&klu
  option klu
end
run
let outvcm = v(xcore.out) - v(xcore.vcm)
wrdata clock_stopped_out.txt outvcm v(xcore.sigs)
linearize v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pdpin) v(xcore.busy)
wrdata clock_stopped.txt v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pdpin) v(xcore.busy)
.endc
.end
