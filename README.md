# coqslope

coqslope is a current-input dual-slope ADC macro in SKY130 for the amperometric readout of an electrode. It converts 0 to 10 uA flowing into IIN to 8 bits at 25 kS/s from a 10 MHz clock, and has a power-down pin with a defined wake-up. The electrode sees a second-order orderly current buffer (OCBII), which holds the input at the hold pin's potential and copies the electrode current out. A cascode mirror scales that copy 4:1 into a Miller integrator, and a 1.25 uA rundown, mirrored 1:8 from the reference, brings the integrator back while the control logic counts the StrongARM comparator's decisions.

```
 VHOLD ---+---------------------------+ hold switch (power-down, wake-up)
          |                           |
 IIN -----+--[ ocb2 ]-- I + Iin --[ mirror4 ]-- Iin/4 --+--> SUM or DUMP
                                   4:1, I/4 cancel       |
 IREF --[ bias ]-- NB NC PB PC, VCM, DUMP                |
          +--[ rundown ]-- 1.25 uA sink ------------------+--> SUM or DUMP
                                                          |
                                             SUM --[ integ ]-- OUT
                                                   VCM --[ strongarm ]-- DEC
 CLK, RST_N, PD --[ coqslope_ctrl ]<-- DEC
                    --> steering, integrator reset, comparator clock, DOUT[7:0], OVR, DRDY
```

A frame is 400 clock cycles: 14 cycles of integrator reset, 128 cycles of integration and a rundown of up to 256 decisions. The code is round(Iin / 39.0625 nA), and a rundown that reaches 256 counts sets OVR and reads 255. DRDY is high for one cycle at the end of every completed frame. Frame 0 starts on the 50th rising edge of CLK after PD is released.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IIN | analog in | electrode current, 0 to 10 uA into the pin |
| VHOLD | analog in | hold voltage, 0.30 to 0.45 V, 1 kohm source |
| IREF | analog in | 10 uA reference into the pin, from a source of at least 1 Gohm |
| CLK | in | 10 MHz conversion clock |
| RST_N | in | logic reset, active low, asserted asynchronously |
| PD | in | power-down, active high, asserted asynchronously |
| DOUT[7:0] | out | code of the last completed frame |
| OVR | out | the last rundown reached 256 counts |
| DRDY | out | one-cycle strobe when DOUT and OVR are loaded |
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic and interface cells, 1.62 to 1.98 V |

## Results

Every figure in this table comes from the schematic (kit devices with junction areas and estimated wire loads, the control logic co-simulated) at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). The figures are those of the `signoff run signoff/coqslope.toml` made by `.ci/run` in a fresh clone before mirror4 was drawn, whose table is `build/signoff/coqslope/spec/table.md`. The chain now simulates the extracted mirror4 and ocb2, and the runs made on them are under Layout below.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion error at 2.5, 5 and 9 uA | 2 codes (tt), 4 codes | 0, 0, 0 | 0, 1, 0 | 1, 1, 1 | conv |
| Conversion error at 5 uA, 10 mismatch samples | 6 codes | worst 5 | | | conv |
| Wake-up: first frame against the next, 9 uA and 2.5 uA | 2 codes | 0, 0 | 0, 0 | 0, 0 | wake |
| Release to frame 0 | 4.9 to 5.0 us | 4.97 us | 4.97 us | 4.97 us | wake |
| Input resistance, worst to 10 kHz, 0 to 10 uA | 100 ohm | 50.6 ohm | 33.4 ohm | 76.2 ohm | fe_rin |
| Current-path INL, endpoint fit | 0.1 % FS | 0.037 % | 0.040 % | 0.043 % | path_dc |
| Front-end loop phase margin | 45 deg | 54.0 deg | 54.0 deg | 54.0 deg | ocb_loop |
| Integrator op-amp phase margin | 60 deg | 78.1 deg | 89.7 deg | 68.4 deg | opamp_loop |
| Active VDDA current, 2.5 to 9 uA | 450 uA | 191 to 200 uA | | | conv |
| Power-down VDDA current | 200 nA | | | 112 nA | pd |
| Logic bench failures | 0 | 0 | | | logic |

The hold pin's range is covered by rows of the project's own: at VHOLD of 0.30 and 0.45 V the worst input resistance is 76.7 ohm (ff_hot), the worst path INL 0.073 % FS (ff_hot, 0.30 V) and the worst loop margin 53.7 deg (tt, 0.30 V).

Most of the power-down current (about 0.1 uA at ff_hot) holds the front end's node B just below its working level, so that the first conversion after release is right. The 2.5 uA wake-up row is the project's own, because a hold level above the working level shows first at low current.

At two crossings of the specification's ranges, outside the three corners, the front end misses on the schematic: Rin reaches 100.7 ohm at ff, 85 C, 1.62 V with high R and C, and the loop margin falls to 43.2 degrees at ss, -40 C, 1.98 V with low R and C. Both are listed in `signoff/pending` until the crossings run.

The converter model, the Icarus reset test, the OpenROAD flow of the logic and the datasheet are not built yet. `signoff/pending` lists them with every row that they bear, and `signoff run` ends SIGNOFF OPEN until they are done.

## Layout

Each drawn block is one klayout.db script in `layout/`, on the device helpers of `layout/devices.py`, and `make layout` writes its GDS under `build/layout/` and renders its PNG in `doc/`. Both drawn blocks are simulated as their extracted netlists in every row of the chain.

### mirror4

mirror4 is drawn by one klayout.db script, `layout/mirror4.py`, on the device helpers of `layout/devices.py`. `make layout` writes `build/layout/mirror4.gds` and renders `doc/layout_mirror4.png`.

![mirror4 layout](doc/layout_mirror4.png)

The five 4:1 units lie in one row as A A B A A, the output unit in the middle, with a shorted dummy at each end, and their cascodes lie in a row of their own below in the same order. The two cancel strings lie side by side between two dummy strings, and their gates are contacted between them. The small bias, power-down and steering devices fill a row under the cascodes and a row above the strings. The PMOS sit in one n-well whose taps run round it, between the columns and between the rows, and a substrate guard ring surrounds the block. Every port is labelled on met1, as are the inner nets steer (met2), pcas, ncas, cana (met2), ncsrc, ina0 to ina3 and outa. The sizes and finger counts of the units and cascodes are constants at the top of the script, and units and cascodes of one to five fingers were drawn clean in trial runs.

`signoff/mirror4.toml` signs the block off alone: DRC in KLayout's deck and in Magic's full rules, LVS, extraction, and one row of the project's own on the extracted netlist. Its bench, `bench/mirror4_dc`, biases mirror4 with the bias block, draws an ideal 2 to 12 uA out of IIN (the front end's 2 uA bias plus 0 to 10 uA) and holds SUM at VCM. It prints `gain` (change of SUM current over the 10 uA span), `offset_na` (SUM current at 2 uA drawn) and, after the endpoint fit of `coqslope/measure.py`, `inl_pct_fs`. The limit of 0.05 % FS is the project's own, half of the specification's path INL. The figures below are from `signoff run signoff/mirror4.toml -j 2`, which ended SIGNOFF PASS in 19 s.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Area (mirror4.area_um2) | 9736 um^2 | | |
| DRC, KLayout and Magic | no violation | | |
| LVS | 31 devices and 13 ports match | | |
| Extracted wiring (mirror4.wiring_fF) | 900 fF | | |
| INL, limit 0.05 % FS (extracted) | 0.0027 % | 0.0121 % | 0.0099 % |
| Gain (extracted) | 0.24997 | 0.24985 | 0.24981 |
| Offset (extracted) | -4.2 nA | -10.3 nA | 10.6 nA |

The extracted wiring puts 88 fF on IIN, 50 fF on pcas and 8 fF on steer, against the estimates of 100, 20 and 15 fF that the schematic carried. In the chain, the extracted mirror4 moves the path INL by at most 0.0003 % FS and the integrator output by 30 uV. The chain figures below are from `signoff sim signoff/coqslope.toml path_dc --corner tt,ss_cold` and `signoff sim signoff/coqslope.toml conv --corner tt --at iin=5u --samples 0`, with the other blocks as schematics. The schematic column of path_dc is the same command with `--schematic`, and that of conv ran on the schematic of the commit before the layout, which still carried the estimated wire loads.

| Figure | Corner | Schematic mirror4 | Extracted mirror4 |
|---|---|---|---|
| Path INL, endpoint fit | tt | 0.0374 % FS | 0.0374 % FS |
| Path INL, endpoint fit | ss_cold | 0.0395 % FS | 0.0398 % FS |
| Path gain | tt, ss_cold | 0.24951, 0.24934 | 0.24951, 0.24934 |
| Conversion at 5 uA, code and error | tt | 128, 0 codes | 128, 0 codes |
| Integrator output at the end of integration | tt | 0.86200 V | 0.86197 V |
| Active VDDA current | tt | 194.98 uA | 194.98 uA |

### ocb2

ocb2 is drawn by `layout/ocb2.py`, which writes `build/layout/ocb2.gds` and renders `doc/layout_ocb2.png`.

![ocb2 layout](doc/layout_ocb2.png)

The MIM capacitors fill a subcell of their own (`ocb2_caps`) in the upper part of the block. The 38 units of the X capacitors lie in the lower rows and the 17 units of Cc above them, every unit a 28 um plate, on one met3 sheet that is X. The top plates of Cc are collected on met4 to b at the left and those of the X capacitors to VSSA at the right. The sheet's parasitic to the substrate therefore lands on X, which carries 60 pF, and none of it on b. Each top plate is contacted through a 2 um met4 band across its middle (see Design failures, "Ocb2 layout: MIM top plates counted twice").

Below the capacitors, six rows of devices lie between tap strips, which close a ring round each row with the block's guard ring.

| Row | Devices |
|---|---|
| N1 | M1 and M1r side by side in the same orientation, the hold switch, a tap strip, M2 and M3 in common centroid (drain columns A B B A, a dummy finger at each end) and their cascode MC3 beside them |
| N2 | the sinks of MB and MD |
| N3 | MB, Rc, MN1, MD and its header, a tap strip, the power-down NMOS |
| PH | MP1 and MP2 in common centroid with dummies, the power-down PMOS, the cascodes MISCAS and MRCAS side by side |
| PL | MCP, the sources MISRC and MRSRC side by side, each under its cascode |
| PS | the eight-device hold stack |

PH, PL and PS share one n-well with its own ring of taps. Nets run on met2 straps and risers to met3 tracks in the channels between rows, and the nets that span channels run on met4 spines at the left. The rows on the two sides of a channel reach separate groups of tracks, so that risers never cross, and the script stops if metal of two nets comes closer than its spacing. Loop nodes lie between quiet tracks, and Rc, MB, MP2 and MCP sit together by the spines to keep node c small. The ports are labelled in the top cell, and so are the inner nets b, c, d, g2, vg1, p1, ready_b, bhold, hmid, s3, isrc, rsrc and dtop. Every device's W, L and finger count, Rc's length and the unit counts of Cc and of the X capacitors are constants at the top of the script. Two trial resizings, one with M1's bias at 2.5 uA and larger M2/M3, MB, MBSINK, Rc and 20 + 30 units, the other with smaller devices, eight-finger M2/M3 and 12 + 44 units, were drawn DRC- and LVS-clean from the constants alone (trial runs outside the project).

`signoff/ocb2.toml` signs the block off alone at tt, ff_cold_hv (ff, 1.98 V, -40 C, low R and C) and ss_hot_lv (ss, 1.62 V, 85 C, high R and C). Its row is ocb2's own loop margin, from `bench/ocb2_loop.spice`, which biases ocb2 with the bias block, holds IOUT 0.5 V below VDDA near mirror4's input level and breaks the loop at d as the chain's loop bench does, at 0 and 10 uA with and without the electrode. Its planted fault draws Cc's plates the other way round, which LVS catches by the MIM's terminal order. The figures below are from `signoff run signoff/ocb2.toml -j 2`, which ends SIGNOFF OPEN in 12 s because the loop row is missed (it is listed in `signoff/pending`), and the net capacitances from `signoff extract signoff/ocb2.toml ocb2`.

| Figure | Value |
|---|---|
| Area (ocb2.area_um2) | 76314 um^2, 187 x 408 um |
| DRC, KLayout and Magic | no violation |
| LVS | 93 devices and 11 ports match |
| Extracted wiring (ocb2.wiring_fF) | 3040 fF |
| Planted fault, Cc's plates swapped | caught by lvs |

| Net | Extracted wiring | Estimate the schematic carried |
|---|---|---|
| X (IIN) | 1275 fF, of which 1105 fF to VSSA and 159 fF to b | 100 fF |
| b | 235 fF, of which 159 fF to X | 30 fF |
| c | 34 fF | 10 fF |
| d | 46 fF | none |
| g2 | 103 fF | 50 fF |
| vg1 | 88 fF | 30 fF |

Magic's coefficients put about 145 fF of the capacitance between b and X, and about 320 fF of that between X and VSSA, in the met4 bands inside the plates, where the plate shields them in silicon.

| Loop margin, worst of the four cases | tt | ff_cold_hv | ss_hot_lv |
|---|---|---|---|
| Schematic | 54.8 deg | 43.8 deg | 58.0 deg |
| Extracted | 54.2 deg | 43.4 deg | 57.8 deg |

The worst case is 10 uA without the electrode at tt and ff_cold_hv, and 0 uA with the electrode at ss_hot_lv. The schematic row is the same bench with `--schematic`.

In the chain, with both blocks extracted, the figures below are from `signoff sim signoff/coqslope.toml fe_rin --corner ff_hot_lv` and `signoff sim signoff/coqslope.toml ocb_loop --corner ss_cold_hv`, and the schematic column is the same with `--schematic`, on the schematic of this commit, which no longer carries the estimated wire loads. Both rows are missed already on the schematic, and the front end is being redesigned.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Rin at Iin = 0 | ff_hot_lv | 101.3 ohm | 105.1 ohm |
| Rin at Iin = 0, VHOLD 0.45 V | ff_hot_lv | 101.7 ohm | 105.5 ohm |
| Rin at 10 uA | ff_hot_lv | 22.3 ohm | 23.2 ohm |
| Loop margin, 10 uA without the electrode | ss_cold_hv | 43.5 deg | 43.4 deg |
| Loop margin, the same at VHOLD 0.30 V | ss_cold_hv | 43.3 deg | 43.2 deg |

Of the 3.8 ohm that the drawing adds to Rin, 0.75 ohm comes from the wiring (0.5 ohm of it between b and X) and the rest from the drawn devices. M1's 2.5 um fingers, the widest that M1 and M1r can share at 8:5, have 1.4 % less gm/Id than the schematic's single 20 um device (scratch runs at ff_hot_lv).

## Use

`make sim` runs one conversion at 5 uA at the typical corner and prints its code. `make check` is what CI runs: it builds the co-simulation library, runs the measurement tests, and runs `signoff run` on every configuration in `signoff/`.

One conversion frame took 89 s of CPU at ss_cold on one thread (`time signoff sim signoff/coqslope.toml conv --corner ss_cold --at iin=5u --samples 0`). A whole `.ci/run` from a fresh clone, with an empty HOME, took 8 minutes on 8 cores (54 CPU-minutes).

Runs too long for CI are make targets, each at every corner, and their logs under `runs/` are the record: `make wake3` (a third frame after power-down), `make overrange` (a 10.5 uA frame followed by a 5 uA frame) and `make clock_stopped` (power-down with CLK stopped). On this commit the first frame after power-down matched the third at every corner, the 5 uA frame after an over-range frame was within 1 code of ideal, and the first frame after a power-down through a stopped clock matched the next (schematic).

## Tools

The project needs `signoff`, the sign-off command of this design flow, which runs KLayout, Magic and netgen for a drawn block. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Verilator 5, the sky130A PDK under `PDK_ROOT`, GNU make, a C++ compiler and Python 3 with NumPy, pytest and the klayout package (`.ci/run` installs the Python packages into `build/venv`). The layout scripts run with `PYTHON_EXE`, which defaults to `python3`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file, and the top level `coqslope_core` |
| layout/ | the klayout.db script of each drawn block, and the shared device helpers |
| rtl/ | the control logic and its co-simulation wrapper |
| tb/ | the self-checking logic bench |
| bench/ | ngspice benches, and `bench/long/` for the runs outside CI |
| coqslope/ | measurement code and the bench post-processing |
| tests/ | tests of the measurement code, `cases/` for inputs written here, `faults/` for planted faults |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review, the record of design failures and the PNG of each drawn block |
