model_res_noise: thermal noise of res_high_po in .noise

itest 0 n 0 ac 1
xr n 0 0 sky130_fd_pr__res_high_po w=0.35 l=30

.options sparse
.control
set num_threads=1
ac lin 1 1k 1k
let magnitude = mag(v(n))
let res_ohm = magnitude
echo "res_ohm = $&res_ohm"
noise v(n) itest dec 1 1k 10k
setplot noise1
let res_noise_nv = onoise_spectrum[0]*1e9
echo "res_noise_nv = $&res_noise_nv"
.endc
.end
