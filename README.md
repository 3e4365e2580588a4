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

Every figure comes from the schematic (kit devices with junction areas and estimated wire loads, the control logic co-simulated). The table shows three of the five corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). mirror4 and ocb2 have since been drawn, and the chain simulates their extracted netlists. The runs made on them are under Layout below.

The last whole `signoff run signoff/coqslope.toml`, made by `.ci/run` in a fresh clone, predates the present front end. After the front end changed, fe_rin, path_dc, ocb_loop and pd were run again with `signoff sim` at every corner, wake at ff_hot and ss_cold_hv, and conv at 5 uA at tt. Those figures are in the table. The others (the remaining conversions, the mismatch run, the op-amp, the logic bench, and wake at tt and ss_cold) are from the whole run before the change.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion error at 2.5, 5 and 9 uA | 2 codes (tt), 4 codes | 0, 0 (new), 0 | 0, 1, 0 | 1, 1, 1 | conv |
| Conversion error at 5 uA, 10 mismatch samples | 6 codes | worst 5 | | | conv |
| Wake-up: first frame against the next, 9 uA and 2.5 uA | 2 codes | 0, 0 | 0, 0 | 0, 0 (new) | wake |
| Release to frame 0 | 4.9 to 5.0 us | 4.97 us | 4.97 us | 4.97 us | wake |
| Input resistance, worst to 10 kHz, 0 to 10 uA | 100 ohm | 33.1 ohm | 25.1 ohm | 46.0 ohm | fe_rin |
| Current-path INL, endpoint fit | 0.1 % FS | 0.029 % | 0.035 % | 0.016 % | path_dc |
| Front-end loop phase margin, lower of two breaks | 45 deg | 65.3 deg | 66.8 deg | 59.9 deg | ocb_loop |
| Integrator op-amp phase margin | 60 deg | 78.1 deg | 89.7 deg | 68.4 deg | opamp_loop |
| Active VDDA current, 5 uA | 450 uA | 260 uA (new) | | | conv |
| Power-down VDDA current | 200 nA | | | 109 nA | pd |
| Logic bench failures | 0 | 0 | | | logic |

At the two further corners of the locked limits, ss_cold_hv (ss, 1.98 V, -40 C, low R and C) and ff_hot_lv (ff, 1.62 V, 85 C, high R and C), the input resistance is 19.0 and 55.7 ohm, the loop margin 60.0 and 61.7 deg, the path INL 0.029 and 0.023 % FS, and both wake-up rows read 0 codes at ss_cold_hv. The hold pin's range is covered by rows of the project's own: at VHOLD of 0.30 and 0.45 V over the five corners the worst input resistance is 55.9 ohm (ff_hot_lv, 0.45 V), the worst path INL 0.045 % FS (ff_hot_lv, 0.30 V) and the worst loop margin 59.8 deg (ss_cold_hv, 0.30 V).

The loop is broken at d and at g2, and both margins are judged. Where the table marks (new), the figure comes from a rerun and its neighbours from the whole run before the change.

Most of the power-down current (about 0.1 uA at ff_hot) holds the front end's node B just below its working level, so that the first conversion after release is right. The 2.5 uA wake-up row is the project's own, because a hold level above the working level shows first at low current.

At the crossings outside the locked corners (sf and fs at -40 C and 1.98 V and at 85 C and 1.62 V, tt with low and with high R and C, and ff at -40 C, 1.98 V and ss at 85 C, 1.62 V) fe_rin and ocb_loop were run once with `signoff sim`. The worst input resistance there is 55.7 ohm (sf, 85 C, 1.62 V) and the worst loop margin 59.5 deg (ff, -40 C, 1.98 V). The other blocks' benches have not been run at the crossings.

The converter model, the Icarus reset test, the OpenROAD flow of the logic and the datasheet are not built yet. `signoff/pending` lists them with every row that they bear, and `signoff run` ends SIGNOFF OPEN until they are done.

## Layout

Each drawn block is one klayout.db script in `layout/`, on the device helpers of `layout/devices.py`, and `make layout` writes its GDS under `build/layout/` and renders its PNG in `doc/`. Both drawn blocks are simulated as their extracted netlists in every row of the chain.

### mirror4

mirror4 is drawn by one klayout.db script, `layout/mirror4.py`, on the device helpers of `layout/devices.py`. `make layout` writes `build/layout/mirror4.gds` and renders `doc/layout_mirror4.png`.

![mirror4 layout](doc/layout_mirror4.png)

The five 4:1 units (64/20 each) lie in one row as A A B A A, the output unit in the middle, with a shorted dummy at each end, and their cascodes lie in a row of their own below in the same order. The three cancel strings of five stacked devices lie side by side between two dummy strings, and their gates are contacted between them. The small bias, power-down and steering devices fill a row under the cascodes and a row above the strings. The PMOS sit in one n-well whose taps run round it, between the columns and between the rows, and a substrate guard ring surrounds the block. Every port is labelled on met1, as are the inner nets steer (met2), pcas, ncas, cana (met2), ncsrc, ina0 to ina3 and outa. The sizes and finger counts of the units and cascodes are constants at the top of the script.

`signoff/mirror4.toml` signs the block off alone: DRC in KLayout's deck and in Magic's full rules, LVS, extraction, and two rows of the project's own on the extracted netlist. Its bench, `bench/mirror4_dc`, biases mirror4 with the bias block, draws an ideal 3 to 13 uA out of IIN (the front end's 3 uA bias plus 0 to 10 uA) and holds SUM at VCM. It prints `gain` (change of SUM current over the 10 uA span), `offset_na` (SUM current at 3 uA drawn, where the cancel sink takes I/4) and, after the endpoint fit of `coqslope/measure.py`, `inl_pct_fs`. The INL limit of 0.05 % FS is the project's own, half of the specification's path INL, and the offset limit of 20 nA is half a code. The figures below are from `signoff run signoff/mirror4.toml`, which ended SIGNOFF PASS in 45 s.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Area (mirror4.area_um2) | 35,679 um^2 | | |
| DRC, KLayout and Magic | no violation | | |
| LVS | 36 devices and 13 ports match | | |
| Extracted wiring (mirror4.wiring_fF) | 3650 fF | | |
| INL, limit 0.05 % FS (extracted) | 0.0068 % | 0.0167 % | 0.0167 % |
| Gain (extracted) | 0.24994 | 0.24983 | 0.24984 |
| Offset, limit 20 nA (extracted) | -10.8 nA | -14.9 nA | -2.0 nA |

### ocb2

ocb2 is drawn by `layout/ocb2.py`, which writes `build/layout/ocb2.gds` and renders `doc/layout_ocb2.png`.

![ocb2 layout](doc/layout_ocb2.png)

The MIM capacitors fill a subcell of their own (`ocb2_caps`) above the devices. It holds 28 unit plates of 44.56 um in four columns on one met3 sheet, which is X. The eight units of Cc lie in the two rows nearest the devices and the 20 units of the X capacitors in the five rows above them. The schematic writes the same units, 32.0 and 80.0 pF at tt. The top plates of Cc are collected on met4 to b at the left, where b's spine arrives, and those of the X capacitors to VSSA at the right, next to the top of the guard ring. The sheet's parasitic to the substrate therefore lands on X and none of it on b. Each top plate is contacted through a 2 um met4 band across its middle (see Design failures, "Ocb2 layout: MIM top plates counted twice").

Below the capacitors, six rows of devices lie between tap strips, which close a ring round each row with the block's guard ring.

| Row | Devices |
|---|---|
| N1 | M1, M1r and M3r side by side in the same orientation, the hold switch, a tap strip, M2 and M3 in common centroid (drain columns A B B A, a dummy finger at each end) and their cascode MC3 beside them |
| N2 | the sinks of MB and MD |
| N3 | MB, Rc, MN1, MD and its header, a tap strip, the power-down NMOS including the vg3 pull-down |
| PH | MP1 and MP2 in common centroid with dummies, the power-down PMOS, the cascodes MISCAS, MRCAS and MR3CAS, the ready detector's PMOS |
| PL | the sources MISRC, MRSRC and MR3SRC side by side, each under its cascode |
| PS | the eight-device hold stack |

PH, PL and PS share one n-well with its own ring of taps. M1 and M1r share a 1.665 um finger at 12:5, the ratio of their currents, and M3r is a single 4.8 um finger next to MC3's 5 um fingers.

Nets run on met2 straps and risers to met3 tracks in the channels between rows, and the nets that span channels run on met4 spines at the left. The rows on the two sides of a channel reach separate groups of tracks, so that risers never cross, and the script stops if metal of two nets comes closer than its spacing. Loop nodes lie between quiet tracks. c, p1 and PD_B each have one track that both rows of the channel between N3 and PH reach, so c and p1 need no spine, and Rc and MB sit at the left across that channel from MP2. vg1 and vg3 are never on neighbouring tracks or spines, because vg3 carries M3's drain signal through MC3's gate capacitance. Side by side they shared 16 fF in an earlier run of the script, and apart they share less than 1 fF. The ports are labelled in the top cell, and so are the inner nets b, c, d, g2, vg1, vg3, p1, s3, ready_b, bhold, hmid, isrc, rsrc, r3src and dtop.

Every device's W, L and finger count, Rc's length, the unit plate's side and the unit counts are constants at the top of the script. M2 and M3 are one common-centroid pair drawn from their two constants, and their drains are strapped to IIN and s3 right after the pair is placed, so a larger area or an exchange of M2 and M3 is a change of constants or of those two straps. The capacitor columns set the block's width, and row N1 ends 35 um short of it, which leaves room for a longer pair.

`signoff/ocb2.toml` signs the block off alone at tt, ff_cold_hv (ff, 1.98 V, -40 C, low R and C) and ss_hot_lv (ss, 1.62 V, 85 C, high R and C). Its row is ocb2's own loop margin, from `bench/ocb2_loop.spice`, which biases ocb2 with the bias block, holds IOUT 0.5 V below VDDA near mirror4's input level and breaks the loop at d and at g2 as the chain's loop bench does, at 0 and 10 uA with and without the electrode. Its planted fault draws Cc's plates the other way round, with Cc moved to the upper rows on a met3 sheet of its own so that X's landing still meets the X sheet, and LVS catches it by the MIM's terminal order. The figures below are from `signoff run signoff/ocb2.toml -j 2`, which ended SIGNOFF PASS in 20 s, and the net capacitances from `signoff extract signoff/ocb2.toml ocb2`.

| Figure | Value |
|---|---|
| Area (ocb2.area_um2) | 83127 um^2, 193 x 430 um |
| DRC, KLayout and Magic | no violation |
| LVS | 69 devices (54 after merging the parallel units and the series stack) and 11 ports match |
| Extracted wiring (ocb2.wiring_fF) | 2937 fF |
| Planted fault, Cc's plates swapped | caught by lvs |

| Net | Extracted wiring |
|---|---|
| X (IIN) | 1219 fF, of which 1092 fF to VSSA and 116 fF to b |
| b | 175 fF, of which 116 fF to X |
| c | 18 fF |
| d | 47 fF |
| g2 | 99 fF |
| vg1 | 63 fF |
| vg3 | 64 fF |
| p1 | 25 fF |

The first drawing carried 34 fF on c and 235 fF on b, and the redesigned schematic had estimated 40 fF on c and 60 fF on b before its estimates were removed.

| Loop margin, worst case at each break | tt | ff_cold_hv | ss_hot_lv |
|---|---|---|---|
| Schematic, d and g2 | 65.7, 66.8 deg | 64.6, 61.6 deg | 62.7, 63.8 deg |
| Extracted, d and g2 | 65.5, 66.8 deg | 64.7, 60.4 deg | 62.4, 63.8 deg |

The schematic row is `signoff sim signoff/ocb2.toml ocb2_loop --corner tt,ff_cold_hv,ss_hot_lv --schematic`, and the extracted row the same without `--schematic`.

In the chain, with ocb2 extracted and mirror4 as its schematic, the figures below are from `signoff sim` of fe_rin, ocb_loop and path_dc at the five corners, and of pd at ff_hot. Each figure is the worst over the input currents and over VHOLD of 0.30, 0.35 and 0.45 V (the rows rin_vhold, ocb_pm_vhold and inl_path_vhold). The schematic column is the same with `--schematic`, on the schematic without estimated wire loads.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Rin, worst to 10 kHz | tt | 33.4 ohm | 35.7 ohm |
| | ss_cold | 25.4 ohm | 27.9 ohm |
| | ff_hot | 46.2 ohm | 48.9 ohm |
| | ss_cold_hv | 19.1 ohm | 21.1 ohm |
| | ff_hot_lv | 56.2 ohm | 58.6 ohm |
| Loop margin, break at d and at g2 | tt | 65.9, 66.7 deg | 65.8, 66.2 deg |
| | ss_cold | 67.5, 67.9 deg | 67.5, 68.1 deg |
| | ff_hot | 60.4, 61.3 deg | 60.2, 61.3 deg |
| | ss_cold_hv | 64.3, 61.6 deg | 64.5, 60.5 deg |
| | ff_hot_lv | 62.2, 63.2 deg | 62.1, 63.2 deg |
| Path INL, endpoint fit | tt | 0.042 % FS | 0.042 % FS |
| | ss_cold | 0.044 % FS | 0.046 % FS |
| | ff_hot | 0.031 % FS | 0.027 % FS |
| | ss_cold_hv | 0.036 % FS | 0.037 % FS |
| | ff_hot_lv | 0.045 % FS | 0.041 % FS |
| Power-down VDDA current | ff_hot | 109.3 nA | 109.1 nA |

On the extracted front end the worst Rin is at zero input and VHOLD 0.45 V, and the worst margins are at zero input with the electrode (ff_hot, break at d) and at 10 uA without it (ss_cold_hv, break at g2), both at VHOLD 0.30 V. Of the 2.4 ohm that the drawing adds to Rin at ff_hot_lv, 2.1 ohm comes from drawing M1 in 1.665 um fingers instead of the schematic's single 20 um device (a scratch run of the schematic with M1 in those fingers), and the rest from the wiring.

## Use

`make sim` runs one conversion at 5 uA at the typical corner and prints its code. `make check` is what CI runs: it builds the co-simulation library, runs the measurement tests, and runs `signoff run` on every configuration in `signoff/`.

One conversion frame took 89 s of CPU at ss_cold on one thread (`time signoff sim signoff/coqslope.toml conv --corner ss_cold --at iin=5u --samples 0`). A whole `.ci/run` from a fresh clone, with an empty HOME, took 8 minutes on 8 cores (54 CPU-minutes).

Runs too long for CI are make targets, each at every corner, and their logs under `runs/` are the record: `make wake3` (a third frame after power-down), `make overrange` (a 10.5 uA frame followed by a 5 uA frame) and `make clock_stopped` (power-down with CLK stopped). `make mismatch` runs 30 mismatch samples of a 5 uA conversion at tt on seed 7 and holds the sigma of the code to 1.2 codes; `runs/mismatch.log` and `runs/mismatch.values.csv` are its record. On the commit before the mismatch resize the first frame after power-down matched the third at every corner, the 5 uA frame after an over-range frame was within 1 code of ideal, and the first frame after a power-down through a stopped clock matched the next (schematic).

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
