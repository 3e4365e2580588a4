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

Every figure comes from the schematic (kit devices with junction areas and estimated wire loads, the control logic co-simulated) at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). The figures are those of the `signoff run signoff/coqslope.toml` made by `.ci/run` in a fresh clone, on the netlists of this commit, whose table is `build/signoff/coqslope/spec/table.md`. No block is drawn yet, so no figure comes from an extracted layout.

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

The bias, mirror4, integ and strongarm blocks were resized for mismatch after that run, and the table has not been remade by a whole run since. The runs made on the resized schematic, one bench at a time with `signoff sim`, gave conversions within 0 codes at tt and ss_cold and 1 code at ff_hot, 10 mismatch samples worst 2 codes, path INL at most 0.089 % FS over five corners and both hold levels, op-amp margin at least 63.5 deg over five corners, 208 to 220 uA at tt, 112 nA in power-down at ff_hot, and the 2.5 uA wake-up within 0 codes at ss_cold. The notes Mismatch at mid-scale give the mismatch budget.

The hold pin's range is covered by rows of the project's own: at VHOLD of 0.30 and 0.45 V the worst input resistance is 76.7 ohm (ff_hot), the worst path INL 0.073 % FS (ff_hot, 0.30 V) and the worst loop margin 53.7 deg (tt, 0.30 V).

Most of the power-down current (about 0.1 uA at ff_hot) holds the front end's node B just below its working level, so that the first conversion after release is right. The 2.5 uA wake-up row is the project's own, because a hold level above the working level shows first at low current.

At two crossings of the specification's ranges, outside the three corners, the front end misses on the schematic: Rin reaches 100.7 ohm at ff, 85 C, 1.62 V with high R and C, and the loop margin falls to 43.2 degrees at ss, -40 C, 1.98 V with low R and C. Both are listed in `signoff/pending` until the crossings run.

The converter model, the Icarus reset test, the OpenROAD flow of the logic, the layout and the datasheet are not built yet. `signoff/pending` lists them with every row that they bear, and `signoff run` ends SIGNOFF OPEN until they are done.

## Use

`make sim` runs one conversion at 5 uA at the typical corner and prints its code. `make check` is what CI runs: it builds the co-simulation library, runs the measurement tests, and runs `signoff run` on every configuration in `signoff/`.

One conversion frame took 89 s of CPU at ss_cold on one thread (`time signoff sim signoff/coqslope.toml conv --corner ss_cold --at iin=5u --samples 0`). A whole `.ci/run` from a fresh clone, with an empty HOME, took 8 minutes on 8 cores (54 CPU-minutes).

Runs too long for CI are make targets, each at every corner, and their logs under `runs/` are the record: `make wake3` (a third frame after power-down), `make overrange` (a 10.5 uA frame followed by a 5 uA frame) and `make clock_stopped` (power-down with CLK stopped). `make mismatch` runs 30 mismatch samples of a 5 uA conversion at tt on seed 7 and holds the sigma of the code to 1.2 codes; `runs/mismatch.log` and `runs/mismatch.values.csv` are its record. On the commit before the mismatch resize the first frame after power-down matched the third at every corner, the 5 uA frame after an over-range frame was within 1 code of ideal, and the first frame after a power-down through a stopped clock matched the next (schematic).

## Tools

The project needs `signoff`, the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Verilator 5, the sky130A PDK under `PDK_ROOT`, GNU make, a C++ compiler and Python 3 with NumPy and pytest (`.ci/run` installs the Python packages into `build/venv`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file, and the top level `coqslope_core` |
| rtl/ | the control logic and its co-simulation wrapper |
| tb/ | the self-checking logic bench |
| bench/ | ngspice benches, and `bench/long/` for the runs outside CI |
| coqslope/ | measurement code and the bench post-processing |
| tests/ | tests of the measurement code, `cases/` for inputs written here, `faults/` for planted faults |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review and the record of design failures |
