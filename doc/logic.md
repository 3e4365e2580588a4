# Control logic: reset test and flow

The conversion control (`coqslope_ctrl`) is about 220 logic cells of sky130_fd_sc_hd, 42 of them flip-flops. Besides its self-checking bench, it has an Icarus test that looks for unknown outputs after every kind of reset a host can apply, and it goes through the stock OpenROAD flow with a final timing run at the slow and fast corners.

![coqslope_ctrl routed](layout_ctrl.png)

## Reset test

`make reset-test` compiles the RTL with `iverilog -g2012` and runs each sequence below on its own instance, so every sequence starts from power-up with all state unknown. RST_N and PD are unknown for the first 5 ns. DEC comes from a simple comparator behaviour that rises on a fixed decision count (a different one in each sequence, one of them over range) and is never unknown.

Every output bit (cf_short, sig_sum, rd_sum, cmp_en, busy, drdy, ovr, dout[7:0]) is watched from 1 ns after RST_N falls, or from the first rising edge that finds RST_N low, until the end of the sequence. It is looked at on every change and on both clock edges. The test prints `unknown_outputs = N`, where N is the number of the 15 output bits that were ever x or z in any sequence. A sequence that does not complete the frames it expects stops the test with a non-zero exit and no figure.

| Sequence | Unknown bits | DRDY seen |
|---|---|---|
| RST_N low at power-up, PD low, released mid-cycle | none | 2 |
| PD asserted first, an RST_N pulse of 5 cycles, then PD released | none | 2 |
| Both asserted together, RST_N released first | none | 2 |
| Both asserted together, PD released first | none | 2 |
| RST_N pulse while PD stays high for two frames | none | 0 |
| RST_N asserted at power-up with the clock stopped, clock started 2 us later | none | 2 |
| RST_N asserted and released during a rundown with the clock stopped | none | 3 |
| A 30 ns RST_N pulse during integration and a 3-cycle pulse during rundown | none | 4 |
| PD alone at power-up, then an RST_N pulse | none | 3 |

The CI run of commit 8c4bf1c gave `unknown_outputs = 0` (RTL in Icarus 13), so the RTL needed no fix.

A power-up with PD alone is not a reset, and the test only reports it. Every switch drive and strobe is defined as soon as PD is asserted, because PD presets the synchronizer. DOUT and OVR are cleared by RST_N alone, so they stay unknown under PD and through wake-up, and become defined when frame 0 loads them on the 449th edge after PD is released. A host must therefore pulse RST_N once after power-up if it reads DOUT before the first DRDY.

## Flow

`make flow` runs the stock OpenROAD flow on two cores with the settings in `flow/`, then times the routed netlist with OpenSTA at each corner alone. Everything it writes stays under `build/flow`. Synthesis reads the RTL through the flow's own read_slang option. The flow repairs at both corners (CORNERS = slow fast) with a hold margin of 0.1 ns.

| Corner | Library | Covers |
|---|---|---|
| slow | ss, 1.60 V, -40 C | the slow end of the range, 20 mV below it. At 1.60 V the cold library is slower than the 100 C one (0.22 ns less setup slack on an earlier route of the block) |
| fast | ff, 1.95 V, -40 C | the fast end of the range, 30 mV below its top. It gave less hold slack than ff at 1.95 V and 100 C, or at 1.76 V and -40 C, on the same earlier route |

The final timing reads the flow's netlist and its OpenRCX parasitics, the SDC below and one library per session, with propagated clocks. The parasitics come from the platform's single set of extraction rules, so the slow corner is not timed with maximum RC nor the fast corner with minimum RC. The script exits non-zero when a flow step fails or a report or figure is missing. It prints the detailed router's last violation count and the worst setup and hold slack over both corners.

### Constraints

CLK is 10 MHz (100 ns). Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns. The SDC carries the 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`), so the flow repairs against the same margins that the final timing uses. Inputs are driven by a buf_2 and outputs load 10 fF.

| Port | Budget | Reason |
|---|---|---|
| DEC | input 0 to 30 % of the period after the falling edge | The comparator decides on the falling edge. The StrongARM and its NAND latch get 30 ns, which leaves 20 ns for the count logic before the next rising edge. |
| CF_SHORT, SIG_SUM, RD_SUM, BUSY | output 0 to 75 % | The steering switches must move within a quarter period of the edge, so integration and rundown last whole cycles. |
| CMP_EN | output 0 to 60 % | CMP_EN gates the comparator clock while CLK is high. It must reach the gate 10 ns before the falling edge, and never before the rising edge. |
| DOUT, OVR, DRDY | output 0 to 50 % | The host samples them on the next rising edge and keeps half the period for its wiring and setup. |
| RST_N, PD | 20 ns maximum delay, no hold check | Both are asynchronous. They preset the two-flop synchronizers and release through them, so the first stage may go metastable by design. The bound keeps the preset wires short. The input delay of 0 only gives the ports a clock, so that check_setup is clean. |

Every other flip-flop is cleared from a synchronizer output, so its recovery and removal are timed against CLK like any data path.

### Results

From the CI run of commit 8c4bf1c (`signoff run signoff/coqslope.toml`, routed layout, OpenRCX parasitics).

| Figure | slow | fast | Row |
|---|---|---|---|
| Route violations (detailed router, final route) | 0 | | 0 |
| Setup slack | 17.245 ns | 19.177 ns | at least 0 |
| Hold slack | 0.226 ns | 0.138 ns | at least 0 |

The worst setup path runs from DEC through the count logic into SIG_SUM's register. The worst hold check is the removal of a state register's clear, which comes from the power-down synchronizer, at the fast corner. The block has 291 standard cells including 72 tap cells, 2455 um^2 of cell area and a die of 6147 um^2 (about 78 um square). The flow and both timing runs took 121 s in that run.

## Planted fault

The planted logic fault loads OVR from bit 7 of the rundown count instead of bit 8. Every code from 128 to 255 then reads as over range, and a full count of 256 does not. The logic bench catches it through its code check and its frame monitor. With the patch applied to a scratch copy, `make logic-bench` reported 982 failures, against none on the clean RTL.
