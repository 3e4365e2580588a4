# Converter model

The model in `coqslope/model.py` is the charge balance of one frame. Every current is referred to SUM and every voltage to OUT against VCM, because that is where the integrator sums them. The signal integrates for 128 cycles, and the rundown then runs for

    x = (g Iin + b(Iin) + Ioff) 128 / Ird + (Vth - Vreset) Cf / (Ird Tclk) + Qinj / (Ird Tclk) + td / Tclk

clock periods before OUT reaches the comparator's trip level. g and Ioff are the path's gain and offset at SUM, b is the path's bend, and one count is Ird Tclk / Cf at OUT (3.125 mV nominal). Cf and Tclk cancel in the signal term, but not in the level and charge terms, so Cf is measured at each corner.

The logic turns x into a count as follows. The rising edge that starts RUNDOWN also enables the comparator clock, so decision k is evaluated on the falling edge (k - 1/2) periods into the rundown and sampled on the next rising edge. The count is the number of decisions before the first one that finds OUT above the trip level, which gives

    N = ceil(x - 1/2), held between 0 and 256

so x rounds to the nearest count, and an exact half rounds down. A count of 256 gives code 255 with OVR, and an output already above the trip level at the first decision gives 0.

## Parameters

Each parameter comes from a block bench at the model's own corner, with ocb2 and mirror4 as their extracted layouts. The benches of the mismatch note are reused as they are, and the model's own decks are in `bench/model/`, named by their title lines.

| Parameter | Unit | Bench | Sign |
|---|---|---|---|
| g | A/A | `model_path_integ` | SUM current per input current, between its points at 0 and 10 uA |
| Ioff | nA | `model_path_integ` | + into SUM at zero input, reads high |
| b(Iin) | nA | `model_path_integ` | SUM current off the line through its points at 0 and 10 uA, -0.3 to 10.4 uA |
| Ird | uA | `rundown_ratio.ird_ua` | + out of SUM |
| Cf | pF | `model_cf` | 1.25 uA into SUM for 128 cycles, against the slope of OUT |
| Vreset | mV | `opamp_offset.vos_reset_mv` | + OUT above VCM while Cf is shorted, reads low |
| Vth | mV | `comp_threshold.vth_mv` | + trip level above VCM, reads high |
| Qinj | fC | `model_inject` | + into SUM, reads high |
| td | ns | `model_comp_noise` | + decision behind its edge, reads high |
| Tclk | ns | bench clock | 100 ns |

`model_path_integ` sweeps the input with SUM at the integrator's own virtual ground: the op-amp holds it at VCM plus its offset through the closed reset switch, with the rundown's drain, the comparator and the chain's wire loads on SUM and OUT. The offset is read at SUM, so Ioff is not divided by the gain again. The bench stops if the integrator lets SUM stray more than 5 mV from VCM anywhere in the sweep. `model_path_sweep` repeats the sweep with SUM held by a source at VCM, as path_dc does, and the bench prints how far the two differ at zero input, in gain and in bend (`offset_held_diff_na`, `gain_held_diff`, `bend_held_diff_na`), and where the integrator holds SUM (`sum_level_min_mv`, `sum_level_max_mv`). In a healthy path the two agree, because the path's output resistance is high; under the planted mirror4 fault they do not, which is why the model takes the integrator's sweep.

`model_inject` runs the chain without the logic and with no input, and drives the reset, signal and rundown switches through the chain's kit cells at the edges of a shortened frame. Qinj is -Cf times the sum of two steps of OUT, each taken between straight lines fitted to OUT on either side of an edge:

- at the edge where reset opens and the signal goes to SUM,
- at the edge where the signal goes to DUMP and the rundown to SUM.

The second step also holds the rundown's late start behind its drive.

The comparator's threshold bench uses a slow ramp, about a twentieth of the rundown's slope. Its preamplifier lags OUT by a time constant, so on the rundown's ramp it trips later by td / Tclk counts. We take td as the phase lag of the preamplifier at 1 MHz from an AC run of `model_comp_noise`. That run does not cover the latch's own resolution time, so td is an estimate.

## Agreement with the transistors

The model bench runs two transistor conversions beside its block benches, at 5 and 9 uA (`bench/conv.spice`, each in a folder of its own). Codes alone make a weak comparison, because an ideal model with g = 0.25, Ird = 1.25 uA and every other term zero already reads within a code of the transistors at 5 uA. The bench therefore compares unrounded counts:

- The transistors' count is the time from the rundown's start to where OUT - VCM crosses Vth, in clock periods. OUT is read 2 ns before each evaluation edge, where the kick of the decision before has settled, and the crossing is interpolated between the two reads around Vth (`rundown_counts` in `coqslope/measure.py`).
- The model's count is x above, for the same current.

`count_diff` (5 uA) and `count_diff_9u` are the model's count minus the transistors', and project rows hold them within 0.3 count at every corner. The transistors' count is taken where OUT reaches the trip level, before the comparator decides, so it holds no decision lag, while x does. The bench therefore also prints `count_diff_level`, which leaves td / Tclk out of x and compares like with like.

The codes bound the lag that the transistors show. A count of N means that decision N + 1, at N + 1/2 periods, was the first to trip, so the crossing plus the effective lag lies between N - 1/2 and N + 1/2. In the CI run of commit 12da0b0, at ff_hot and 9 uA the crossing is at 231.436 and the code is 231, so the effective lag there is at most 0.064 count, while the model's td is 0.105 count and the model reads 232. At ss_cold and 5 uA the crossing is at 126.475 with code 127, so the lag there is at least 0.025 count. The model's td therefore reads late by up to about 0.05 count or more, which is within the rows but is the largest term in count_diff. The threshold bench reads Vth on a ramp that rises 0.15 mV (0.05 count) each cycle, so Vth itself is known to about that step.

## Effects left out

Each effect below is not a term of x. The figures are from the model bench's runs at tt and ss_cold while designing (`signoff sim signoff/coqslope.toml model --corner CORNER`), unless said otherwise.

| Effect | Size | Why it is left out |
|---|---|---|
| Comparator hysteresis | inside Vth | Every decision before the trip in a rundown is a 0, so the trip always follows the same history. The threshold bench trips the comparator after the same history (a rising ramp under the 10 MHz clock), so any hysteresis is already in Vth. |
| Kick residue that varies with OUT | under 2e-5 count per decision | The trip always happens at the same OUT (VCM + Vth), where the threshold bench measures the residue. A charge left on SUM by each kick would grow with the count, but count_diff at 9 uA (230 counts) differs from count_diff at 5 uA (128 counts) by 0.002 count at tt and 0.001 count at ss_cold. |
| Op-amp finite gain over the swing | under 0.001 count | SUM rises by 0.093 mV while OUT falls by 392 mV over the integration at 5 uA, and by 0.188 mV for 706 mV at 9 uA (`sum_step_mv`, `out_step_mv` at tt), an op-amp gain of about 3,800. At the trip OUT is back near its reset level, so SUM is too and Cf's charge is not affected. What remains is the charge that SUM's own capacitance and the path's output conductance take while SUM is off its level, which is orders of magnitude below a count at the path's output conductance of about 0.5 nA/V (path_dc's DUMP-window figures). |
| Decision metastability | none beyond rounding | A decision can only be slow when OUT is within the latch's resolution of Vth at an evaluation edge, that is when x lies at a half count. Either outcome then gives one of the two counts next to x, so the count is still rounded correctly to within that window. The threshold bench resolves inputs that rise by 0.15 mV a cycle within the half period. |

## Linearity

The model is swept over 2^20 input currents from -0.2 to 10.3 uA, 10 pA apart. Code k's transition is the first input that reads k or more. INL is taken at each transition against the line through the first and last ones, and DNL from each code's width against that line's LSB. INL is positive where the transfer reads high. A code that no input in the sweep reaches is missing, and that includes codes 0 and 255 at either end.

## Noise

ngspice's devices are silent in transient, so the noise figure is an estimate from `.noise` runs at the model's corner, without KLU and on one thread. It has three parts:

- The current noise at SUM of ocb2, mirror4 and the cancel sink, with SUM held at VCM and the input at 5 uA (`model_noise_path`, read through a 1 ohm current-controlled source). Its charge variance over the integration window T = 128 Tclk is the integral of S(f) T^2 sinc^2(f T) from 1 Hz, so flicker noise counts.
- The rundown sink's current noise (`model_noise_rundown`) through a window of the rundown's length, 128 Tclk at mid-scale.
- The comparator's input-referred noise, from the output noise of its preamplifier over its gain (`model_comp_noise`, integrator in reset and comparator in precharge). This includes the op-amp's noise at OUT and the VCM divider's. The latch itself is not included.

The charges are divided by the charge of one count (Ird Tclk), the comparator's voltage by one count at OUT, and the three are summed in power. Correlation through the shared bias is ignored.

The row `noise_model` is judged on this mid-scale figure (`noise_lsb`). The bench also prints the figure at full scale (`noise_fs_lsb`), with the front end's noise taken at 10 uA (the same deck's second `.noise` run) and the rundown's through a window of 256 Tclk. The rundown term is the one that grows, by about the square root of 2.

The kit's res_high_po makes noise in `.noise`. In the model bench at tt, a 30.8 kohm res_high_po reads 22.60 nV/sqrt(Hz) at 27 C against 22.60 nV/sqrt(Hz) for 4kTR, and the model bench checks this ratio at every corner and stops outside 0.9 to 1.1. It shows thermal noise only, with no excess noise.

## Results

Each column is the model bench of the CI run of commit 12da0b0 (`signoff run signoff/coqslope.toml`), with the model's parameters from block benches on the extracted ocb2 and mirror4 and the other blocks as schematics, and the chain decks at xtrtol 3. The transistor codes and counts are the two conversions of the same run.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv |
|---|---|---|---|---|---|---|
| INL, endpoint fit (LSB) | 0.5 | 0.085 | 0.0995 | 0.036 | 0.079 | 0.093 |
| DNL (LSB) | 0.5 | 0.002 | 0.002 | 0.001 | 0.002 | 0.002 |
| Missing codes | 0 | 0 | 0 | 0 | 0 | 0 |
| Model and transistor code at 5 uA | | 128, 128 | 127, 127 | 129, 129 | 127, 127 | 129, 129 |
| Mid-scale difference (codes) | 1 | 0 | 0 | 0 | 0 | 0 |
| Model and transistor count at 5 uA | | 127.616, 127.504 | 126.582, 126.475 | 129.317, 129.211 | 126.784, 126.698 | 129.101, 128.963 |
| count_diff at 5 uA (count) | 0.3 | 0.112 | 0.106 | 0.106 | 0.086 | 0.138 |
| Model and transistor code at 9 uA | | 230, 230 | 229, 229 | 232, 231 | 229, 229 | 231, 231 |
| count_diff at 9 uA (count) | 0.3 | 0.111 | 0.107 | 0.109 | 0.085 | 0.142 |
| count_diff_level at 5 and 9 uA (count) | | -0.003, -0.005 | -0.018, -0.017 | 0.000, 0.004 | -0.007, -0.008 | -0.002, 0.002 |
| Largest bend difference from the held sweep (nA) | | 0.003 | 0.002 | 0.004 | 0.001 | 0.023 |
| Noise estimate at mid-scale (LSB rms) | 0.25, stretch | 0.073 | 0.068 | 0.076 | 0.058 | 0.090 |
| Noise estimate at full scale (LSB rms) | | 0.078 | 0.073 | 0.080 | 0.065 | 0.094 |
| CPU time of the run (minutes) | | 15.0 | 13.1 | 18.5 | 15.9 | 14.4 |

The bend is at most 0.023 nA away from the one taken with SUM held by a source, a four-hundredth of a count at SUM, so the real integrator changes the model's transfer by nothing that the rows can see. The largest count difference without the lag, 0.018 count, is at ss_cold.

## Planted fault

The fault `tests/faults/mirror4_cascode_diode_short.patch` sizes mirror4's cascode gate diode (xmpcd) 1 um long in place of 4 um, in the schematic and in the layout script alike, so LVS still matches, and `make layout` redraws the block. The cascode gate then sits higher and leaves the 4:1 units too little Vsd near full scale, so the path bends. It is aimed at `inl_model_tt`, a project row with the specification's 0.5 LSB at tt alone, so that catching it costs one model run. The locked `inl_model` row still judges every corner.

On a patched copy of the project, with ocb2 and mirror4 extracted from its layouts:

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/coqslope.toml model` | tt | INL 0.835 LSB, rows inl_model and inl_model_tt missed; bend 8.08 nA at worst against 0.84 nA unpatched |
| same run | tt | count_diff 0.115 and 0.128 count at 5 and 9 uA, codes 127 and 228 from both model and transistors |
| `signoff sim signoff/coqslope.toml path_dc` | ss_cold | path INL 0.561 % FS (1.44 LSB) |
| `signoff sim signoff/coqslope.toml path_dc` | ff_hot_lv | path INL 0.320 % FS (0.82 LSB) |

The two path_dc figures were taken on the same patch before the model bench changed, and the path itself has not changed since. The model follows the faulty path, so count_diff stays small under the fault, as it should: it checks the model against the transistors, not the design against the specification. The fault also fails the current-path INL rows. Under the fault the integrator's sweep and the held sweep differ by 2.5e-5 in gain, because the cascode no longer isolates the units from SUM's level.
