# Mismatch at mid-scale

A conversion at 5 uA integrates 1.25 uA at SUM for 128 cycles and counts 1.25 uA of rundown back, so the code is 128 counts. Mismatch moves it through four quantities, and each block bench prints its own quantity and its effect on the code at 5 uA:

- A current error at SUM moves the code by one code per 9.766 nA (0.78 % of 1.25 uA).
- A rundown current error moves it by 128 (1.25 uA / Ird - 1) codes.
- The level that reset leaves on OUT above VCM shortens the rundown, by one code per 3.125 mV.
- A comparator threshold above VCM lengthens the rundown, by one code per 3.125 mV.

A code error is positive when the code reads high. The level and the threshold enter as their difference, so an offset that is common to both (VCM itself) does not move the code.

## Benches

The benches are plain ngspice decks in `bench/`, registered in `signoff/coqslope.toml`. They are also the block benches from which the converter model takes its parameters at each corner.

| Figure | Unit | Sign | Meaning |
|---|---|---|---|
| `path_dc.gain` | A/A | | SUM current per input current, 0 to 10 uA, SUM held at VCM |
| `path_dc.offset_na` | nA | + into SUM | SUM current at zero input |
| `path_dc.isum_5u_ua` | uA | | SUM current at 5 uA |
| `path_dc.isum_5u_codes` | codes | + reads high | (isum_5u - 1.25 uA) / 9.766 nA |
| `rundown_ratio.ird_ua` | uA | | rundown current out of SUM held at VCM, DUMP from the bias block |
| `rundown_ratio.ird_codes` | codes | + reads high | 128 (1.25 uA / ird - 1) |
| `opamp_offset.vos_reset_mv` | mV | + OUT above VCM | OUT while Cf is shorted |
| `opamp_offset.vos_mv` | mV | + OUT above VCM | OUT 1 to 1.5 us after the reset switch opens, nothing into SUM |
| `opamp_offset.vos_codes` | codes | + reads high | -vos_mv / 3.125 mV |
| `comp_threshold.vth_mv` | mV | + above VCM | trip level of the comparator on a slow ramp of OUT |
| `comp_threshold.vth_codes` | codes | + reads high | vth_mv / 3.125 mV |
| `comp_threshold.kick_out_mv`, `kick_sum_mv`, `kick_vcm_mv` | mV | signed peak | largest excursion within 50 ns of the evaluation edge |
| `comp_threshold.residue_out_mv`, `residue_vcm_mv` | mV | + up | OUT against its ramp, and VCM against its quiet level, 1 ns before the trip edge |

The threshold bench runs the integrator with its comparator clocked at 10 MHz through the chain's kit cells. A 0.6 uA push into SUM takes OUT about 15 mV below its reset level, and after a pause 60 nA out of SUM raises it by 0.15 mV a cycle through VCM. The trip level is read on the ramp that OUT would follow without the comparator, taken from the quiet levels before and after the push, against VCM before the comparator runs. The kick and its residue are therefore part of the threshold. The deck runs with a 0.2 ns step, because a 2 ns step moved the trip by 0.6 mV.

## Budget

Each line is the sigma over 30 mismatch samples at tt on seed 7, on the schematic, from `signoff sim CONFIG BENCH --corner tt --samples 30 --seed 7 -j 3`, where CONFIG includes `signoff/coqslope.toml` and adds a row of `statistic = "sigma"` on the figure, as the rows `path_sigma`, `rundown_sigma`, `opamp_sigma` and `comp_sigma` of `runs/mismatch.toml` do. Their limits are the project's budget, not the specification's. "Before" is the design of commit 31429f2 and "after" that of commit 166257c, both with the front end of the plan (2 uA bias).

| Contributor | Figure | Before | After |
|---|---|---|---|
| Current path (ocb2, mirror4, bias) | `path_dc.isum_5u_codes` | 1.62 | 0.91 |
| Rundown 1:8 | `rundown_ratio.ird_codes` | 0.97 | 0.35 |
| Op-amp level after reset | `opamp_offset.vos_codes` | 0.52 (1.62 mV) | 0.25 (0.79 mV) |
| Comparator threshold | `comp_threshold.vth_codes` | 0.39 (1.23 mV) | 0.31 (0.96 mV) |
| Root sum of squares | | 2.00 | 1.05 |
| Conversion at 5 uA, 30 samples, seed 7 | `conv.code` | 2.60 (122 to 132) | see Mismatch run |

The conversion run before the resize read 2.60 codes against 2.00 from the blocks. The sigma of 30 samples is itself uncertain by about 13 %, and the draws of the chain differ from those of the block benches, so the two agree only to that degree.

### Current path by device group

The path was split in scratch runs: 160 copies of the path_dc fixture at 5 uA (four decks of 40 copies, seeds 31 to 34, tt, schematic), with the mismatch of every device outside the group switched off through the model's `mult` term, which scales only the mismatch.

| Group | Devices | Before | After |
|---|---|---|---|
| M2/M3 ratio | ocb2: xm2, xm3, xmc3 | 0.72 | 0.75 |
| Front-end bias source | ocb2: xmisrc, xmiscas | 0.36 | 0.37 |
| PB leg | bias: xmpbsink, xmpbsinkcas, xmpbcas, xmpbdiode | 0.58 | 0.28 |
| 4:1 units | mirror4: xmin0 to xmin3, xmout | 1.51 | 0.55 |
| 4:1 cascodes | mirror4: xmic0 to xmic3, xmoc | 0.014 | 0.011 |
| Cancel sink | mirror4: xmcana*, xmcanb*, xmcanc | 0.11 | 0.11 |
| Reference diode | bias: xmref* | 0.001 | 0.001 |
| Every other device | | 0.018 | 0.016 |
| Whole path | | 1.87 | 1.11 |

The 4:1 units dominated. They are pfet_01v8_lvt, whose threshold matching (10.9 mV um) is the kit's poorest, and at 300 um^2 in moderate inversion each unit was 0.75 % sigma. The cancel sink does not dominate and was left alone. The reference diode cancels in the path, because the front-end source and the cancel sink both follow NB.

The rundown split the same way (120 copies) gave 0.89 codes before (0.83 from the rundown unit, 0.26 from the reference diode) and 0.40 after (0.38 and 0.16). The op-amp split gave 1.19 mV before (0.77 mV from the pair, 0.90 mV from the load) and 0.91 mV after.

## Resizing

- mirror4: the 4:1 units went from 50/6 to 64/20, the longest lvt length that the models hold, at a W/L that keeps the path INL within 0.089 % FS at ff_hot_lv with VHOLD at 0.30 V. The cascode bias diode went from 1/3 to 1/4, which gives the units 0.25 to 0.45 V. Standard-Vt units match twice as well but take the M3 cascode out of saturation at ss_cold.
- bias: each eighth of the reference diode, and the rundown sink, is two strings of two stacked 4.13/16 devices, for four times the matched area with the stacking error common to both. The PB leg is four units (5 uA) in place of one.
- integ: the input pair went from 10/4 to 12/4.8 and the loads from 8/4 to 10/5. Larger devices cost phase margin at ff_hot (52 degrees with a 20/8 pair and 16/8 loads).
- strongarm: a resistor-loaded input pair (16/4, 44 kohm) now stands between OUT and VCM and the latch (see below).

The chain draws 208 to 220 uA at tt, 11 uA more than before, mostly the input stage and the PB leg.

## Comparator threshold and kick at the corners

Threshold bench, one run per corner, schematic. "Latch on OUT" is the comparator as it was, with the resized bias and op-amp. "Input stage" is the comparator with its preamplifier (commit 166257c).

| Corner | Latch on OUT: vth | kick OUT, SUM, VCM | Input stage: vth | kick OUT, SUM, VCM |
|---|---|---|---|---|
| tt | -0.78 mV | 57.1, 56.6, 6.7 mV | +0.02 mV | 1.72, 1.68, 0.25 mV |
| ss_cold | +0.04 mV | 37.5, 37.2, 4.2 mV | +0.08 mV | 1.21, 1.17, 0.18 mV |
| ff_hot | -2.35 mV | 73.6, 73.0, 10.3 mV | +0.24 mV | 1.83, 1.78, 0.31 mV |
| ss_cold_hv | +0.30 mV | 58.9, 58.4, 8.1 mV | +0.18 mV | 1.85, 1.82, 0.32 mV |
| ff_hot_lv | -1.13 mV | 54.6, 54.2, 5.4 mV | -0.17 mV | 1.59, 1.56, 0.22 mV |

With the latch on OUT the kick was positive at the evaluation edge, and VCM, which recovers through its divider in about 0.6 us, sat 0.8 to 2.0 mV low at the next edge. At ff_hot the threshold moved by 2.35 mV, beyond half a count (1.6 mV). With the input stage the shift is at most 0.24 mV at the five corners. Over 30 samples at tt the threshold spreads with a sigma of 0.96 mV (worst sample +2.77 mV), against 1.23 mV (worst -2.12 mV) before.

## What the front end may take

The lines that do not belong to ocb2 add up to 0.82 codes after the resize (PB leg 0.28, 4:1 units 0.55, cancel sink 0.11, rundown 0.35, op-amp 0.25, comparator 0.31). For a sigma of 1.2 codes at 5 uA, M2/M3 and the front-end bias source together may take sqrt(1.2^2 - 0.82^2) = 0.88 codes. With the source at its present 0.37 codes, M2/M3 may take 0.80 codes. Today they take 0.75 and 0.37, 0.83 together, which leaves an estimated 1.17 codes in all, with no margin for the sampling error of a 30-sample run.

## Mismatch run

`make mismatch` runs one conversion at 5 uA at tt with 30 samples on seed 7, judged by the row `conv_sigma` of `runs/mismatch.toml` (sigma of `conv.code` at most 1.2 codes). It writes `runs/mismatch.log` and keeps the run's `spec/values.csv` as `runs/mismatch.values.csv`, whose `conv_code_samples` rows list each sample's code.

On the present design, with ocb2 and mirror4 extracted, the run reads a sigma of 1.45 codes, codes 125 to 130 and a worst error of 3 codes, so `conv_sigma` is missed and stands in `signoff/pending`. On the front end of commit 166257c the same run read 1.03 codes.

With the present front end the path reads 0.98 codes on the schematic over 30 samples (`signoff sim runs/mismatch.toml path_dc --corner tt --samples 30 --seed 7 --schematic`), close to the 0.91 of the table above. The extracted path has not been run over 30 samples. In the third attempt of the design failures (M2/M3 at 1.5 times the area), the same command without `--schematic` read 1.42 codes over 9 samples, against 0.865 on the schematic over 8. A path line near 1.4 codes would account for the conversion's 1.45. The attempts made so far and the next steps are in the design failures ("Mismatch: sigma above 1.2 codes at 5 uA").
