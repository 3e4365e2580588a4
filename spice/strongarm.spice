.subckt strongarm INP INN CLKC DEC PD PD_B VDDA VSSA

* INPUT STAGE
* A resistor-loaded pair keeps the latch's kick off OUT and VCM. The latch alone kicked
* OUT by up to 74 mV at each evaluation, and the residue left at the next edge moved
* the threshold by 2.3 mV at ff_hot. Its outputs cross over, so DEC still rises when INP
* is above INN.
xmptail ptail PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the latch's tail, 8 to 13 uA, off in power-down
xmpinp an INP ptail VSSA sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 64 um^2, 0.6 mV pair sigma
xmpinn ap INN ptail VSSA sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xmpinp
xrpp VDDA ap VSSA sky130_fd_pr__res_high_po w=0.35 l=43  $ 44 kohm, gain of about 4, 15 ns with the latch's inputs
xrpn VDDA an VSSA sky130_fd_pr__res_high_po w=0.35 l=43  $ matches xrpp

* INPUT PAIR
* The tail is not clocked. It conducts through precharge, so the tail node is
* already at its working level when CLKC rises. A clocked tail dropped that node
* at each edge and kicked charge into both inputs just before the decision.
xmtail tail PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 8 to 13 uA while awake, off in power-down
xminp fallp ap tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um^2, 1.2 mV pair sigma
xminn falln an tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xminp

* LATCH
xmlatnp outn outp fallp VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L=0.3 keeps latch mismatch under the pair's
xmlatnn outp outn falln VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatpp outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the NMOS half
xmlatpn outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
xmpreon outn CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, precharges 20 fF well inside 50 ns
xmpreop outp CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprefp fallp CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets the pair's drains so no decision carries over
xmprefn falln CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Each latch output sees only a buffer that is in the same state on both sides
* when the decision is made. Loading outn and outp with the NAND latch directly
* gave the comparator a state-dependent load and several mV of hysteresis.
xmbufnp outnb outn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ every logic PMOS is hvt at L=0.35 to cut power-down leakage at ff_hot
xmbufnn outnb outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, equal on both sides
xmbufpp outpb outp VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbufpn outpb outp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsetbp setb outnb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsetbn setb outnb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrstbp rstb outpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrstbn rstb outpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR LATCH
xmsetp DEC setb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetpf DEC decb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn DEC setb setmid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives DEC and one kit input
xmsetnf setmid decb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstp decb rstb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstpf decb DEC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstn decb rstb rstmid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstnf rstmid DEC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdclear DEC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the latch in power-down, so it never rests half-way and draws crowbar current

* KICKBACK COMPENSATION
* After a decision both input devices sit in triode near VSSA and hold about
* 40 fC of channel charge each, which left mV of offset at the next decision. A dummy
* of the same size on each input has its channel only while ready is low (precharge
* and until the latch resolves), so the charge taken from each input stays nearly
* constant.
xmreadyp1 ready setb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives both dummy channels, about 0.2 pF
xmreadyp2 ready rstb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreadyn1 ready setb readymid VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreadyn2 readymid rstb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdummyp ready ap ready VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as xminp
xmdummyn ready an ready VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as xminn

* WIRE LOADS
cwoutp outp VSSA 5f
cwoutn outn VSSA 5f
cwfallp fallp VSSA 3f
cwfalln falln VSSA 3f
cwtail tail VSSA 3f
cwap ap VSSA 5f
cwan an VSSA 5f
cwptail ptail VSSA 3f
cwdecb decb VSSA 2f
cwready ready VSSA 5f
.ends strongarm
