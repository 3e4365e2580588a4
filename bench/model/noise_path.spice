model_noise_path: current noise at SUM of ocb2, mirror4 and the cancel sink at mid-scale and full scale, SUM held at VCM

.include bench/frontend_fixture.spice
.options sparse

* ELECTRODE
iel hold IIN dc 5u ac 1
rel IIN hold 10Meg
cel IIN hold 50p

* CURRENT SENSE
* One volt per ampere of SUM current, so the output noise reads in A/sqrt(Hz).
hsense isense 0 vsum 1

.control
set num_threads=1
noise v(isense) iel dec 20 1 100Meg
setplot noise1
wrdata noise_path.txt onoise_spectrum

* FULL SCALE
alter iel dc = 10u
noise v(isense) iel dec 20 1 100Meg
setplot noise3
wrdata noise_path_fs.txt onoise_spectrum
.endc
.end
