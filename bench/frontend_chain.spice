* SUPPLIES
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}

* CONTROL LEVELS
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvsigs low 0 0 VDDD VDDD SIGS sky130_fd_sc_hd__inv_1
xinvsigsb high 0 0 VDDD VDDD SIGS_B sky130_fd_sc_hd__inv_1

* REFERENCE
iiref 0 IREF 10u
riref IREF 0 1G

* HOLD
.param vhold=0.35
vhsrc hsrc 0 {vhold}
rhold hsrc hold 1k

* FRONT END
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xocb2 IIN hold IOUT PD PD_B NB NC PB PC BHOLD VDDA 0 ocb2
xmirror4 IOUT SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4
