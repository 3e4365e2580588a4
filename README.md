# coqslope

coqslope is a current-input dual-slope ADC macro in SKY130 for the amperometric readout of an electrode. It converts 0 to 10 uA flowing into IIN to 8 bits at 25 kS/s from a 10 MHz clock, and has a power-down pin with a defined wake-up. The electrode sees a second-order orderly current buffer (OCBII), which holds the input at the hold pin's potential and copies the electrode current out. A cascode mirror scales that copy 4:1 into a Miller integrator, and a 1.25 uA rundown, mirrored 1:8 from the reference, brings the integrator back while the control logic counts the decisions of a StrongARM comparator behind a resistor-loaded preamplifier.

```
 VHOLD ---+---------------------------+ hold switch (power-down, wake-up)
          |                           |
 IIN -----+--[ ocb2 ]-- I + Iin --[ mirror4 ]-- Iin/4 --+--> SUM or DUMP
                                   4:1, I/4 cancel       |
 IREF --[ bias ]-- NB NC PB PC BHOLD, VCM, DUMP          |
          +--[ rundown ]-- 1.25 uA sink ------------------+--> SUM or DUMP
                                                          |
                                             SUM --[ integ ]-- OUT
                                                   VCM --[ strongarm ]-- DEC
 CLK, RST_N, PD --[ coqslope_ctrl ]<-- DEC
                    --> steering, integrator reset, comparator clock, DOUT[7:0], OVR, DRDY
```

A frame is 400 clock cycles: 14 cycles of integrator reset, 128 cycles of integration and a rundown of up to 256 decisions. The code is round(Iin / 39.0625 nA), and a rundown that reaches 256 counts sets OVR and reads 255. DRDY is high for one cycle at the end of every completed frame. Frame 0 starts on the 50th rising edge of CLK after PD is released.

At exactly 10 uA the ideal rundown ends on the 256th count, so full scale sits at the edge of OVR. The chain's gain is slightly low, and 10 uA reads 255 with OVR low (`signoff sim signoff/coqslope.toml conv --corner tt --at iin=10u --samples 0`, ocb2 and mirror4 extracted). OVR is set by inputs above full scale, such as the 10.5 uA frame of `make overrange`.

## Features

- Input resistance of at most 58 ohm from DC to 10 kHz over 0 to 10 uA and the hold pin's range, on the extracted front end at every corner and crossing run
- Current-path INL within 0.1 % of full scale at every corner and crossing tried
- Bias current I = 3 uA in the front end, cancelled at SUM by a stacked sink of I/4
- Power-down VDDA current of 74 nA at 85 C and the fast corner and at the worst crossing, most of it for the hold that keeps the front end's node B 36 to 102 mV below its working level from a copy of IREF, so that the first frame 5 us after release reads the settled code at 0, 2.5 and 9 uA at every corner, and within 1 code at 0.5 uA at the corners and hot, low-supply crossings run, once a frame has completed since power-up
- ocb2 and mirror4 drawn by klayout.db scripts, in common centroid with dummies and guard rings, and simulated as their extracted netlists in every row of the chain
- A converter model whose parameters come from block benches at each corner, with the path's bend taken at the integrator's own virtual ground, and whose unrounded rundown count agrees with two transistor conversions (5 and 9 uA) within 0.14 count at every corner
- Control logic placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd, with positive slack at the slow and fast corners

## Results

Every figure below is from the CI run of commit 12da0b0 (`.ci/run` in a fresh clone with an empty HOME, `signoff run` on each configuration, all three ending SIGNOFF PASS), with ocb2 and mirror4 simulated as their extracted netlists and the other blocks as schematics with estimated wire loads. The control logic is co-simulated. The five corners are those of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_hv (ss, 1.98 V, -40 C, low R and C) and ff_hot_lv (ff, 1.62 V, 85 C, high R and C). Each figure is the worst over the inputs that the row sweeps, and the front-end figures are also the worst over VHOLD of 0.30, 0.35 and 0.45 V.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv |
|---|---|---|---|---|---|---|
| Conversion error at 2.5, 5 and 9 uA | 2 codes at tt, 4 codes | 0 | 1 | 1 | 1 | 1 |
| Conversion error at 5 uA, 10 mismatch samples | 6 codes | 4 | | | | |
| Wake-up: first frame against the settled code, 0, 2.5 and 9 uA | 2 codes | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Largest unrounded count of frame 0 less the settled one, 2.5 and 9 uA | | 0.000 | -0.062 | -0.002 | -0.006 | +0.004 |
| Release to frame 0 | | 4.97 us | 4.97 us | 4.97 us | 4.97 us | 4.97 us |
| Input resistance, worst to 10 kHz, 0 to 10 uA | 100 ohm (80 ohm design margin) | 35.6 ohm | 28.1 ohm | 47.9 ohm | 21.2 ohm | 57.4 ohm |
| Current-path INL, endpoint fit | 0.1 % FS | 0.047 % | 0.049 % | 0.032 % | 0.040 % | 0.059 % |
| Front-end loop phase margin, lower of the breaks at d and g2 | 45 deg (50 deg design margin) | 65.9 deg | 67.5 deg | 60.4 deg | 60.3 deg | 62.2 deg |
| Integrator op-amp phase margin, SUM loaded as in the chain | 60 deg | 71.9 deg | 83.4 deg | 62.5 deg | 69.1 deg | 75.4 deg |
| DUMP below VCM, and the path's gain and offset at VCM - 0.3 V against VCM | 0.05 to 0.3 V, 0.15 %, 3 nA | 0.178 V, 0.031 %, 0.16 nA | 0.160 V, -0.055 %, 1.98 nA | 0.195 V, 0.028 %, 0.14 nA | 0.196 V, 0.027 %, 0.19 nA | 0.160 V, 0.091 %, 0.38 nA |
| Active VDDA current over a frame, worst of 2.5, 5 and 9 uA | 450 uA | 287 uA | | | | |
| Power-down VDDA current, hold pin excluded | 200 nA | | | 74 nA | | |
| B within 20 mV of its hold level after power-up with PD high (project's own) | 2 ms | 1.18 ms | 1.67 ms | 0.89 ms | 1.26 ms | 1.13 ms |

The design margins are rows of the project's own (`rin_margin` and `ocb_pm_margin`, and the hold-pin rows `rin_vhold` and `ocb_pm_vhold` carry the same bars), because drawing the other blocks can only add capacitance at the front end's nodes. The 2.5 uA wake-up row and the DUMP window's rows are also the project's own. The DUMP rows keep mirror4's cascode saturated wherever its output is steered. At 0 uA the wake-up codes are 0 or 1, so the unrounded counts are given at 2.5 and 9 uA, and the crossings run below adds 0.5 uA.

The model rows come from the `model` bench, which simulates the block benches at each corner, computes the model's transfer from them and runs two transistor conversions, at 5 and 9 uA, beside them (`doc/model.md`). The unrounded count is the rundown's length to the trip level in clock periods, from the transistors' OUT and from the model's charge balance:

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv |
|---|---|---|---|---|---|---|
| INL, endpoint fit (model) | 0.5 LSB | 0.085 | 0.0995 | 0.036 | 0.079 | 0.093 |
| DNL (model) | 0.5 LSB | 0.002 | 0.002 | 0.001 | 0.002 | 0.002 |
| Missing codes (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| Model against the transistor conversion at 5 uA (model code, transistor code) | 1 code | 0 (128, 128) | 0 (127, 127) | 0 (129, 129) | 0 (127, 127) | 0 (129, 129) |
| Unrounded count, model less transistors, 5 uA and 9 uA (project's own) | 0.3 count | 0.112, 0.111 | 0.106, 0.107 | 0.106, 0.109 | 0.086, 0.085 | 0.138, 0.142 |
| Input-referred noise at mid-scale, estimate from .noise (model, stretch) | 0.25 LSB rms | 0.073 | 0.068 | 0.076 | 0.058 | 0.090 |
| Input-referred noise at full scale (model, printed only) | | 0.078 | 0.073 | 0.080 | 0.065 | 0.094 |

Most of the count difference is the model's decision lag (0.09 to 0.14 count), which the transistors' count, taken where OUT crosses the trip level, does not hold. Without it the model and the transistors agree within 0.018 count at every corner and both currents.

The control logic has its own rows, run once because no process corner bears on them (`doc/logic.md`):

| Row | Limit | Figure |
|---|---|---|
| Logic bench failures | 0 | 0 |
| Outputs unknown after reset in Icarus | 0 | 0 (15 output bits over nine reset sequences) |
| Routing violations of the stock OpenROAD flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5 % derate | 0 ns | 17.245 ns (slow corner, ss, 1.60 V, -40 C; 19.177 ns at the fast corner) |
| Worst hold slack, slow and fast corners, 5 % derate | 0 ns | 0.138 ns (fast corner, ff, 1.95 V, -40 C; 0.226 ns at the slow corner) |

Four planted faults, each a patch applied by signoff to a copy of the project, must be caught:

| Fault | Kind | Caught by |
|---|---|---|
| The DUMP divider without its power-down footer (`dump_divider_without_footer.patch`) | circuit | `ipd`, 23.8 uA at ff_hot |
| mirror4's cascode gate diode 1 um long in place of 4 um, in the schematic and the drawing (`mirror4_cascode_diode_short.patch`) | circuit, moves a model figure | `inl_model_tt`, 0.835 LSB at tt |
| ocb2's Cc drawn with its plates swapped (`ocb2_cc_plates_swapped.patch`) | layout | LVS of `signoff/ocb2.toml` |
| OVR loaded from bit 7 of the rundown count in place of bit 8 (`ovr_from_bit7.patch`) | logic | `logic_bench`, 982 failures |

The datasheet (`doc/datasheet.md`) gives every row at each corner with the run that made it, the areas, and the curves of input resistance, code error, linearity and wake-up.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IIN | analog in | electrode current, 0 to 10 uA into the pin |
| VHOLD | analog in | hold voltage, 0.30 to 0.45 V, 1 kohm source |
| IREF | analog in | 10 uA reference into the pin, from a source of at least 1 Gohm, awake and in power-down |
| CLK | in | 10 MHz conversion clock |
| RST_N | in | logic reset, active low, asserted asynchronously |
| PD | in | power-down, active high, asserted asynchronously |
| DOUT[7:0] | out | code of the last completed frame |
| OVR | out | the last rundown reached 256 counts |
| DRDY | out | one-cycle strobe when DOUT and OVR are loaded |
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic and interface cells, 1.62 to 1.98 V |

## Mismatch

The locked row allows 6 codes at 5 uA over the ten mismatch samples of CI, and the CI run above reads 4 codes at worst. The project also aims at a sigma of 1.2 codes over 100 samples on another seed (`make mismatch`), and misses it: the run reads 1.41 codes (95 % interval 1.24 to 1.64), codes 125 to 131 (`runs/mismatch.log`, ocb2 and mirror4 extracted). That run was made at xtrtol 7, before that setting was rejected, and its first ten samples read the same codes at xtrtol 3. The current path through ocb2 and mirror4 is the largest line of the budget: over 100 samples it reads 1.37 codes extracted and 1.05 codes on the schematic (`make mismatch-path`), a difference that the samples now show is real (p = 0.007) and that lies in the offset at zero input, not in the ratio devices. Its cause is not known yet. The budget, the device groups and the attempts so far are in `doc/mismatch.md` and `doc/failures.md`, and the rows stand in `signoff/pending` with their figures. These mismatch runs were made before the power-down hold of node B moved onto a copy of IREF, and were not repeated after it.

## Crossings

`make crossings` runs the shortest bench of each block (fe_rin, ocb_loop, path_dc, opamp_loop, opamp_offset, rundown_ratio, comp_threshold and pd) once at eight crossings of the specification's ranges that the locked corners leave out: ff at -40 C and 1.98 V with low R and C, ss at 85 C and 1.62 V with high R and C, ss at -40 C and 1.62 V with low R and C, ff at 85 C and 1.98 V with high R and C, and sf and fs at -40 C, 1.98 V, low R and C and at 85 C, 1.62 V, high R and C. It then runs the wake bench at 0 and 0.5 uA at the five locked corners and at ss and tt at 85 C, 1.62 V, high R and C, where the front end recovers from power-down most slowly (row `wake_low_input` of `runs/crossings.toml`). ocb2 and mirror4 are extracted. Every row held (`runs/crossings.log`):

| Figure | Worst at the crossings | Where |
|---|---|---|
| Input resistance, over the input and the hold pin's range | 58.4 ohm | sf, 85 C, 1.62 V, 0 uA, VHOLD 0.45 V |
| Front-end loop margin | 59.6 deg | ff, -40 C, 1.98 V, VHOLD 0.30 V |
| Current-path INL | 0.084 % FS | fs, 85 C, 1.62 V, VHOLD 0.30 V |
| Integrator op-amp margin | 63.9 deg | fs, -40 C, 1.98 V |
| Power-down VDDA current | 74.3 nA | ff, 85 C, 1.98 V, high R and C |
| Comparator threshold from VCM, and kick on OUT | -0.19 to +0.24 mV, at most 2.1 mV | fs at both crossings |
| Rundown current | 1.2494 to 1.2503 uA | |
| Op-amp level after reset | -0.16 to +0.23 mV | |
| Wake-up at 0 and 0.5 uA, first frame against the settled one | 1 code, 0.09 count | ss_cold, 0.5 uA (12 against 11, counts 11.44 and 11.34) |

## Layout

ocb2 and mirror4 are drawn, each by one klayout.db script in `layout/` on the device helpers of `layout/devices.py`. `make layout` writes `build/layout/CELL.gds` and renders `doc/layout_CELL.png`. Each block has a configuration of its own, `signoff/ocb2.toml` and `signoff/mirror4.toml`, with DRC in KLayout's deck and Magic's, LVS, extraction and one row on the block alone, and the chain simulates both as their extracted netlists. The other blocks are still simulated as schematics with estimated wire loads. `doc/layout.md` describes the floorplans, the matching and the block runs.

| Block | Area (CELL.area_um2) | Extracted wiring | Own row | Planted fault |
|---|---|---|---|---|
| ocb2 | 82,150 um^2 (193 x 425 um) | 2740 fF | loop margin 60.1 deg worst, at least 45 (tt, ff_cold_hv, ss_hot_lv) | Cc's plates swapped, caught by LVS |
| mirror4 | 35,679 um^2 | 3650 fF | INL 0.017 % FS worst, at most 0.05 (tt, ss_cold, ff_hot), and the cancel sink's offset, -14.9 nA worst, within 20 nA | |

The areas, wiring and rows are from the same CI run (`signoff run signoff/ocb2.toml` and `signoff run signoff/mirror4.toml`, both SIGNOFF PASS).

![ocb2 layout](doc/layout_ocb2.png)

![mirror4 layout](doc/layout_mirror4.png)

## Use

`make sim` runs one conversion at 5 uA at the typical corner and prints its code. `make check` is what CI runs: it builds the co-simulation library, runs the measurement tests, draws the layouts and runs `signoff run` on every configuration in `signoff/`, each to its end, and fails if any did. `make reset-test` and `make flow` run the reset test and the logic flow alone, and `make plots` draws the datasheet's curves from the output of `signoff run signoff/coqslope.toml`.

A whole `.ci/run` from a fresh clone of commit 12da0b0, with an empty HOME and nothing else running, took 43.9 minutes on 8 cores (`/usr/bin/time`: 4.9 CPU-hours), against the 30 minutes aimed at, which is missed and stands in `signoff/pending`. The spec check of the macro took 38.7 minutes and its planted faults 4.3 minutes, and the block configurations of mirror4 and ocb2 under a minute each. The locked wake-up row now runs at 0 uA as well as at 9 uA, which adds five chain runs of 3.4 to 4.3 minutes. The same runs also took longer than in the CI run of commit 1450b13 (27.5 minutes, 3.1 CPU-hours): the model bench printed 13.1 to 18.5 CPU-minutes a corner against 7.9 to 11.2 for the same figures, and the longest wake run took 18.9 minutes against 12.7. A single conversion at tt and 9 uA on its own took 211 s afterwards, against 196 s in the transient settings run. In that CI run the 2.5 uA wake-up row started last, after every locked row, so it now comes first among the project's rows. A second `.ci/run`, on commit 70f2f2e with that order, took 44.8 minutes (5.5 CPU-hours) and gave the same figures in every row. That row's runs started at 32 minutes instead of 31, because the locked rows' runs fill the machine until then, and the longest wake run took 23.7 minutes and the model bench 16.4 to 22.2 CPU-minutes a corner, so the machine ran slower still, and the order's effect cannot be read from the two runs. The chain decks run with ngspice's trtol at 3 for their XSPICE devices in place of the 1 that ngspice forces, which takes two thirds of the time points for the same codes and unrounded counts as a reltol=1e-4 reference (`doc/settings.md`, `make settings`). A trtol of 7 took less again but made the comparator decide wrongly at the ff corners.

| Bench | Runs | Core-minutes | Longest run, minutes |
|---|---|---|---|
| wake | 15 | 113.4 | 18.9 |
| conv | 25 | 75.5 | 5.0 |
| model | 5 | 76.7 | 13.3 |
| path_dc | 15 | 26.7 | 2.4 |
| flow | 1 | 2.8 | 2.8 |
| opamp_loop, ocb_loop, fe_rin, pd, hold_charge, logic, reset | 68 | 7.6 | 1.5 |

A run's core-minutes are its wall time from its deck to the end of its log, one ngspice thread each, read from the run folders of that CI run. The model bench runs its two conversions and two block decks at a time, so its figure is the CPU time that it prints (`cpu_minutes`), and its longest run is wall time. The planted mirror4 fault fails a row of the project's own at tt (`inl_model_tt`), so it costs one model run rather than five.

Runs too long for CI are make targets whose logs under `runs/` are the record, misses included: `make mismatch` and `make crossings` (above), and at every corner `make wake3` (a third frame after power-down), `make overrange` (a 10.5 uA frame followed by a 5 uA frame) and `make clock_stopped` (power-down with CLK stopped). The last three were run at every corner on the present design at xtrtol 3: the first frame after power-down reads the third frame's code at every corner, the 10.5 uA frame reads 255 with OVR and the 5 uA frame after it is within 1 code of ideal, and the first frame after a power-down through a stopped clock matches the next, at every corner. Each log prints the unrounded count of every rundown beside the codes.

## Tools

The project needs `signoff`, the sign-off command of this design flow, which runs ngspice, KLayout, Magic and netgen for the checks that it makes. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Verilator 5, the sky130A PDK under `PDK_ROOT`, GNU make, a C++ compiler, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, and Python 3 with NumPy, pytest, matplotlib and the klayout package (`.ci/run` installs Icarus from the distribution where it is missing, and the Python packages into `build/venv`). The layout scripts run with `PYTHON_EXE`, which defaults to `python3`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file, and the top level `coqslope_core` |
| layout/ | the klayout.db script of each drawn block, and the shared device helpers |
| rtl/ | the control logic and its co-simulation wrapper |
| tb/ | the self-checking logic bench and the Icarus reset test |
| flow/ | the settings, constraints and scripts of the logic's OpenROAD flow |
| bench/ | ngspice benches, `bench/model/` for the model's own decks, and `bench/long/` for the runs outside CI |
| coqslope/ | measurement code, the bench post-processing, the converter model and the datasheet's plot script |
| tests/ | tests of the measurement code, the model and the plot script, `cases/` for inputs written here, `faults/` for planted faults |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| runs/ | the configurations and logs of the runs outside CI |
| doc/ | the datasheet, the design review, design failures, the model, logic, mismatch, transient settings and layout notes, and the PNGs |
