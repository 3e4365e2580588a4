ocb2 loop gain with its output held, broken at d and at g2

* SUPPLIES
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}

* CONTROL LEVELS
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1

* REFERENCE AND BIAS
.include spice/bias.spice
iiref 0 IREF 10u
riref IREF 0 1G
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias

* HOLD
.param vhold=0.35
vhsrc hsrc 0 {vhold}
rhold hsrc hold 1k

* FRONT END
* IOUT is held where mirror4's input diode holds it. In the chain it sits 0.29 to 0.78 V
* below VDDA over the corners and the input range, and MC3 keeps over 0.4 V of Vds there.
xocb2 IIN hold IOUT PD PD_B NB NC PB PC BHOLD VDDA 0 ocb2
vout IOUT 0 {vdd-0.5}

.include bench/ocb_breaks.spice
.end
