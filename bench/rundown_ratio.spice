rundown_ratio: rundown current against IREF, SUM held at VCM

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
iref 0 IREF 10u
riref IREF 0 1G

* BIAS AND RUNDOWN
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
vsum SUM 0 {0.7*vdd}

* WIRE LOADS
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.control
op
let ird = -i(vsum)*1e6
echo "ird_ua = $&ird"

* A rundown current that is low makes the count, and so the code, read high.
let ird_codes = 128*(1.25/ird - 1)
echo "ird_codes = $&ird_codes"
.endc
.end
