.subckt bias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA VSSA

* REFERENCE DIODE
* Each eighth of the diode is two strings of two stacked devices, the same as the rundown
* sink, for four times the matched area of a unit. Stacked devices are 3 % wider so that a
* cascoded single unit on NB still carries 1.25 uA (within 1.5 % over the corners). Units
* without a cascode spread from -1.2 to +4 %.
xmreft0 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ sixteen strings against the rundown's two
xmreft1 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft2 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft3 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft4 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft5 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft6 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft7 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft8 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft9 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft10 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft11 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft12 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft13 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft14 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmreft15 IREF IREF refmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb0 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb1 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb2 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb3 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb4 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb5 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb6 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb7 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb8 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb9 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb10 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb11 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb12 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb13 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb14 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmrefb15 refmid IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.13 l=16 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ as above
xmpass IREF PD_B NB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parts the bus from the diode in power-down
xmnboff NB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bus low in power-down

* PMOS CASCODE GATE
xmpcsink PC NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
xmpcdiode PC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ quarter unit width sets the wide-swing margin
xmpcoff PC PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bus high in power-down

* NMOS CASCODE GATE
xmncsrc NC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copies the PC leg, so NC needs no PB
xmncstack NC NC ncmid VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode replica
xmncbottom ncmid ncmid VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror replica, so outputs see Vds = Vgs
xmncoff NC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bus low in power-down

* PMOS MIRROR GATE
* Four units in parallel halve the PB leg's mismatch against the front end's source.
xmpbsink0 pbsink NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units, 5 uA
xmpbsink1 pbsink NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbsink2 pbsink NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbsink3 pbsink NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbsinkcas0 PB NC pbsink VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit cascodes, hold the sinks at Vds = Vgs
xmpbsinkcas1 PB NC pbsink VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbsinkcas2 PB NC pbsink VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbsinkcas3 PB NC pbsink VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as above
xmpbcas0 PB PC pbmid VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit cascodes
xmpbcas1 PB PC pbmid VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpbcas2 PB PC pbmid VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpbcas3 PB PC pbmid VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpbdiode0 pbmid PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ units, not one wide device, whose narrow-width offset differs
xmpbdiode1 pbmid PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpbdiode2 pbmid PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpbdiode3 pbmid PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as above
xmpboff PB PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bus high in power-down

* HOLD CURRENT OF THE FRONT END'S NODE B
* IREF keeps flowing in power-down, so the diode's gate stays up and this copy of about 1/256
* of it feeds the front end's hold replica awake and in power-down.
xmbhs0 bhs1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ a quarter of a diode string's width, eight deep, 30 to 34 nA
xmbhs1 bhs2 IREF bhs1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs2 bhs3 IREF bhs2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs3 bhs4 IREF bhs3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs4 bhs5 IREF bhs4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs5 bhs6 IREF bhs5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs6 bhs7 IREF bhs6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhs7 bhp IREF bhs7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1.03 l=16 ad=0.2987 as=0.2987 pd=2.61 ps=2.61  $ as above
xmbhp bhp bhp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ not lvt, for its leakage at ff_hot
xmbho BHOLD bhp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1, long so the replica's level leaves it saturated

* VCM DIVIDER
xrvcm0 VDDA vcm1 VSSA sky130_fd_pr__res_high_po w=0.35 l=30  $ ten equal units, 28 kohm each, tap at 0.7
xrvcm1 vcm1 vcm2 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm2 vcm2 VCM VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm3 VCM vcm4 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm4 vcm4 vcm5 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm5 vcm5 vcm6 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm6 vcm6 vcm7 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm7 vcm7 vcm8 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm8 vcm8 vcm9 VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xrvcm9 vcm9 vcmfoot VSSA sky130_fd_pr__res_high_po w=0.35 l=30
xmvcmfoot vcmfoot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ footer
xcvcm0 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 10 pF in all, absorbs comparator kickback
xcvcm1 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DUMP DIVIDER
xrdump0 VDDA dump1 VSSA sky130_fd_pr__res_high_po w=0.35 l=17.5  $ five equal units, tap at 0.6, 20 kohm source resistance
xrdump1 dump1 DUMP VSSA sky130_fd_pr__res_high_po w=0.35 l=17.5
xrdump2 DUMP dump3 VSSA sky130_fd_pr__res_high_po w=0.35 l=17.5
xrdump3 dump3 dump4 VSSA sky130_fd_pr__res_high_po w=0.35 l=17.5
xrdump4 dump4 dumpfoot VSSA sky130_fd_pr__res_high_po w=0.35 l=17.5
xmdumpfoot dumpfoot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ footer, wide so its drop stays under 2 mV
xcdump DUMP VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 2 pF holds DUMP through steering edges

* WIRE LOADS
cwnb NB VSSA 100f  $ bus to every block
cwnc NC VSSA 100f  $ bus to every block
cwpb PB VSSA 100f  $ bus to every block
cwpc PC VSSA 100f  $ bus to every block
cwbhold BHOLD VSSA 30f  $ line to the front end
.ends bias
