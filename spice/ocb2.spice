.subckt ocb2 IIN VHOLD IOUT PD PD_B NB NC PB PC BHOLD VDDA VSSA

* INPUT STAGE
xm1 b vg1 IIN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, gm1 near I/(n UT)
xmisrc isrc PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 ad=5.568 as=5.568 pd=38.98 ps=38.98  $ 2.4 units, I = 3 uA, since Rin at zero input falls as 1/I^2
xmiscas b PC isrc VDDA sky130_fd_pr__pfet_01v8_lvt w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98  $ 2.4 units
* Cc and CX are arrays of unit plates on one met3 sheet, which is X. Cc's top plate is on b,
* so that the sheet's parasitic to the substrate lands on X, where 80 pF swamps it, and CX's
* top plate is on VSSA.
xcc0 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ Cc, 32 pF in eight units for 60 degrees at zero input with the electrode at ff_hot
xcc1 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc2 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc3 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc4 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc5 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc6 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcc7 b IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx0 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ 80 pF in 20 units, least load on X, so the loop crosses below 7.5 MHz without the electrode
xcx1 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx2 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx3 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx4 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx5 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx6 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx7 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx8 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx9 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx10 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx11 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx12 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx13 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx14 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx15 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx16 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx17 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx18 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above
xcx19 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=44.56 l=44.56  $ as above

* GATE OF M1
xmrsrc rsrc PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmrcas vg1 PC rsrc VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xm1r vg1 vg1 VHOLD VSSA sky130_fd_pr__nfet_01v8_lvt w=8.33 l=1 ad=2.416 as=2.416 pd=17.24 ps=17.24  $ M1's current density at 1.25 uA

* GATE OF MC3
* MC3 has its own replica. On M1's gate, M3's drain signal coupled through MC3's gate
* capacitance into M1 and cost the loop 6 to 11 degrees.
xmr3src r3src PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmr3cas vg3 PC r3src VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xm3r vg3 vg3 VHOLD VSSA sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ MC3's density at 13 uA, so s3 meets X at full scale

* LEVEL SHIFT AND SECOND STAGE
xmdtop dtop PD_B VDDA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS header, wide for a small drop
xmd dtop b d VSSA sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ wide, so B stays 0.37 V below VDDA at ss_cold
xmdsink d NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four units, no cascode since d is near 0.5 V
xmn1 p1 d VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ weak inversion, so the gain to c is about Vc / (n UT)
xmp1 p1 p1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ short for a fast pole, wide for a small Vdsat
* MP1 and MP2 are not lvt. An lvt MP2 leaked 120 nA at ff_hot in power-down. MP2 must
* stay saturated at 1.62 V, or the loop gain moves with the supply.
xmp2 c p1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1:1 with MP1

* Node c is a resistive gain node, not a diode, because a current chain into M2 cannot
* exceed G = I x (gm/Id), a seventh of what the loop needs. Rc sets its pole and, with
* the levels of MB and M2, MN1's current.
xrc c VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=24  $ Rc, 22 kohm keeps the c pole above 40 MHz

* GATE BUFFER
xmb VDDA c g2 VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion, narrow since its gate loads c
xmbsink g2 NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=112 l=16 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ 28 units, 35 uA for the M2/M3 gate load

* FEEDBACK SINK AND COPY
xm2 IIN g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=35 l=8.6 ad=10.15 as=10.15 pd=70.58 ps=70.58  $ 300 um^2, W/L of 4 flattens G over the input within c's headroom at ss_cold
* At 10 uA and VHOLD = 0.30 V, M3 keeps Vds of 0.29 V against a Vdsat of 0.12 V (ss_cold)
* and 0.18 V (ff_hot_lv).
xm3 s3 g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=35 l=8.6 ad=10.15 as=10.15 pd=70.58 ps=70.58  $ 300 um^2, same as M2
xmc3 IOUT vg3 s3 VSSA sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 0.26 uA/um at full scale, as its replica

* POWER-DOWN
* The input stays held, and d and g2 low, until M1's gate has come up after the release.
* The PB bus wakes later than NB, and a loop started without M1 pulled X to ground and
* had not recovered 14 us later.
xmrdyp ready_b vg1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, under 1 uA while awake
xmrdyn ready_b vg1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong, so ready_b flips near 0.5 V
xmhold IIN ready_b VHOLD VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries only the electrode current
xmvg1off vg1 PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-downs are minimum, long for low leakage
xmvg3off vg3 PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmdoff d ready_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmp1off p1 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmg2off g2 ready_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above

* B is held 36 to 102 mV below its working level at zero input in power-down. Further down,
* the loop stays open after the release until B has climbed back, and X runs up meanwhile.
* Above it, M2 overshoots and pulls X down. The replica is fed from bias with a copy of IREF,
* so its level does not move with the supply, and IREF must flow in power-down.
xmhd BHOLD BHOLD hmid VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ MD's Vgs at the 30 to 34 nA hold current, sized with MHN over the corners
xmhn hmid hmid VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ MN1's Vgs at the hold current, long since that needs less than the least width
xmhn1 b PD BHOLD VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so its leakage out of B stays in picoamps
xmhp1 b PD_B BHOLD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above

.ends ocb2
