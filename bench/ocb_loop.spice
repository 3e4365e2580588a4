front end loop gain, ocb2 loaded by mirror4, broken at d and at g2

.include bench/frontend_fixture.spice
.include bench/ocb_breaks.spice
.end
