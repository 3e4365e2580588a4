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

Every figure comes from the schematic (kit devices with junction areas and estimated wire loads, the control logic co-simulated). The table shows three of the five corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). No block is drawn yet, so no figure comes from an extracted layout.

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

The converter model, the Icarus reset test, the OpenROAD flow of the logic, the layout of ocb2 and the datasheet are not built yet. `signoff/pending` lists them with every row that they bear, and `signoff run` ends SIGNOFF OPEN until they are done.

## Layout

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
