.subckt mirror4 IIN SUM DUMP SIGS SIGS_B PD PD_B NB NC PB PC VDDA VSSA

* INPUT LEG, FOUR UNITS
xmin0 ina0 IIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 1280 um^2 unit, longest lvt L for the least gm/Id, W/L of 3.2 for INL at ff_hot_lv
xmin1 ina1 IIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ unit
xmin2 ina2 IIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ unit
xmin3 ina3 IIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ unit
xmic0 IIN pcas ina0 VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion, small Vdsat
xmic1 IIN pcas ina1 VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ one per unit, same density as the output
xmic2 IIN pcas ina2 VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ one per unit
xmic3 IIN pcas ina3 VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ one per unit

* OUTPUT LEG
xmout outa IIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ unit
xmoc steer pcas outa VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ unit cascode, needs 0.07 V at ss_cold

* WIDE-SWING CASCODE GATE
* SUM leaves only 0.49 V at 1.62 V, so the bias's PC is not used here.
xmpcd pcas pcas VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the mirror Vsd to 0.25 to 0.45 V
xmpcsink pcas NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit

* BIAS CANCEL SINK
* Three strings of five stacked devices make 0.6 unit (I/4 = 0.75 uA). A single narrow device
* missed by 22 % through its narrow-width shift, and unit-width stacks run 6.5 % low, so
* the stacked devices are 7.5 % wider than the unit.
xmcana0 cana NB cana1 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ unit length
xmcana1 cana1 NB cana2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcana2 cana2 NB cana3 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcana3 cana3 NB cana4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcana4 cana4 NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanb0 cana NB canb1 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanb1 canb1 NB canb2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanb2 canb2 NB canb3 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanb3 canb3 NB canb4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanb4 canb4 NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcand0 cana NB cand1 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcand1 cand1 NB cand2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcand2 cand2 NB cand3 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcand3 cand3 NB cand4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcand4 cand4 NB VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.30 l=16 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ as above
xmcanc steer ncas cana VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit cascode

* WIDE-SWING NMOS CASCODE GATE
* DUMP can sit at 0.83 V at 1.62 V, below what NC allows.
xmncsrc ncsrc PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmnccas ncas PC ncsrc VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit
xmncd ncas ncas VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the stack at 0.4 to 0.5 V, well out of triode

* STEERING
xmsum SUM SIGS_B steer VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, keeps the steered node small
xmdump DUMP SIGS steer VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xmsum

* POWER-DOWN
xmgoff IIN PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-ups are minimum, long for low leakage
xmpcoff pcas PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xmncoff ncas PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
.ends mirror4
