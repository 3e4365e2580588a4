.subckt ocb2 IIN VHOLD IOUT PD PD_B NB NC PB PC VDDA VSSA

* INPUT STAGE
xm1 b vg1 IIN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, gm1 near I/(n UT)
xmisrc isrc PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.8 l=8 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ 1.6 units, I = 2 uA
xmiscas b PC isrc VDDA sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ 1.6 units
* Cc and CX are arrays of 28 um unit plates on one met3 sheet, which is X. Cc's top plate is
* on b, so that the sheet's parasitic to the substrate lands on X and not on b, and CX's top
* plate is on VSSA.
xcc0 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ Cc, 17 units, 26.9 pF for 55 degrees at Iin = 0 with the electrode at ff_hot
xcc1 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc2 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc3 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc4 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc5 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc6 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc7 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc8 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc9 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc10 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc11 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc12 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc13 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc14 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc15 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcc16 b IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx0 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ CX, 38 units, 60.2 pF least load on X, so the loop crosses below 7 MHz without the electrode
xcx1 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx2 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx3 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx4 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx5 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx6 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx7 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx8 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx9 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx10 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx11 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx12 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx13 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx14 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx15 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx16 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx17 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx18 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx19 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx20 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx21 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx22 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx23 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx24 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx25 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx26 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx27 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx28 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx29 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx30 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx31 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx32 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx33 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx34 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx35 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx36 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above
xcx37 VSSA IIN sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ as above

* GATE OF M1
xmrsrc rsrc PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmrcas vg1 PC rsrc VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xm1r vg1 vg1 VHOLD VSSA sky130_fd_pr__nfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ M1's current density at 1.25 uA

* LEVEL SHIFT AND SECOND STAGE
xmdtop dtop PD_B VDDA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS header, wide for a small drop
xmd dtop b d VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion keeps B low
xmdsink d NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two units, no cascode since d is near 0.5 V
xmn1 p1 d VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ wide, so B stays 0.40 V below VDDA at ss_cold
xmp1 p1 p1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short for a fast pole, wide for a small Vdsat
* MP1 and MP2 are not lvt. An lvt MP2 leaked 120 nA at ff_hot in power-down. MP2 must
* stay saturated at 1.62 V, or the loop gain moves with the supply.
xmp2 c p1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1:1 with MP1

* Node c is a resistive gain node, not a diode, because a current chain into M2 cannot
* exceed G = I x (gm/Id), a seventh of what the loop needs. Rc sets its pole. The fixed
* source into c takes part of Rc's current off MN1 and trims G, so the loop without the
* electrode at 10 uA keeps 45 degrees at ss_cold and 1.98 V as well.
xrc c VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=48  $ Rc, 45 kohm keeps the c pole well above the 7 MHz crossing
xmcp c PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ three units, 3.75 uA

* GATE BUFFER
xmb VDDA c g2 VSSA sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ weak inversion, most gm per current
xmbsink g2 NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=112 l=16 ad=32.48 as=32.48 pd=224.6 ps=224.6  $ 28 units, 35 uA for the M2/M3 gate load

* FEEDBACK SINK AND COPY
xm2 IIN g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 300 um^2 for matching with M3
* At 10 uA and VHOLD = 0.30 V, M3 keeps Vds of 0.275 V against a Vdsat of 0.10 V (ss_cold)
* and 0.15 V (ff_hot).
xm3 s3 g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 300 um^2, same as M2
xmc3 IOUT vg1 s3 VSSA sky130_fd_pr__nfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.6 ps=140.6  $ M1's density at 7 uA, so s3 stays within 60 mV of X

* POWER-DOWN
* The input stays held, and d and g2 low, until M1's gate has come up after the release.
* The PB bus wakes later than NB, and a loop started without M1 pulled X to ground and
* had not recovered 14 us later.
xmrdyp ready_b vg1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, under 1 uA while awake
xmrdyn ready_b vg1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong, so ready_b flips near 0.5 V
xmhold IIN ready_b VHOLD VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries only the electrode current
xmvg1off vg1 PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-downs are minimum, long for low leakage
xmdoff d ready_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmp1off p1 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmg2off g2 ready_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above

* B is held just below its working level in power-down, so Cc keeps most of its charge
* and B never starts above its working level, which made M2 overshoot at wake-up. The
* replica runs from VDDA through a long stack, about 0.1 uA at ff_hot, inside the power-down limit.
xmhsrc0 hs1 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ eight long devices in series set the hold current
xmhsrc1 hs2 PD_B hs1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc2 hs3 PD_B hs2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc3 hs4 PD_B hs3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc4 hs5 PD_B hs4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc5 hs6 PD_B hs5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc6 hs7 PD_B hs6 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhsrc7 bhold PD_B hs7 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xmhd bhold bhold hmid VSSA sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ MD's width at 0.5 uA, so B sits 0.12 to 0.21 V low at the hold current
xmhn hmid hmid VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ MN1's width at 0.5 uA, as above
xmhn1 b PD bhold VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so its leakage out of B stays in picoamps
xmhp1 b PD_B bhold VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above

.ends ocb2
