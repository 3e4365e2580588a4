model_comp_noise: gain, delay and output noise of the comparator's preamplifier, integrator in reset

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* REFERENCE
iref 0 IREF 10u
riref IREF 0 1G

* CONTROL LEVELS
* Awake, Cf shorted, rundown steered to DUMP, comparator in precharge.
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvrds high 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2
xinvrdsb low 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2
xclkgate high high 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2
xrstinv high 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2

* INTEGRATOR AND COMPARATOR
* The probe source in series with the comparator's input carries the test signal.
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
xinteg SUM OUT VCM RST_B PD PD_B NB NC PB PC VDDA 0 integ
vprobe cin OUT dc 0 ac 1
xcmp cin VCM CLKC DEC PD PD_B VDDA 0 strongarm
xdecbuf DEC 0 0 VDDD VDDD deci sky130_fd_sc_hd__buf_1
.nodeset v(DEC)=0

* WIRE LOADS
cwsum SUM 0 30f
cwout OUT 0 50f
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.options sparse
.control
set num_threads=1

* GAIN AND DELAY
* The delay is the phase lag at 1 MHz, well below the preamplifier's pole.
ac dec 20 1k 1G
let preamp = v(xcmp.ap) - v(xcmp.an)
let magnitude = mag(preamp)
let phase = ph(preamp)
meas ac gain0 find magnitude at=1k
meas ac phase1 find phase at=1Meg
let comp_gain = gain0
let comp_delay_ns = -phase1/(2*pi*1Meg)*1e9
echo "comp_gain = $&comp_gain"
echo "comp_delay_ns = $&comp_delay_ns"

* NOISE
noise v(xcmp.ap, xcmp.an) vprobe dec 20 1 1G
setplot noise1
wrdata comp_noise.txt onoise_spectrum
.endc
.end
