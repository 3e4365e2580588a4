coqslope over-range frame followed by an in-range frame
.include spice/coqslope_core.spice
.param iin=5u
.include bench/chain_fixture.spice
.include bench/tran_settings.spice

* OVER-RANGE STEP
* The electrode source adds 5.5 uA through frame 0 only, so frame 0 reads 10.5 uA and frame 1 reads iin.
ielstep hold iin pwl(0 5.5u 45.2u 5.5u 45.21u 0)

* CLOCK AND POWER-DOWN
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
vpd pdsrc 0 0

.save v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sigs) v(xcore.out) v(xcore.vcm)
.tran 10n 85.5u

.control
set xtrtol=$&xtrtol
if $&klu
  option klu
end
run
let outvcm = v(xcore.out) - v(xcore.vcm)
wrdata overrange_out.txt outvcm v(xcore.sigs)
linearize v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata overrange.txt v(drdy) v(ovr) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
