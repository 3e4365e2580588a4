# coqslope datasheet

coqslope is a current-input dual-slope ADC macro in SKY130 for the amperometric readout of an electrode. It converts 0 to 10 uA flowing into IIN to 8 bits at 25 kS/s from a 10 MHz clock. The electrode sees a second-order orderly current buffer (OCBII, block ocb2), which holds the input at the hold pin's potential and copies the electrode current out. A cascode mirror (mirror4) scales the copy 4:1 into a Miller integrator with a 40 pF MIM feedback capacitor (integ). A 1.25 uA rundown, mirrored 1:8 from the 10 uA reference (rundown and bias), brings the integrator back while the SystemVerilog control logic counts the decisions of a StrongARM comparator (strongarm). A power-down pin cuts every bias and has a defined wake-up.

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

## Operation

A frame is 400 clock cycles (40 us). The integrator is reset for 14 cycles, integrates Iin/4 for 128 cycles and is then run down by 1.25 uA while the logic counts comparator decisions, up to 256 counts. The code is round(Iin / 39.0625 nA). A rundown that reaches 256 counts sets OVR and DOUT reads 255. DRDY is high for one cycle when DOUT and OVR are loaded at the end of every completed frame.

When PD is asserted, every bias is cut, the integrator is held in reset, the comparator clock is stopped and IIN is switched to the hold pin. Only the hold of the front end's node B keeps running, a replica fed with 1/256 of IREF that keeps B just below its working level, so IREF must keep flowing in power-down. After PD is released, frame 0 starts on the 50th rising edge of CLK, which is 4.97 us after the release at 10 MHz. PD and RST_N assert asynchronously and release through a two-flop synchronizer. A frame cut by power-down loads neither DOUT nor DRDY.

After power-up the first frame can read wrong, whether PD is low or high during the ramp, because node B of the front end starts at 0 V and the power-down hold charges it slowly. With PD high, the hold brings B within 20 mV of its level 0.9 to 1.7 ms after the supplies and IREF are up (row hold_charge at the five corners, CI run of commit 12da0b0), and it needs up to as long again after IREF has been off in power-down. Discard the first DRDY after power-up. The wake-up figures apply to a power-down entered after a completed frame.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IIN | analog in | electrode current, 0 to 10 uA into the pin |
| VHOLD | analog in | hold voltage, the potential at which IIN is held awake and in power-down |
| IREF | analog in | 10 uA reference current into the pin |
| CLK | in | 10 MHz conversion clock |
| RST_N | in | logic reset, active low, asserted asynchronously |
| PD | in | power-down, active high, asserted asynchronously |
| DOUT[7:0] | out | code of the last completed frame |
| OVR | out | the last rundown reached 256 counts |
| DRDY | out | one-cycle strobe when DOUT and OVR are loaded |
| VDDA, VSSA | supply | analog supply and ground |
| VDDD, VSSD | supply | logic and interface cells |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input current into IIN | 0 | | 10 | uA |
| VHOLD, from a source of at most 1 kohm | 0.30 | 0.35 | 0.45 | V |
| IREF, sourced into the pin, awake and in power-down | | 10 | | uA |
| Resistance beside the IREF source | 1 | | | Gohm |
| CLK frequency | | 10 | | MHz |

The benches model the electrode as 10 Mohm in parallel with 50 pF from IIN to the hold node, and drive CLK with 1 ns edges through 50 ohm.

## Results

Every figure in the tables below comes from the CI run of commit 12da0b0 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run` on each configuration in `signoff/`). In the macro's configuration the analog blocks are transistors. ocb2 and mirror4 are their extracted layouts, the other blocks are schematics with estimated wire loads, and the control logic is co-simulated from its RTL. We call this netlist "transistors, extracted front end" below. The table that signoff writes marks these rows "met on the schematic" because the configuration is of kind models, but the cells of every run hold ocb2 and mirror4 as extracted by Magic.

The five corners are those of the specification's locked limits.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| ss_cold_hv | ss | 1.98 V | -40 C | low |
| ff_hot_lv | ff | 1.62 V | 85 C | high |

Each cell holds the worst figure at that corner over the inputs that the row sweeps, and the tt column is the typical figure. A blank cell is a corner that the row does not run.

| Row | Specification's limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | Worst, where | Source |
|---|---|---|---|---|---|---|---|---|
| `rin` input resistance, worst to 10 kHz, 0, 1, 5 and 10 uA | at most 100 ohm | 35.4 | 27.9 | 47.6 | 21.0 | 57.2 | 57.2 ohm, ff_hot_lv, 0 uA | transistors, extracted front end |
| `inl_path` current-path INL, endpoint fit, DC sweep | at most 0.1 % FS | 0.033 | 0.039 | 0.014 | 0.031 | 0.037 | 0.039 % FS, ss_cold | transistors, extracted front end |
| `ocb_pm` front-end loop phase margin, with and without the electrode | at least 45 deg | 65.9 | 67.6 | 60.4 | 60.6 | 62.2 | 60.4 deg, ff_hot | transistors, extracted front end |
| `opamp_pm` integrator op-amp phase margin over the output swing, SUM loaded as in the chain | at least 60 deg | 71.9 | 83.4 | 62.5 | 69.1 | 75.4 | 62.5 deg, ff_hot | transistors, extracted front end |
| `conv_typ` conversion error at 2.5, 5 and 9 uA, typical | at most 2 codes | 0 | | | | | 0 codes | transistors, extracted front end |
| `conv_corners` conversion error at 2.5, 5 and 9 uA | at most 4 codes | 0 | 1 | 1 | 1 | 1 | 1 code, every corner but tt | transistors, extracted front end |
| `conv_mismatch` conversion error at 5 uA, 10 mismatch samples | at most 6 codes | 4 | | | | | 4 codes, sample 4 | transistors, extracted front end |
| `wake` first frame 5 us after release against the settled code, 0 and 9 uA | at most 2 codes | 0 | 0 | 0 | 0 | 0 | 0 codes | transistors, extracted front end |
| `ipd` power-down VDDA current, hold pin excluded | at most 200 nA | | | 74.3 | | | 74.3 nA, ff_hot | transistors, extracted front end |
| `iact` active VDDA current over a frame, 2.5, 5 and 9 uA | at most 450 uA | 287.0 | | | | | 287.0 uA, 9 uA | transistors, extracted front end |
| `inl_model` INL over the full range | at most 0.5 LSB | 0.085 | 0.0995 | 0.036 | 0.079 | 0.093 | 0.0995 LSB, ss_cold | model, from block benches on the extracted front end |
| `dnl_model` DNL over the full range | at most 0.5 LSB | 0.002 | 0.002 | 0.001 | 0.002 | 0.002 | 0.002 LSB, ff_hot_lv | model, from block benches on the extracted front end |
| `missing_model` missing codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | model, from block benches on the extracted front end |
| `model_agree` model against transistors at mid-scale | at most 1 code | 0 | 0 | 0 | 0 | 0 | 0 codes (128, 127, 129, 127, 129 by both) | model, and transistors with extracted front end |
| `noise_model` input-referred noise, stretch | at most 0.25 LSB rms | 0.073 | 0.068 | 0.076 | 0.058 | 0.090 | 0.090 LSB rms, ff_hot_lv | model, estimate from .noise |
| `logic_bench` failed checks of the self-checking logic bench | 0 | 0 | | | | | 0 | RTL |
| `logic_reset` outputs unknown after reset in Icarus | 0 | 0 | | | | | 0 | RTL in Icarus |
| `flow_route` routing violations of the control logic | 0 | 0 | | | | | 0 | OpenROAD flow, routed |
| `flow_setup` setup slack, slow and fast corners, 5 % derate | at least 0 ns | 17.245 | | | | | 17.245 ns, slow corner | OpenROAD flow, routed, OpenRCX parasitics |
| `flow_hold` hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.138 | | | | | 0.138 ns, fast corner | OpenROAD flow, routed, OpenRCX parasitics |

The model's rows are described in the model note, and the logic's rows in the logic note. The logic rows run once, in the tt column, because no process corner bears on the RTL, and the flow times its own slow corner (ss, 1.60 V, -40 C) and fast corner (ff, 1.95 V, -40 C). The noise row is a stretch row, an estimate from .noise because ngspice's devices are silent in transient. Every row of the specification is met, and `signoff run signoff/coqslope.toml` ends SIGNOFF PASS.

### Rows of the project's own

Drawing the other blocks can only add capacitance at the front end's nodes, so we hold the extracted front end to tighter bars than the specification's and repeat the front-end rows at both ends of the hold pin's range. The wake-up row is also run at 2.5 uA, and a row holds the time that node B needs after power-up. These rows come from the same CI run and netlist.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv |
|---|---|---|---|---|---|---|
| `rin_margin` input resistance, 0 to 10 uA | at most 80 ohm | 35.4 | 27.9 | 47.6 | 21.0 | 57.2 |
| `rin_vhold` input resistance, 0 and 10 uA, VHOLD 0.30 and 0.45 V | at most 80 ohm | 35.6 | 28.1 | 47.9 | 21.2 | 57.4 |
| `ocb_pm_margin` front-end loop phase margin | at least 50 deg | 65.9 | 67.6 | 60.4 | 60.6 | 62.2 |
| `ocb_pm_vhold` front-end loop phase margin, VHOLD 0.30 and 0.45 V | at least 50 deg | 65.9 | 67.5 | 60.4 | 60.3 | 62.2 |
| `inl_path_vhold` current-path INL, VHOLD 0.30 and 0.45 V | at most 0.1 % FS | 0.047 | 0.049 | 0.032 | 0.040 | 0.059 |
| `wake_low` wake-up at 2.5 uA | at most 2 codes | 0 | 0 | 0 | 0 | 0 |
| `hold_charge` B within 20 mV of its hold level after power-up with PD high (us) | at most 2000 | 1180 | 1674 | 891 | 1261 | 1131 |
| `dump_level` DUMP below VCM, nothing dumped | 0.05 to 0.3 V | 0.178 | 0.160 | 0.195 | 0.196 | 0.160 |
| `dump_gain_shift` path gain at VCM - 0.3 V against VCM | within 0.15 % | 0.031 | -0.055 | 0.028 | 0.027 | 0.091 |
| `dump_offset_shift` path offset at VCM - 0.3 V against VCM | within 3 nA | 0.16 | 1.98 | 0.14 | 0.19 | 0.38 |
| `count_diff` model's unrounded count less the transistors' at 5 uA (model and transistors) | within 0.3 count | 0.112 | 0.106 | 0.106 | 0.086 | 0.138 |
| `count_diff_9u` the same at 9 uA | within 0.3 count | 0.111 | 0.107 | 0.109 | 0.085 | 0.142 |
| `inl_model_tt` model INL at tt alone, the planted mirror4 fault's row | at most 0.5 LSB | 0.085 | | | | |

The release-to-frame delay read by the wake benches is 4.97 us at every corner.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each was caught in the same CI run.

| Fault | Kind | Caught by |
|---|---|---|
| The DUMP divider without its power-down footer | circuit | `ipd`, 23.8 uA at ff_hot |
| mirror4's cascode gate diode 1 um long in place of 4 um, in the schematic and the drawing | circuit, moves a model figure | `inl_model_tt`, 0.835 LSB at tt |
| ocb2's Cc drawn with its plates swapped | layout | LVS of the ocb2 configuration |
| OVR loaded from bit 7 of the rundown count in place of bit 8 | logic | `logic_bench`, 982 failures |

### Drawn blocks alone

ocb2 and mirror4 each have a configuration of kind analog, which adds DRC in KLayout's and Magic's decks, LVS and extraction to one row on the block alone. Both ended SIGNOFF PASS in the same CI run. Their corners are their own. ocb2 runs at tt, ff_cold_hv (ff, 1.98 V, -40 C, low R and C) and ss_hot_lv (ss, 1.62 V, 85 C, high R and C), and mirror4 at tt, ss_cold and ff_hot.

| Row | Limit | tt | Other corners | Source |
|---|---|---|---|---|
| `ocb2_pm` ocb2 loop margin with IOUT held | at least 45 deg | 65.7 | 60.1 at ff_cold_hv, 62.6 at ss_hot_lv | extracted layout |
| `inl_mirror4` 4:1 mirror INL, 3 to 13 uA drawn | at most 0.05 % FS | 0.0068 | 0.0167 at ss_cold, 0.0167 at ff_hot | extracted layout |
| `offset_mirror4` SUM current with no signal | within 20 nA | -10.8 | -14.9 at ss_cold, -2.0 at ff_hot | extracted layout |

The limits of these rows are the project's own.

## Area

ocb2 and mirror4 are drawn, and their areas are the `CELL.area_um2` figures of the CI run of commit 12da0b0. The other blocks are not drawn yet, so their areas are estimates.

| Block | Area (um^2) | Basis |
|---|---|---|
| ocb2 | 82,150 | drawn (193 x 425 um) |
| mirror4 | 35,679 | drawn |
| bias | 21,200 | estimate, 3,282 um^2 of devices and 5,900 um^2 of MIM plates (10 pF on VCM, 2 pF on DUMP) |
| integ | 27,500 | estimate, 549 um^2 of devices and 20,786 um^2 of MIM plates (Cf of 40 pF and Cc of 2 pF) |
| rundown | 1,200 | estimate, 282 um^2 of devices |
| strongarm | 1,200 | estimate, 291 um^2 of devices |
| control logic | 6,147 | placed and routed by the stock OpenROAD flow (about 78 x 78 um, 291 cells with taps, 2,455 um^2 of cells) |
| interface cells of the top level | 200 | estimate, 100 um^2 of buffers, inverters and the clock gate at 50 % utilization |
| Total of the blocks | 175,300 | 117,829 drawn, 6,147 routed by the flow and 51,300 estimated |

The estimates of the analog blocks are taken from their schematics. Device area is W x L + AD + AS of every MOSFET plus w x l of every res_high_po, and plate area is w x l of every cap_mim_m3_1. The two drawn blocks set the layout factors:

- mirror4 has no capacitor, and its drawn area is 4.28 times its device area (8,339 um^2). This factor covers dummies, guard rings, taps and wiring.
- ocb2 has 3,490 um^2 of devices and 55,597 um^2 of plates. With the device factor of 4.28, the rest of its drawn area is 1.21 times its plate area, which covers plate spacing and the met3 sheet.

The control logic's area is the die of the stock OpenROAD flow (`make flow`, core utilization 35 %), from the CI run named above. The interface cells of the top level (buffers, inverters and the clock gate) are 100 um^2 of standard cells, taken at 50 % utilization. The total does not include the wiring between blocks or any pad ring.

## Input resistance

![Input resistance against frequency](rin.png)

The curves are |Zin| from IIN to the hold node at 0 and 10 uA at the five corners, from the fe_rin runs of the CI run of commit 12da0b0 (transistors, extracted front end), drawn by `make plots`. The resistance is flat up to about 1 kHz, where the compensation capacitor takes over, and it is highest at zero input hot at the low supply.

## Wake-up

![First frames after power-down release](wake.png)

The upper plot shows PD, BUSY and DRDY at tt, and the lower plot the code of each frame against the settled code at every corner, both at 9 uA from the wake runs of the CI run of commit 12da0b0 (transistors, extracted front end). Frame 0 starts 4.97 us after the release. In power-down a replica fed from a copy of IREF holds the front end's node B 36 to 102 mV below its working level at zero input over the five corners and nine crossings, closest hot at the high supply, so the loop closes soon after the release and X stays near VHOLD. In that CI run frame 0 reads the settled code at 0, 2.5 and 9 uA at every corner, and its unrounded count at 2.5 and 9 uA is within 0.062 count of the settled one (ss_cold, 2.5 uA). The crossings run (`make crossings`, `runs/crossings.log`) adds 0 and 0.5 uA at the five corners and at ss and tt at 85 C, 1.62 V, high R and C, where the front end recovers most slowly. There frame 0 is within 0.03 count of the settled frame, except at ss_cold and 0.5 uA, where it reads 12 against 11 (11.44 against 11.34 counts). The integrator output is saved by the wake bench but not written to its data file, so it is not plotted.

## Code error and linearity

![Code error against input](code_error.png)

![INL and DNL against code](linearity.png)

Both figures are from the model benches of the CI run of commit 12da0b0, one at each corner, with parameters from block benches on the extracted front end. The lines are the model's code error against the ideal round(Iin / 39.0625 nA), and the markers are the transistor conversions of the conv rows at 2.5, 5 and 9 uA and the model bench's own frames at 5 and 9 uA. The model's codes agree with those frames at every corner but one (232 against 231 at ff_hot and 9 uA), and its unrounded counts within 0.14 count. The error is mostly the offset of the path and the levels, from -1.7 codes at ss_cold to +1.5 codes at ff_hot, with a gain 0.1 to 0.2 % low. The endpoint INL is the path's bow, at most 0.0995 LSB, and the DNL is at most 0.002 LSB, because a dual-slope converter's code edges are set by the clock.

## Layout

![ocb2 layout](layout_ocb2.png)

![mirror4 layout](layout_mirror4.png)

## Unmet figures and what was not run

- The mismatch sigma at 5 uA is 1.41 codes over 100 samples on seed 7 (codes 125 to 131, `make mismatch`, ocb2 and mirror4 extracted, run at xtrtol 7 with its first ten samples repeated at xtrtol 3), against the project's own target of 1.2 codes. The current path's budget line (1.37 codes extracted, 1.05 on the schematic, 100 samples each) and the rundown's (0.45 codes) also miss their budget rows. The specification's row, 6 codes over the ten samples of CI, is met with 4 codes.
- bias, integ, rundown and strongarm are not drawn. They are simulated as schematics with estimated wire loads, and their areas above are estimates. The control logic is placed and routed by the flow on its own, and the chain co-simulates its RTL.
- The noise figure is an estimate from .noise. It leaves out the latch's own noise and the correlation through the shared bias, and no transient noise run was made.
- The long runs (a third frame after power-down, an over-range frame followed by a 5 uA frame, and power-down with the clock stopped) are make targets outside CI. They were run on the present design at xtrtol 3 at every corner, and each met its row (`runs/wake3.log`, `runs/overrange.log`, `runs/clock_stopped.log`).
- The chain decks run at xtrtol 3. The wake-up has a tight-tolerance reference at two of its ten points, and KLU was compared on the conversions only, so it stays off (`doc/settings.md`).
- The shortest bench of each block was run at eight crossings of the supply, temperature and process ranges, and the wake bench at 0 and 0.5 uA at the five corners and two hot, low-supply crossings, in the run recorded at commit 12da0b0 (`make crossings`), and every row held. The worst input resistance there was 58.4 ohm (sf, 85 C, 1.62 V, 0 uA, VHOLD 0.45 V) and the worst front-end loop margin 59.6 deg (ff, -40 C, 1.98 V, VHOLD 0.30 V), both with ocb2 and mirror4 extracted.
- The mismatch runs outside CI (`make mismatch`, `make mismatch-path` and `make mismatch-blocks`) were made before the power-down hold of node B moved onto a copy of IREF, and were not repeated after it.
- `.ci/run` took 43.9 minutes against the 30 minutes aimed at (README, "Use").
