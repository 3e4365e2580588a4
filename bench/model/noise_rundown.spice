model_noise_rundown: current noise of the rundown sink, SUM held at VCM

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* CONTROL LEVELS
* Awake, rundown steered to SUM.
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvrds low 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2
xinvrdsb high 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2

* REFERENCE
iref 0 IREF dc 10u ac 1
riref IREF 0 1G

* BIAS AND RUNDOWN
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
vsum SUM 0 {0.7*vdd}

* WIRE LOADS
cwvcm VCM 0 100f
cwdump DUMP 0 50f

* CURRENT SENSE
hsense isense 0 vsum 1

.options sparse
.control
set num_threads=1
noise v(isense) iref dec 20 1 100Meg
setplot noise1
wrdata noise_rundown.txt onoise_spectrum
.endc
.end
