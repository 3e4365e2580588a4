model_path_sweep: current path transfer beyond both ends of the range, SUM held at VCM

.include bench/frontend_fixture.spice

* ELECTRODE
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p

.control
dc iel -0.3u 10.4u 0.1u
let isum = i(vsum)
wrdata path_sweep.txt isum
.endc
.end
