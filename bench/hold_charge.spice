front end node B after power-up with PD high

* SUPPLIES AND REFERENCE, RAMPED FROM ZERO
vvdda VDDA 0 pwl(0 0 10u {vdd})
vvddd VDDD 0 pwl(0 0 10u {vddd})
iiref 0 IREF pwl(0 0 10u 10u)
riref IREF 0 1G

* CONTROL LEVELS
* PD is high from the start, so it follows VDDD up.
vlow low 0 0
vhigh high 0 pwl(0 0 10u {vddd})
xinvpd low 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb high 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvsigs low 0 0 VDDD VDDD SIGS sky130_fd_sc_hd__inv_1
xinvsigsb high 0 0 VDDD VDDD SIGS_B sky130_fd_sc_hd__inv_1

* HOLD AND ELECTRODE
vhsrc hsrc 0 0.35
rhold hsrc hold 1k
rel IIN hold 10Meg
cel IIN hold 50p

* FRONT END
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xocb2 IIN hold IOUT PD PD_B NB NC PB PC BHOLD VDDA 0 ocb2
xmirror4 IOUT SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA 0 mirror4
vsum SUM 0 pwl(0 0 10u {0.7*vdd})

.save v(xocb2.b)
.tran 1u 4m

.control
run
let b = v(xocb2.b)
meas tran b_hold_v find b at=4m
meas tran b_late find b at=3m
let near = b_hold_v - 0.02
meas tran t_near when b=$&near rise=1
let hold_charge_us = t_near*1e6
let drift_mv = (b_hold_v - b_late)*1e3
print b_hold_v hold_charge_us drift_mv
.endc
.end
