# Mismatch at mid-scale

A conversion at 5 uA integrates 1.25 uA at SUM for 128 cycles and counts 1.25 uA of rundown back, so the code is 128 counts. Mismatch moves it through four quantities, and each block bench prints its own quantity and its effect on the code at 5 uA:

- A current error at SUM moves the code by one code per 9.766 nA (0.78 % of 1.25 uA).
- A rundown current error moves it by 128 (1.25 uA / Ird - 1) codes.
- The level that reset leaves on OUT above VCM shortens the rundown, by one code per 3.125 mV.
- A comparator threshold above VCM lengthens the rundown, by one code per 3.125 mV.

A code error is positive when the code reads high. The level and the threshold enter as their difference, so an offset that is common to both (VCM itself) does not move the code.

The code counts whole clock periods of rundown, so it is the rundown's analog length rounded. Over the mismatch samples that length spreads over several counts, so the rounding error is spread evenly over a count and adds 1/12 of a count squared (0.29 code rms) to the code's variance. The conversion bench prints the analog length beside the code as `conv.rundown_count`, the point where OUT crosses VCM, interpolated between decisions. It leaves out the comparator's threshold, which acts only on the decisions.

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

## Budget at 3 uA

The present front end biases M1 at I = 3 uA, so at 5 uA in M2/M3 and the 4:1 units carry 8 uA, the front-end bias source 3 uA and the cancel sink 0.75 uA. Each line below is a sigma at tt on seed 7 with its 95 % interval, taken from the chi-square distribution of the sample variance. A block line comes from `signoff sim runs/mismatch.toml BENCH --corner tt --samples N --seed 7`, whose rows `path_sigma`, `rundown_sigma`, `opamp_sigma` and `comp_sigma` judge the figure. Their limits are the project's budget, not the specification's. ocb2 and mirror4 are extracted unless the run says schematic, and the other blocks are schematics in every run.

| Line | Figure | Run | Samples | Sigma (codes) | 95 % interval |
|---|---|---|---|---|---|
| Current path (ocb2, mirror4, bias) | `path_dc.isum_5u_codes` | extracted, `runs/mismatch_path_extracted.log` | 100 | 1.37 | 1.21 to 1.60 |
| Current path | `path_dc.isum_5u_codes` | schematic, `runs/mismatch_path_schematic.log` | 100 | 1.05 | 0.92 to 1.22 |
| Rundown 1:8 | `rundown_ratio.ird_codes` | `runs/mismatch_blocks.log` | 100 | 0.45 | 0.40 to 0.53 |
| Op-amp level after reset | `opamp_offset.vos_codes` | `runs/mismatch_blocks.log` | 100 | 0.28 | 0.25 to 0.32 |
| Comparator threshold | `comp_threshold.vth_codes` | commit 166257c | 30 | 0.31 | 0.25 to 0.42 |
| Analog part, root sum of squares | | path extracted | | 1.51 | |
| Analog part, root sum of squares | | path on the schematic | | 1.21 | |
| Quantization | | | | 0.29 | |
| Code, root sum of squares | | path extracted | | 1.53 | |
| Code, root sum of squares | | path on the schematic | | 1.25 | |
| Conversion, unrounded count | `conv.rundown_count` | `runs/mismatch.log` | 100 | 1.32 | 1.16 to 1.53 |
| Conversion, code | `conv.code` | `runs/mismatch.log` | 100 | 1.41 | 1.24 to 1.64 |
| Conversion, analog part | code less quantization | `runs/mismatch.log` | 100 | 1.38 | 1.21 to 1.60 |

The runs are `make mismatch` for the conversion, `make mismatch-blocks` for the rundown and the op-amp level (`signoff sim runs/mismatch.toml rundown_ratio opamp_offset --corner tt --samples 100 --seed 7 -j 2`), and for the path `make mismatch-path`, whose two halves (`signoff sim runs/mismatch.toml path_dc --corner tt --at vhold=0.35 --samples 100 --seed 7`, extracted and with `--schematic`) were run side by side on 4 and 2 cores.

The first 30 samples of the block run repeat the lines of commit 166257c exactly (0.35 and 0.25 codes), because the blocks and the seed are the same. Over 100 samples the rundown reads 0.45 codes and misses its budget row of 0.4 codes (`rundown_sigma`), and the op-amp level reads 0.28 codes against 0.3. The comparator line stays at 30 samples, because one threshold deck takes about 110 s of one core (the model bench's run at tt), and 100 samples would hold both cores for about 90 minutes.

The unrounded count leaves out the comparator, and sqrt(1.32^2 + 0.31^2) = 1.36 codes agrees with the 1.38 codes of the code less quantization. The conversion lies between the two sums of the blocks, 1.25 codes with the path on the schematic and 1.53 with the path extracted, and within the sampling error of the extracted one. The count less the rundown and the op-amp level puts the path near 1.21 codes. The path is the largest line by far.

The path bench also prints the gain and the offset at zero input. Over the first 30 extracted samples (an earlier run on the same seed) the gain spreads by 0.34 % (sigma 0.00085 on 0.25), which is the ratio error of M2/M3 and the 4:1 units, 0.70 codes at 5 uA where they carry 8 uA. The offset spreads by 9.3 nA, 0.95 codes. Taking the ratio part out of each sample leaves 0.83 codes for the bias source against the cancel sink and the PB leg. The two parts are correlated (0.63 over 30 samples), so some device moves both, and only a split by device group can assign it.

## Extracted against schematic

An earlier version of this note said that the extracted chain reads about 1.5 times the schematic's mismatch. That claim is withdrawn. It rested on one pair of short path_dc runs, made with M2/M3 at 1.5 times their area: 1.42 codes over 9 samples with ocb2 and mirror4 extracted, against 0.865 codes over 8 samples on the schematic. The ratio of the variances is F = 2.7 on 8 and 7 degrees of freedom, which two equal sigmas exceed with a probability of 0.10, and the 95 % intervals (0.96 to 2.72 and 0.57 to 1.76 codes) overlap over most of their width. The conversion's 1.45 codes over 30 samples seemed to agree with it only because the budget it was held against left out quantization and was taken on the 2 uA front end.

Area offers no mechanism for such a gap either. The extracted ocb2 and mirror4 keep the gate area of every matched group of the schematic, split into fingers:

| Group | Gate | Schematic | Extracted |
|---|---|---|---|
| 4:1 units and output unit (mirror4) | IIN | 5 devices, 6400 um^2 | 20 fingers, 6400 um^2 |
| Their cascodes (mirror4) | pcas | 5 devices, 400 um^2 | 20 fingers, 400 um^2 |
| Cancel strings (mirror4) | NB | 16 devices, 1096 um^2 | 16 devices, 1096 um^2 |
| M2/M3 (ocb2) | g2 | 2 devices, 602 um^2 | 8 fingers, 602 um^2 |
| MC3 and its replica (ocb2) | vg3 | 2 devices, 54.8 um^2 | 11 fingers, 54.8 um^2 |
| Bias source and replica sources (ocb2) | PB | 3 devices, 281.6 um^2 | 4 fingers, 281.6 um^2 |
| Their cascodes (ocb2) | PC | 3 devices, 35.2 um^2 | 8 fingers, 35.2 um^2 |

The kit draws one threshold shift per device, with a sigma proportional to 1/sqrt(W L), and has no other mismatch term for the four device types used here. Fingers of width W/n therefore average to the sigma of one device of width W. No instance carries `m=`, so no two devices share a draw.

Over 100 samples on seed 7 with ocb2 and mirror4 extracted the path reads 1.37 codes (1.21 to 1.60), against 1.05 codes (0.92 to 1.22) over 100 samples on the schematic (`make mismatch-path`). The ratio of the variances is F = 1.73 on 99 and 99 degrees of freedom, which two equal sigmas exceed either way with a probability of 0.007, so the extracted path does spread more, by about 1.3 times in sigma, not 1.5. The two netlists agree in the gain, whose sigma is 0.00084 extracted and 0.00077 on the schematic (F = 1.18, p = 0.40), and differ in the offset at zero input, 9.4 nA against 6.6 nA (F = 2.02, p = 0.0005). The ratio devices (M2/M3 and the 4:1 units) therefore spread the same on both netlists, and the difference lies in what sets the offset, the bias source against the cancel sink and the PB leg. Since the matched areas are the same, area does not explain it, and its cause is not known yet. The next run is the split by device group on the extracted netlists at 3 uA.

## What the front end may take

For a code sigma of 1.2 codes the analog part may take sqrt(1.2^2 - 1/12) = 1.16 codes. The rundown, the op-amp level and the comparator take 0.62 codes together, which leaves 0.99 codes for the current path. The path reads 1.05 codes on the schematic and 1.37 codes extracted over 100 samples, and the conversion puts it near 1.21 codes, so the budget is not met at 3 uA. The allowance for the path has also shrunk, because the rundown's line grew from 0.35 to 0.45 codes with more samples.

The split by device group was taken on the 2 uA front end and has not been rerun at 3 uA. Scaled by the current that each group carries at 3 uA, with gm/Id held, it gives an estimate for each group:

| Group | At 2 uA | Scale | Estimate at 3 uA |
|---|---|---|---|
| M2/M3 ratio | 0.75 | 8/7 (current) | 0.86 |
| 4:1 units | 0.55 | 8/7 (current) | 0.63 |
| Front-end bias source | 0.37 | 1.5 times the current on 1.5 times the area | 0.45 |
| PB leg | 0.28 | 1.5 times the current it sets | 0.42 |
| Cancel sink | 0.11 | 1.5 times the current on 1.5 times the area | 0.13 |
| Whole path | 1.11 | | 1.24 |

M2/M3 now run at 1.5 times the current density of the 2 uA design (W/L of 4 against 5.3 on the same area), where gm/Id is lower, so their line is overstated. The whole path still reads above the estimate extracted (1.37 codes) and near it in the conversion (1.21), so the table gives a ranking rather than a budget. M2/M3 lead, then the 4:1 units, and the bias source and the PB leg each take about half of M2/M3. M2/M3 cannot grow, because 1.75 times their area already leaves the loop under 50 degrees, and mirror4 must not grow, because its input node slews at I + Iin at wake-up.

## Mismatch run

`make mismatch` runs one conversion at 5 uA at tt with 100 samples on seed 7 and ocb2 and mirror4 extracted. The rows `conv_sigma` (sigma of `conv.code` at most 1.2 codes) and `conv_code_samples` (122 to 134 codes in every sample) of `runs/mismatch.toml` judge it. The run writes `runs/mismatch.log` and keeps its `spec/values.csv` as `runs/mismatch.values.csv`, which lists each sample's code.

Over 100 samples the present design reads a sigma of 1.41 codes (95 % interval 1.24 to 1.64), codes 125 to 131 and a worst error of 3 codes, so `conv_sigma` is missed and stands in `signoff/pending`, and `conv_code_samples` is met. Less quantization the sigma is 1.38 codes, and the unrounded count reads 1.32 codes. The first 30 samples read 1.46 codes, against 1.45 in the earlier 30-sample run at xtrtol 1. Of those samples 28 kept their code and 2 read one code higher.

This run was made at xtrtol 7, which the transient settings note later rejected, because at the ff corners it let the comparator trip with OUT below VCM. At tt none of its 101 frames shows that fault: every one has an unrounded count, and every code lies within a count of it. The first 10 samples were run again at xtrtol 3 (`signoff sim runs/mismatch.toml conv --corner tt --at iin=5u --samples 10 --seed 7 -j 2`) and read the same ten codes, with counts within 0.003 of the run at xtrtol 7, so we keep the run as the record. The conversion without mismatch reads 127 at xtrtol 7 with an unrounded count of 127.50, on the edge between two codes, and 128 at xtrtol 3 (127.498), as in the earlier run. On the front end of commit 166257c the same run read 1.03 codes over 30 samples.

The analog part (1.38 codes) is above the 1.16 codes that a sigma of 1.2 leaves it. The measured figures and the change they point to are in the design failures ("Mismatch: sigma above 1.2 codes at 5 uA").

## Budget on the 2 uA front end

The blocks were resized for mismatch on the front end of the plan (2 uA bias). Each line is the sigma over 30 samples at tt on seed 7, on the schematic, from `signoff sim CONFIG BENCH --corner tt --samples 30 --seed 7 -j 3`, where CONFIG includes `signoff/coqslope.toml` and adds a row of `statistic = "sigma"` on the figure, as the rows of `runs/mismatch.toml` do. "Before" is the design of commit 31429f2 and "after" that of commit 166257c.

| Contributor | Figure | Before | After |
|---|---|---|---|
| Current path (ocb2, mirror4, bias) | `path_dc.isum_5u_codes` | 1.62 | 0.91 |
| Rundown 1:8 | `rundown_ratio.ird_codes` | 0.97 | 0.35 |
| Op-amp level after reset | `opamp_offset.vos_codes` | 0.52 (1.62 mV) | 0.25 (0.79 mV) |
| Comparator threshold | `comp_threshold.vth_codes` | 0.39 (1.23 mV) | 0.31 (0.96 mV) |
| Root sum of squares | | 2.00 | 1.05 |
| With quantization (0.29) | | 2.02 | 1.09 |
| Conversion at 5 uA, 30 samples, seed 7 | `conv.code` | 2.60 (122 to 132) | 1.03 |

The conversion run before the resize read 2.60 codes against 2.02 from the blocks, and the run after it 1.03 against 1.09 (its log was not kept). The sigma of 30 samples has a 95 % interval of -20 % to +34 % about its value, and the draws of the chain differ from those of the block benches, so the two agree only to that degree.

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
