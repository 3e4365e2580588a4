.subckt rundown SUM DUMP RDS RDS_B NB NC VDDA VSSA

* SINK
* Two strings of two stacked devices, as each eighth of the reference diode, so the
* stacking error cancels in the ratio.
xmsinkt0 tail NB sinkmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ 1.25 uA, an eighth of the reference
xmsinkt1 tail NB sinkmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmsinkb0 sinkmid NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmsinkb1 sinkmid NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmcas rdn NC tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the unit at Vds = Vgs, as in the reference

* STEERING
xmtosum SUM RDS_B rdn VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, because its source sits at VCM and sees only 1.13 V of drive
xmtodump DUMP RDS rdn VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the SUM side, so both edges inject alike

* WIRE LOADS
cwrdn rdn VSSA 20f
cwtail tail VSSA 5f
cwsinkmid sinkmid VSSA 5f
.ends rundown
