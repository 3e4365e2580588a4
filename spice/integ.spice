.subckt integ SUM OUT VCM RST_B PD PD_B NB NC PB PC VDDA VSSA

* INPUT PAIR
xmtail tail NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 12 uA, short L keeps the NB bus load small
xminm mirror SUM tail VSSA sky130_fd_pr__nfet_01v8 w=12 l=4.8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ standard Vt matches better than lvt, larger only as far as the phase margin at ff_hot allows
xminp first VCM tail VSSA sky130_fd_pr__nfet_01v8 w=12 l=4.8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matches xminm
xmloadd mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt for headroom at ss_cold, low gm keeps its mismatch small
xmloado first mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches xmloadd

* OUTPUT STAGE
xmdrive OUT first VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 40 uA at the load's current density
xmsink OUT NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 40 uA sets the second pole

* MILLER COMPENSATION
xrz first zero VSSA sky130_fd_pr__res_high_po w=1 l=20  $ about 7 kohm, zero placed on the output pole
xcc0 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ Cc = 2 pF in two plates
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* FEEDBACK CAPACITOR
xcf0 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 22 plates of 1.82 pF make Cf = 40 pF, 0.8 V for 10 uA over 12.8 us
xcf1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf21 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RESET SWITCH
xmreset SUM RST_B OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt, only 1.13 V of gate drive at ss_cold

* POWER-DOWN
xmpdmirror mirror PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so it leaks little in operation
xmpdfirst first PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the output device off
xmpdout OUT PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ OUT and, through the reset switch, SUM go to VDDA

* WIRE LOADS
cwsum SUM VSSA 100f  $ SUM net from mirror4 and rundown
cwout OUT VSSA 600f  $ OUT net and Cf bottom plate to substrate
cwfirst first VSSA 20f
cwmirror mirror VSSA 10f
cwtail tail VSSA 10f
.ends integ
