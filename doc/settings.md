# Transient settings of the chain decks

The chain decks simulate the analog core with the controller co-simulated through XSPICE bridges: the conversion (`bench/conv.spice`, also run by the model bench), the wake-up (`bench/wake.spice`) and the long runs (`bench/long/*.spice`). When a circuit holds XSPICE devices, ngspice sets trtol to 1 for the whole circuit unless `xtrtol` is given, and it solves with SPARSE unless `option klu` is given. Both are parameters in `bench/tran_settings.spice`, which every chain deck includes and applies in its `.control` before `run`.

| Parameter | Default | Effect |
|---|---|---|
| `xtrtol` | 3 | trtol for the whole circuit while XSPICE devices are present |
| `klu` | 0 | 1 selects the KLU solver |

A run can choose other values with `--at xtrtol=7 --at klu=1`. KLU breaks `.noise`, so it may only be used in transient decks.

## Choice

We run the chain decks at xtrtol 3 with KLU off.

- xtrtol 3 matched the reference in all 17 runs that have one, with counts within 0.003, and takes 0.30 of the reference's time points, against 0.47 at xtrtol 1. A frame therefore costs about two thirds of what it did before.
- xtrtol 7 takes 0.22 of the reference's time points, but it missed in 5 of 17 runs. At ff_hot_lv the conversion read 61 against 65 at 2.5 uA and 124 against 129 at 5 uA. The wake-up at ff_hot and 2.5 uA read 29 against 65 in both frames, and its first frame at ff_hot_lv and 9 uA read 233 against 232. In the failing runs the rundown ramp wandered (1.85 to 3.72 mV a cycle at ff_hot_lv and 5 uA, against a steady 2.78 mV in the reference), and the comparator tripped with OUT still below VCM, by 8 mV at ff_hot_lv and 5 uA and by 124 mV in the wake-up at ff_hot. The conversion at ff_hot and 2.5 uA read correctly at xtrtol 7 while the wake-up at the same point did not, so the error depends on the run's history and can appear anywhere. The over-range frame of the long runs read 21 in place of 255 at ff_hot at xtrtol 7 for the same reason.
- xtrtol 1, the setting before, matched the reference in all 17 runs, with counts within 0.002.
- KLU at xtrtol 3 gave the same codes and counts as SPARSE to the fourth decimal in all 15 conversions, with the same time points. At xtrtol 1 it took 15 to 20 % less CPU time than SPARSE at tt. It stays off because the wake-up was not run with it.

The wake-up has a reference at two of its ten points, and xtrtol 3 matched it at both. At the other eight, the settled frame of each xtrtol 3 wake-up agrees with the reference conversion at the same corner and current within 0.003 count, and the first frame reads within 2 codes of it, as the wake rows require. The conversion error at ff_hot_lv is numerical. With xtrtol 1 and 3 and in the reference the code there is within 1 of ideal at all three currents, where xtrtol 7 gave errors of 3 and 4 codes.

A reading of the tables: the time points of a frame grow with the number of decisions in its rundown, because each decision of the StrongARM needs small steps, so the 9 uA frames cost most.

## Method

The reference is `runs/settings_ref.toml`, which sets reltol to 1e-4 (ngspice's default is 1e-3) and is run with `--at xtrtol=1`. It takes about twice the time points of xtrtol 1, so the configuration also triples every time-out. The settings under test run from `runs/settings.toml`, which adds nothing to `signoff/coqslope.toml` but its name. Neither needs rows, because `signoff sim` prints every figure of a bench.

A setting is kept only if every run gives the same codes as the reference and an unrounded count within 0.1 count of the reference's. The unrounded count is the rundown's length in clock periods from its start to where OUT - VCM crosses 0, read on the settled ramp before each decision (`rundown_count` of conv, and the count of each rundown of wake). A run whose rundown never brings OUT up to VCM has no count, and it is a miss when the reference has one.

Every run has `--samples 0`, with ocb2 and mirror4 simulated from their extracted layouts and the other cells from their schematics. Time points are the rows of the transient (ngspice's "No. of Data Rows"). CPU time is the user and system time of the ngspice process, read from /proc every 2 s while it ran, so it may be up to 2 s short. It was not read for the three conversions at tt with xtrtol 7 and SPARSE, which ended before the sampling began. Wall time runs from the deck's writing to the last line of its log. The machine was shared with other jobs, so CPU times of similar runs differ by up to a third, and the time points are the steadier measure of cost.

At tt and 5 uA the reference count is 127.498, and the decision that ends the rundown falls at 127.5 cycles. OUT is then within about 6 uV of VCM, so the code (127 or 128) turns on a difference far below any resolution of the design. The rule still counts the 127 that xtrtol 7 gave there as a miss.

## Results

Codes and counts are listed frame by frame. "max diff" is the largest count difference from the reference over the frames. The tables are the output of the command below, and `runs/settings.log` holds it with the output of every run.

### Conversion (conv)

| corner | iin | setting | CPU (s) | wall (s) | time points | codes | counts | max diff | as reference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5u | reltol 1e-4, xtrtol 1 | 294 | 299 | 57600 | 64 | 63.558 | - | - |
| tt | 2.5u | xtrtol 1 | 170 | 173 | 28720 | 64 | 63.559 | 0.001 | yes |
| tt | 2.5u | xtrtol 3 | - | 120 | 20173 | 64 | 63.557 | 0.000 | yes |
| tt | 2.5u | xtrtol 3, KLU | - | 89 | 20179 | 64 | 63.557 | 0.000 | yes |
| tt | 2.5u | xtrtol 7 | - | 94 | 16507 | 64 | 63.558 | 0.001 | yes |
| tt | 2.5u | xtrtol 7, KLU | 77 | 78 | 16515 | 64 | 63.559 | 0.001 | yes |
| tt | 5u | reltol 1e-4, xtrtol 1 | 450 | 452 | 77629 | 128 | 127.498 | - | - |
| tt | 5u | xtrtol 1 | 214 | 218 | 36668 | 128 | 127.499 | 0.001 | yes |
| tt | 5u | xtrtol 1, KLU | 184 | 185 | 36643 | 128 | 127.499 | 0.001 | yes |
| tt | 5u | xtrtol 3 | - | 144 | 24431 | 128 | 127.498 | 0.000 | yes |
| tt | 5u | xtrtol 3, KLU | - | 109 | 24432 | 128 | 127.498 | 0.000 | yes |
| tt | 5u | xtrtol 7 | - | 114 | 18458 | 127 | 127.499 | 0.001 | no |
| tt | 5u | xtrtol 7, KLU | 91 | 92 | 18456 | 128 | 127.499 | 0.001 | yes |
| tt | 9u | reltol 1e-4, xtrtol 1 | 647 | 650 | 109369 | 230 | 229.720 | - | - |
| tt | 9u | xtrtol 1 | 313 | 360 | 49223 | 230 | 229.721 | 0.001 | yes |
| tt | 9u | xtrtol 1, KLU | 247 | 249 | 49258 | 230 | 229.721 | 0.001 | yes |
| tt | 9u | xtrtol 3 | - | 196 | 31262 | 230 | 229.720 | 0.000 | yes |
| tt | 9u | xtrtol 3, KLU | - | 158 | 31263 | 230 | 229.720 | 0.000 | yes |
| tt | 9u | xtrtol 7 | - | 151 | 21777 | 230 | 229.721 | 0.001 | yes |
| tt | 9u | xtrtol 7, KLU | 124 | 159 | 21797 | 230 | 229.721 | 0.001 | yes |
| ss_cold | 2.5u | reltol 1e-4, xtrtol 1 | 246 | 249 | 47743 | 63 | 62.526 | - | - |
| ss_cold | 2.5u | xtrtol 1 | 131 | 132 | 23946 | 63 | 62.525 | 0.001 | yes |
| ss_cold | 2.5u | xtrtol 3 | - | 93 | 17677 | 63 | 62.524 | 0.001 | yes |
| ss_cold | 2.5u | xtrtol 3, KLU | - | 69 | 17679 | 63 | 62.524 | 0.001 | yes |
| ss_cold | 2.5u | xtrtol 7 | - | 77 | 15816 | 63 | 62.526 | 0.001 | yes |
| ss_cold | 5u | reltol 1e-4, xtrtol 1 | 333 | 335 | 58655 | 127 | 126.448 | - | - |
| ss_cold | 5u | xtrtol 1 | 160 | 162 | 28127 | 127 | 126.446 | 0.002 | yes |
| ss_cold | 5u | xtrtol 3 | - | 113 | 19759 | 127 | 126.446 | 0.002 | yes |
| ss_cold | 5u | xtrtol 3, KLU | - | 84 | 19754 | 127 | 126.446 | 0.002 | yes |
| ss_cold | 5u | xtrtol 7 | - | 89 | 17080 | 127 | 126.449 | 0.001 | yes |
| ss_cold | 9u | reltol 1e-4, xtrtol 1 | 436 | 437 | 75989 | 229 | 228.623 | - | - |
| ss_cold | 9u | xtrtol 1 | 205 | 262 | 34940 | 229 | 228.622 | 0.001 | yes |
| ss_cold | 9u | xtrtol 3 | - | 131 | 23082 | 229 | 228.621 | 0.002 | yes |
| ss_cold | 9u | xtrtol 3, KLU | - | 132 | 23084 | 229 | 228.621 | 0.002 | yes |
| ss_cold | 9u | xtrtol 7 | 116 | 119 | 19197 | 229 | 228.624 | 0.001 | yes |
| ff_hot | 2.5u | reltol 1e-4, xtrtol 1 | 376 | 411 | 70474 | 65 | 65.233 | - | - |
| ff_hot | 2.5u | xtrtol 1 | 202 | 215 | 34563 | 65 | 65.234 | 0.001 | yes |
| ff_hot | 2.5u | xtrtol 3 | - | 151 | 22869 | 65 | 65.236 | 0.003 | yes |
| ff_hot | 2.5u | xtrtol 3, KLU | - | 124 | 22918 | 65 | 65.236 | 0.003 | yes |
| ff_hot | 2.5u | xtrtol 7 | 98 | 101 | 17068 | 65 | 65.235 | 0.002 | yes |
| ff_hot | 5u | reltol 1e-4, xtrtol 1 | 544 | 643 | 100864 | 129 | 129.140 | - | - |
| ff_hot | 5u | xtrtol 1 | 287 | 292 | 47151 | 129 | 129.140 | 0.001 | yes |
| ff_hot | 5u | xtrtol 3 | - | 211 | 29408 | 129 | 129.142 | 0.003 | yes |
| ff_hot | 5u | xtrtol 3, KLU | - | 157 | 29421 | 129 | 129.142 | 0.003 | yes |
| ff_hot | 5u | xtrtol 7 | 123 | 128 | 19745 | 129 | 129.142 | 0.002 | yes |
| ff_hot | 9u | reltol 1e-4, xtrtol 1 | 910 | 958 | 149040 | 231 | 231.364 | - | - |
| ff_hot | 9u | xtrtol 1 | 472 | 612 | 67136 | 231 | 231.365 | 0.001 | yes |
| ff_hot | 9u | xtrtol 3 | - | 284 | 39706 | 231 | 231.367 | 0.002 | yes |
| ff_hot | 9u | xtrtol 3, KLU | - | 217 | 39709 | 231 | 231.367 | 0.003 | yes |
| ff_hot | 9u | xtrtol 7 | 171 | 202 | 23740 | 231 | 231.366 | 0.002 | yes |
| ss_cold_hv | 2.5u | reltol 1e-4, xtrtol 1 | 303 | 330 | 57715 | 63 | 62.725 | - | - |
| ss_cold_hv | 2.5u | xtrtol 1 | 180 | 201 | 28090 | 63 | 62.726 | 0.000 | yes |
| ss_cold_hv | 2.5u | xtrtol 3 | - | 109 | 19846 | 63 | 62.727 | 0.002 | yes |
| ss_cold_hv | 2.5u | xtrtol 3, KLU | - | 89 | 19850 | 63 | 62.727 | 0.002 | yes |
| ss_cold_hv | 2.5u | xtrtol 7 | 93 | 97 | 16563 | 63 | 62.725 | 0.000 | yes |
| ss_cold_hv | 5u | reltol 1e-4, xtrtol 1 | 424 | 556 | 76075 | 127 | 126.645 | - | - |
| ss_cold_hv | 5u | xtrtol 1 | 229 | 234 | 35530 | 127 | 126.646 | 0.000 | yes |
| ss_cold_hv | 5u | xtrtol 3 | - | 144 | 23897 | 127 | 126.647 | 0.002 | yes |
| ss_cold_hv | 5u | xtrtol 3, KLU | - | 112 | 23897 | 127 | 126.647 | 0.002 | yes |
| ss_cold_hv | 5u | xtrtol 7 | 116 | 147 | 18417 | 127 | 126.645 | 0.000 | yes |
| ss_cold_hv | 9u | reltol 1e-4, xtrtol 1 | 643 | 691 | 105228 | 229 | 228.841 | - | - |
| ss_cold_hv | 9u | xtrtol 1 | 348 | 458 | 47344 | 229 | 228.842 | 0.001 | yes |
| ss_cold_hv | 9u | xtrtol 3 | - | 201 | 30418 | 229 | 228.843 | 0.002 | yes |
| ss_cold_hv | 9u | xtrtol 3, KLU | - | 156 | 30411 | 229 | 228.843 | 0.002 | yes |
| ss_cold_hv | 9u | xtrtol 7 | 163 | 225 | 21364 | 229 | 228.842 | 0.000 | yes |
| ff_hot_lv | 2.5u | reltol 1e-4, xtrtol 1 | 286 | 291 | 59607 | 65 | 65.137 | - | - |
| ff_hot_lv | 2.5u | xtrtol 1 | 163 | 165 | 29184 | 65 | 65.139 | 0.002 | yes |
| ff_hot_lv | 2.5u | xtrtol 3 | - | 109 | 20420 | 65 | 65.138 | 0.001 | yes |
| ff_hot_lv | 2.5u | xtrtol 3, KLU | - | 97 | 20430 | 65 | 65.138 | 0.001 | yes |
| ff_hot_lv | 2.5u | xtrtol 7 | 99 | 130 | 16338 | 61 | - | - | no |
| ff_hot_lv | 5u | reltol 1e-4, xtrtol 1 | 402 | 433 | 80673 | 129 | 129.024 | - | - |
| ff_hot_lv | 5u | xtrtol 1 | 232 | 237 | 37747 | 129 | 129.025 | 0.002 | yes |
| ff_hot_lv | 5u | xtrtol 3 | - | 152 | 24983 | 129 | 129.024 | 0.001 | yes |
| ff_hot_lv | 5u | xtrtol 3, KLU | - | 129 | 24965 | 129 | 129.024 | 0.001 | yes |
| ff_hot_lv | 5u | xtrtol 7 | 120 | 151 | 18370 | 124 | - | - | no |
| ff_hot_lv | 9u | reltol 1e-4, xtrtol 1 | 721 | 802 | 114429 | 231 | 231.150 | - | - |
| ff_hot_lv | 9u | xtrtol 1 | 361 | 495 | 51582 | 231 | 231.152 | 0.002 | yes |
| ff_hot_lv | 9u | xtrtol 3 | - | 210 | 32154 | 231 | 231.151 | 0.000 | yes |
| ff_hot_lv | 9u | xtrtol 3, KLU | - | 173 | 32151 | 231 | 231.151 | 0.000 | yes |
| ff_hot_lv | 9u | xtrtol 7 | 129 | 131 | 21749 | 231 | 231.152 | 0.002 | yes |

### Wake-up (wake)

| corner | iin | setting | CPU (s) | wall (s) | time points | codes | counts | max diff | as reference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5u | xtrtol 3 | - | 213 | 38682 | 64 64 | 63.569 63.557 | - | no reference |
| tt | 2.5u | xtrtol 7 | 165 | 193 | 31526 | 64 64 | 63.574 63.559 | - | no reference |
| tt | 9u | xtrtol 3 | - | 405 | 60904 | 230 230 | 229.726 229.720 | - | no reference |
| tt | 9u | xtrtol 7 | 275 | 299 | 42082 | 230 230 | 229.735 229.721 | - | no reference |
| ss_cold | 2.5u | xtrtol 3 | - | 167 | 33686 | 63 63 | 62.414 62.524 | - | no reference |
| ss_cold | 2.5u | xtrtol 7 | 152 | 186 | 30218 | 63 63 | 62.414 62.526 | - | no reference |
| ss_cold | 9u | xtrtol 3 | - | 242 | 44469 | 229 229 | 228.592 228.621 | - | no reference |
| ss_cold | 9u | xtrtol 7 | 203 | 205 | 36972 | 229 229 | 228.591 228.624 | - | no reference |
| ff_hot | 2.5u | reltol 1e-4, xtrtol 1 | 874 | 958 | 136615 | 65 65 | 65.236 65.233 | - | - |
| ff_hot | 2.5u | xtrtol 1 | 497 | 576 | 66750 | 65 65 | 65.237 65.234 | 0.001 | yes |
| ff_hot | 2.5u | xtrtol 3 | - | 274 | 44116 | 65 65 | 65.237 65.236 | 0.002 | yes |
| ff_hot | 2.5u | xtrtol 7 | 164 | 207 | 30341 | 29 29 | - - | - | no |
| ff_hot | 9u | xtrtol 3 | - | 539 | 77861 | 231 231 | 231.366 231.367 | - | no reference |
| ff_hot | 9u | xtrtol 7 | 324 | 366 | 45681 | 231 231 | 231.363 231.367 | - | no reference |
| ss_cold_hv | 2.5u | xtrtol 3 | - | 260 | 38091 | 63 63 | 62.724 62.727 | - | no reference |
| ss_cold_hv | 2.5u | xtrtol 7 | 195 | 278 | 31698 | 63 63 | 62.730 62.725 | - | no reference |
| ss_cold_hv | 9u | xtrtol 3 | - | 375 | 59249 | 229 229 | 228.838 228.843 | - | no reference |
| ss_cold_hv | 9u | xtrtol 7 | 296 | 368 | 41356 | 229 229 | 228.850 228.842 | - | no reference |
| ff_hot_lv | 2.5u | xtrtol 3 | - | 200 | 39232 | 66 65 | 65.784 65.138 | - | no reference |
| ff_hot_lv | 2.5u | xtrtol 7 | 176 | 224 | 31472 | 66 65 | 65.782 65.139 | - | no reference |
| ff_hot_lv | 9u | reltol 1e-4, xtrtol 1 | 1274 | 1665 | 225162 | 232 231 | 231.407 231.150 | - | - |
| ff_hot_lv | 9u | xtrtol 1 | 581 | 582 | 100930 | 232 231 | 231.408 231.152 | 0.002 | yes |
| ff_hot_lv | 9u | xtrtol 3 | - | 375 | 62651 | 232 231 | 231.407 231.151 | 0.001 | yes |
| ff_hot_lv | 9u | xtrtol 7 | 280 | 332 | 41909 | 233 231 | 231.403 231.153 | 0.005 | no |

### Summary

| setting | runs | as reference | missed | largest diff | time points | CPU |
|---|---|---|---|---|---|---|
| xtrtol 1 | 17 | 17 | none | 0.002 | 0.47 | 0.52 |
| xtrtol 1, KLU | 2 | 2 | none | 0.001 | 0.46 | 0.39 |
| xtrtol 3 | 17 | 17 | none | 0.003 | 0.30 | - |
| xtrtol 3, KLU | 15 | 15 | none | 0.003 | 0.31 | - |
| xtrtol 7 | 17 | 12 | conv ff_hot_lv 2.5u, conv ff_hot_lv 5u, conv tt 5u, wake ff_hot 2.5u, wake ff_hot_lv 9u | 0.005 | 0.22 | 0.23 |
| xtrtol 7, KLU | 3 | 3 | none | 0.001 | 0.23 | 0.21 |

Time points and CPU are sums over the runs compared, against the reference's.

## Runs

The runs were made one corner and current at a time, three at once, from the project's root:

    signoff sim runs/settings_ref.toml BENCH --corner CORNER --at iin=IIN --at xtrtol=1 --at klu=0 --samples 0 -j 1 --out build/signoff/settings/reference/BENCH_CORNER_IIN
    signoff sim runs/settings.toml BENCH --corner CORNER --at iin=IIN --at xtrtol=X --at klu=K --samples 0 -j 1 --out build/signoff/settings/SETTING/BENCH_CORNER_IIN

except for the conversions at xtrtol 7 with SPARSE, which were one run:

    signoff sim runs/settings.toml conv --corner tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv --at iin=2.5u,5u,9u --at xtrtol=7 --at klu=0 --samples 0 -j 3 --out build/signoff/settings/xtrtol7/conv

The runs at xtrtol 3 were made later, all corners in one command for each bench and setting, into their own folders, and copied under `build/signoff/settings/` for the table:

    signoff sim signoff/coqslope.toml conv --corner ff_hot_lv,ff_hot,tt,ss_cold_hv,ss_cold --at iin=2.5u,5u,9u --at xtrtol=3 --samples 0 -j 2 --out build/signoff/x3/conv
    signoff sim signoff/coqslope.toml wake --corner ff_hot_lv,ff_hot,tt,ss_cold_hv,ss_cold --at iin=2.5u,9u --at xtrtol=3 --samples 0 -j 2 --out build/signoff/x3/wake
    signoff sim signoff/coqslope.toml conv --corner ff_hot_lv,ff_hot,tt,ss_cold_hv,ss_cold --at iin=2.5u,5u,9u --at xtrtol=3 --at klu=1 --samples 0 -j 3 --out build/signoff/x3klu/conv

Their CPU time was not read, and their wall time was taken on a machine shared with other runs. The tables come from `python3 -m coqslope.settings_table build/signoff/settings`, with the CPU times of the earlier runs passed in by `--cpu`. `runs/settings.log` holds the output of every run and the tables. `make settings` runs the whole comparison grouped by setting, without the CPU times.

## Not run

- The wake-up reference ran only at ff_hot with 2.5 uA and at ff_hot_lv with 9 uA, and xtrtol 1 was run on the wake-up only at those two points. The wake-up at xtrtol 3 and 7 ran at all ten points, and the eight without a reference are listed as "no reference".
- KLU ran at xtrtol 3 on the fifteen conversions only, and at tt at xtrtol 1 and 7.
- The long runs and the model bench's conversions were not compared with a reference. They use the same deck settings as the conversion, and the long runs were made again at xtrtol 3 after the failures at xtrtol 7.
- No other lever (the `.tran` maximum step, `.options method`) was tried.
- `make settings` was checked with `make -n` only. It would take about 20 CPU-hours.
