front end input impedance, ocb2 loaded by mirror4

.include bench/frontend_fixture.spice

* ELECTRODE
iel hold el {iin}
rel el hold 10Meg
cel el hold 50p

* The test current returns to ground, not through the hold node, because X follows
* VHOLD and the hold resistor would otherwise appear in series with the input.
itest 0 el dc 0 ac 1
vmeas el IIN 0

.control
op
ac dec 20 1 10k
let zin = mag(v(IIN)/i(vmeas))
meas ac rin_worst max zin
echo "rin_ohm = $&rin_worst"
wrdata fe_rin.txt zin
.endc
.end
