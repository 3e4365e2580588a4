# Design failures

Each entry is a design that did not work when first simulated or run, with its cause and the fix that was kept.

## Bias: PMOS unit 2.5 to 3.7 % high

The first bias block made PB from an uncascoded NMOS unit sink whose drain sat at PB (1.09 V at tt), while the reference diode's drain sits at its Vgs (0.63 V). Channel-length modulation made the PB leg, and with it every PMOS unit, 2.5 % high at tt and 3.7 % high at ff_hot. The front end's 2 uA source would then have left an offset of about 1.5 codes against the NMOS cancel sink. Cascoding that sink with NC needed NC before PB, so NC is now made from a copy of the PC leg, which depends only on NB. Every PMOS and NMOS unit is within 0.2 % of 1.25 uA at the three corners (scratch run of the bias block).

## Logic: comment read as a pragma

A comment in the co-simulation wrapper that began with the word "Verilator" stopped the build with BADVLTPRAGMA, because Verilator reads such comments as pragmas. The comment was reworded.

## Logic: vlnggen wrote a hidden object

vlnggen names its output after the first argument that ends in `.v`. With only `.sv` sources it wrote `.so` and `_obj_dir` with no base name. The Makefile passes the wrapper in through a link named `coqslope_ctrl_cosim.v` and checks that the object exists.

## Logic bench: run counts in a task

The first frame monitor counted high runs through `inout` arguments of a task. Under Verilator 5.046 the runs came out equal to the cycles, so the previous value was never written back, and the bench reported 2730 failures on correct logic. The monitor keeps its runs in arrays updated inside the monitor instead.

## Logic bench: stray output line

Verilator prints a `$finish` line on standard output whatever `+verilator+quiet` says. The `logic-bench` target writes the run to a log and passes on only the `failures = N` line.

## Logic bench: early load not caught

A faulty copy of the logic that loaded DOUT one cycle before DRDY passed the first bench. The bench now checks that DOUT and OVR change only in the DRDY cycle, and that copy gives 33 failures.

## Logic: unknown outputs at time zero in Icarus

With RST_N held low from time zero and no clock edge, every output stays unknown in Icarus, because no reset edge ever occurs and the flops are edge-triggered. The outputs are defined after one clock edge, or at once when RST_N falls after time zero. The reset test must drive RST_N low after time zero.

## Front end: loop transconductance out of reach

The plan's chain (MN1, MP1/MP2, a diode at node C, M2) cannot give more than G = I x gm/Id, about 60 uS, against the 0.43 mS that the loop needs for Rin and damping. Node C became a resistive gain node (Rc = 45 kohm of res_high_po) with a source follower MB driving the M2/M3 gates.

## Front end: no phase margin without the electrode at 10 uA

With 20 pF at X and no electrode, the loop had 16 degrees of margin at 10 uA, then -28 degrees after a first change. The poles of c and g2 sat near 12 MHz, and G rises about five times from 0 to 10 uA. Rc was lowered from 150 to 45 kohm, MB's current raised from 10 to 35 uA, the on-chip X capacitance raised to 60 pF and Cc to 27 pF, and a fixed 3.75 uA source into c trims G. The worst margin is now 54 degrees (ocb_loop, schematic, three corners).

## Front end: margin low at ff_hot with the electrode

At Iin = 0 with the electrode, ff_hot had 43 degrees, because the damping term G Cc / (gm1 CX) was too small. Cc was raised.

## Front end: loop gain moved with the supply

At ss and 1.98 V the margin was 44.9 degrees, because MP2 sat near triode at 1.62 V and the loop gain moved with VDDA. MP1/MP2 were widened to 16 um, with the trim source into c.

## Front end: power-down leakage of an lvt mirror

An lvt MP2 of L = 0.5 um leaked 121 nA at ff_hot in power-down. MP1/MP2 are pfet_01v8.

## Mirror4: cancel sink 22 % low

A 0.5 uA cancel sink drawn 1.6 um wide at the unit's length lost 22 % to the narrow-width shift, and unit-width stacks were still 6.5 % low, which left 114 nA (about 12 codes) of offset at SUM. The sink is two strings of five stacked NB units, 7 % wider than the unit, within about 1.2 % over the corners.

## Mirror4: INL at ss_cold

The 4:1 units sat near triode, with a 7 mV Vsd split between the input and output legs, and path INL reached 0.0815 % FS at ss_cold. The units are 50/6 (300 um^2) with 40/2 cascodes, giving 0.039 %.

## Front end: input pulled away from VHOLD after power-down

The PB bus wakes about 2 us after NB, so M1's gate was dead while M2 already pulled X towards ground, and the input had not recovered 14 us after the release. A detector on M1's gate (ready_b) keeps X joined to VHOLD, and d and g2 low, until that gate has come up.

## Front-end benches

- Zin read 969 ohm because X follows VHOLD, so the hold resistor appeared in series with the measurement. The AC test current now returns to ground.
- A false operating point at 116 V came from ngspice's `vector(4)`, which holds 0 to 3, so one case ran with Iin = 1 A.
- The loop broken at g2 by the same voltage forcing as at d read 30.2 degrees where the d break read 43.2 (ss_cold_hv, 10 uA, no electrode, schematic before the change below). Middlebrook's injection at both breaks of a scratch copy with split nets read 43.1 and 43.2 degrees, so the g2 forcing reads low: the forced g2 drives c through MB's gate capacitance and loads c with all of it, and c is a 45 kohm node. Both breaks are printed and the lower one is judged. On the present front end the g2 break reads up to 4 degrees lower.

## Comparator: hysteresis from the NAND latch

The NAND latch sat directly on the StrongARM outputs. Its state-dependent load gave several millivolts of hysteresis, and decisions stuck or alternated at 3 mV. Two matched inverters on each side now come before the latch.

## Comparator: kickback

- A strong clocked tail decided within 1 ns, and kickback onto the soft input caused wrong decisions at 3 mV. The tail was made weak.
- A long clocked tail passed clock charge through and put about 9 fC into each input before the decision (1.5 to 3 mV of offset). The tail is no longer clocked. It is gated by PD_B, and the precharge devices alone start the evaluation.
- About 40 fC of channel charge per input after each decision moved OUT by 4 to 9 mV, and the op-amp loop had not recovered by the next decision. A dummy device on each input, switched by the ready signal, cancels it. A residue of about +1 mV remains (comparator scratch runs with the real op-amp).

## Comparator: power-down current

The SR latch could stay half-way after the operating point and drew 105 uA at ff_hot, which an NMOS that clears DEC in power-down removed. Then the pfet_01v8 logic devices of L = 0.15 um leaked 370 nA (pd, ff_hot). They are pfet_01v8_hvt of L = 0.35 um, at 0.13 nA.

## Comparator: offset and speed

The first sizing gave 2.6 mV sigma of offset. The input pair went to 16 um^2 and the latch devices to L = 0.3 um, giving 1.63 mV over 10 seeds, but the decision slowed to 26.6 ns at ss_cold. A shorter tail (L from 8 to 4 um) brought it to 14.5 ns.

## Op-amp: first compensation

A 10 uA tail, a 20 uA output stage and a 4.5 kohm zero resistor gave 38 degrees at 5.2 MHz. The tail went to 12.5 uA, the output stage to 40 uA with its driver at L = 2 um, and the zero resistor to about 7 kohm.

## Op-amp loop bench

The loop cannot be broken in series at Cf, which lies inside integ, and an integrator has no DC operating point. The bench injects at the non-inverting input, checked against Tian's method on a split copy (within 1 degree), and puts 100 Mohm across Cf to set OUT's level.

## Front end: wake-up overshoot at high supply

The first hold of B in power-down was a replica fed from the PD line, whose current follows VDDD. At 1.98 V it held B up to 100 mV above its working level, and at wake-up the M2/M3 gates overshot, pulled X down, and Cc recovered at 2 uA. A 2.5 uA conversion 5 us after release read 17 codes high at ff_hot, while the 9 uA row passed, because B's working level is lowest at low current. The replica now runs from VDDA through a long stack and holds B below its working level at every corner, and the wake bench runs at 2.5 uA as well.

## Mirror4 layout: resized units out of the well taps' reach

The first layout script placed n-well taps only above and below the rows of 4:1 units and cascodes. It passed both DRC decks and LVS as drawn, but a trial resize to two cascode fingers of 20 um failed Magic's LU.3 (19 places), because the middle of a tall finger was more than 15 um from a tap, and a trial with single-finger units made the block narrower than the cancel strings, which then ran through the guard ring. Tap strips now run between the columns and below the cascodes, and the block takes the width of its widest row. Units and cascodes of one to five fingers then passed DRC and LVS (trial runs outside the project).

## Front end: margin at five corners

The front end missed at ff_hot_lv (Rin 101 ohm at zero input) and ss_cold_hv (43.2 degrees at 10 uA without the electrode). The attempts below were scratch runs of the ocb_loop and fe_rin benches on the schematic, at ss_cold_hv and ff_hot_lv, with the loop broken at d and at g2.

- Wire loads raised to a compact drawing's, and Cc's bottom plate moved to X, with the old sizes: 101.1 ohm, and 40.1 degrees at d and 28.5 at g2. Every later attempt carries these loads.
- M1's bias raised from 2 to 2.5 uA alone: 67.3 ohm, but 37.9 and 26.7 degrees, because G at 10 uA rose with G at zero input.
- Rc halved to 22 kohm (MN1's current doubled) and MB narrowed to 40 um: 70.1 ohm, 49.6 and 46.4 degrees. AC-grounding M1's gate in a scratch copy gained 6 to 11 degrees, which traced the rest to MC3: M3's drain signal reached M1 through MC3's gate capacitance. Raising the replica current on M1's gate fourfold recovered only half of it (52.9 and 48.8 degrees) and raised Rin to 74.8 ohm. MC3 now has its own gate replica.
- A 10 kohm res_high_po in series with Cc: above Cc's corner (about 0.6 MHz) the loop gain rises by 1 + gm1 Rz, so the crossing without the electrode at 10 uA moved from 8.8 to 15.9 MHz and the margin fell to 17.8 degrees. With 20 kohm and 16 pF it went negative. No series resistor is used.
- M2/M3 at 30/10 um to flatten G: c reached 1.46 V at ss_cold and 10 uA, MP2 was left 0.16 V of Vsd, and Rin at 10 uA rose from 9 to 43 ohm as the loop lost gain. A 48 um MP2 did not recover it. M2/M3 are 35/8.6 um.
- With I = 3 uA and s3 matched to X at 7.5 uA, path INL at VHOLD 0.30 V reached 0.083 % FS (M2/M3 40/7.5), 0.114 % (35/8.6) and 0.187 % (30/10) at ff_hot_lv (path_dc). MC3's replica now matches s3 to X at 13 uA, and the worst is 0.045 %.
- MN1 widened to 60 um to bring B down at ss_cold: its deeper weak inversion raised G, and the margin at ff_cold_hv fell from 59.6 to 54.8 degrees. MD was widened instead.
- With the new MD and MN1 currents the power-down hold left B 0.18 to 0.29 V below its working level, against 0.11 to 0.20 V before. The hold replicas were resized to the new densities, which gives 0.11 to 0.22 V.

Kept: I = 3 uA, MC3 on its own gate replica, Rc of 22 kohm without the trim source into c, MD at 5 uA, MP1/MP2 of 32 um, MB of 40 um, M2/M3 of 35/8.6 um, Cc of 32 pF and 80 pF on X.

## Ocb2 layout: first DRC

- A tap strip between two groups of devices ran into the horizontal strips, and its licons overlapped theirs (licon.1 to licon.3). The strip now ends at the horizontal strips.
- The VSSA via stack from met4 down to the ring, and a track whose only landing lay under its spine, left met3 under the 0.24 um² minimum area (m3.6). The stack has a 0.5 um met3 pad, and every track is at least 0.8 um long.

## Ocb2 layout: MIM top plates counted twice

The first extraction put 1.21 pF between X and b beside Cc, and about 2.7 pF between X and VSSA beside the X capacitors, because Magic counts met4 over met3 inside a MIM plate as wiring (84 aF/um²), although the capm plate between them is at the met4's potential. Each top plate is now contacted through a 2 um met4 band across its middle instead of full met4, which leaves 159 fF between X and b.

## Ocb2 layout: wiring on c

With Rc and MCP at the far ends of their rows, node c carried 75 fF of wiring and the block's loop bench read 38.7 degrees at ff_cold_hv (10 uA, no electrode), against 43.8 on the schematic. Every femtofarad on c acts through Rc. Rc, MB, MP2 and MCP now sit together at the left, next to the spines, and c carries 34 fF. The margin then read 41.4 degrees, still with the narrow sources of the next entry.

## Ocb2 layout: PMOS sources in narrow fingers

The first drawing split MISRC and MRSRC into 1.6 um fingers, eight and five, so that M1's and the replica's sources shared one finger. The extracted chain then read Rin = 76 ohm at ff_hot_lv against 101 ohm on the schematic, because the narrow-width shift made MISRC carry 2.42 uA instead of 2.01 uA (scratch run of the single device against its fingers), and M1's bias and the loop gain rose with it. Sources mirrored from PB now keep fingers at least as wide as the 8 um bias unit, so MISRC and MRSRC are single fingers as in the schematic. The extracted chain reads 105.1 ohm and the block's loop 43.4 degrees at ff_cold_hv.

## Ocb2 layout: X capacitors written the other way round

The redesigned schematic wrote the X capacitors with the top plate on X (`xcx0 IIN VSSA`), while the drawing has their bottom plate on X's met3 sheet and their top plate on VSSA. The first LVS of the new drawing found IIN short of a top plate and with a bottom plate too many in the layout, and VSSA the other way round. The schematic now writes every X unit as `VSSA IIN`, as the first drawing's schematic did.

## Ocb2 layout: c left unlabelled

With c on one C3 track shared by rows N3 and PH, the script did not label that track, because only the per-row track groups were in the labelled list. The extracted netlist then had no net c, and the block's loop bench stopped on `v(xocb2.c)`. The shared tracks are labelled as well.

## Comparator threshold bench: time step

The first threshold bench ran with a 2 ns time step and read -0.94 mV at tt, where 0.5, 0.2, 0.1 and 0.05 ns read -0.50, -0.35, -0.35 and -0.35 mV. The latch's regeneration is sensitive to the step. The bench runs at 0.2 ns. Averaging OUT over the clock period before the trip also took in part of the kick, so the trip level is now read on the ramp that OUT follows between the quiet levels before the comparator runs.

## Bias: PB leg as one wide device

A PB leg of four units' current drawn as one 32/8 diode and one 32/1 cascode moved PB by 1 mV against the 8/8 unit and cut the front end's 2 uA source by 0.8 %, about 0.4 code of offset at tt and 0.9 code at ss_cold. The narrow-width offset of a device depends on its width. The leg is four separate units.

## Rundown: stacked sink against a single-device reference

A rundown sink of two strings of two stacked units ran 3.5 % below 1.25 uA against the single-device reference, about 4.7 codes at 5 uA. Stacking lowers the current of the top device through its raised source. The reference diode is built from the same stacked strings, so the ratio holds within 0.1 code at five corners, and the stacked devices are 4.13 um wide so that single units on NB stay within 1.5 % of 1.25 uA.

## Mirror4: longer units near triode

Units of 30/20 with the old cascode bias left path INL at 0.13 % FS at ss_cold and at ff_hot_lv, because their larger Vdsat left too little Vsd. Standard-Vt units were tried for their better matching, and their Vsg of 1.23 V at ss_cold took the M3 cascode out of saturation. Units of 40/20 with a 1/4 cascode bias diode met the corners at VHOLD 0.35 V but reached 0.114 % FS at ff_hot_lv with VHOLD at 0.30 V, where the front end alone already gives 0.083 %. The units are 64/20 lvt, the longest lvt length the models hold at a W/L of 3.2, with the 1/4 diode, at 0.089 % FS worst (path_dc, five corners and both hold levels, schematic).

## Op-amp: larger pair and load

A pair of 20/8 with loads of 16/8 cut the offset to 0.56 mV sigma, but the phase margin fell to 52 degrees at ff_hot, and 54 degrees with 12/6 loads. The pair is 12/4.8 and the loads 10/5, at 63 degrees.

## Comparator: kick residue at ff_hot

With the latch's inputs on OUT and VCM, each evaluation kicked OUT by 37 to 74 mV and VCM by 4 to 10 mV. VCM recovers through its divider in about 0.6 us, so the residue at the next edge moved the threshold to -2.35 mV at ff_hot (threshold bench, schematic), beyond half a count. A resistor-loaded input pair now sits in front of the latch, and the kick on OUT is 1.2 to 1.9 mV at the five corners.

## Chain: mirror4 drawn to an older schematic

After the front end's bias rose to 3 uA, the chain simulated the extracted mirror4 of the first drawing, whose two cancel strings take 0.5 uA instead of 0.75 uA. A quarter of a microampere too much reached SUM, and a whole CI run read 25 to 30 codes high at every corner and input (conv_typ, conv_corners and conv_mismatch, extracted mirror4). The coqslope configuration extracts a drawn block but does not compare it with its schematic, and the CI loop stopped at the first failing configuration, so mirror4's own LVS never ran. mirror4 is redrawn to the resized schematic (64/20 units, three cancel strings), the block's own configuration has an offset row at 3 uA drawn, and `make check` runs every configuration before it fails. The same conversion at 2.5 uA at tt now reads 64 (`signoff sim signoff/coqslope.toml conv --corner tt --at iin=2.5u`, extracted ocb2 and mirror4).

## Mismatch: sigma above 1.2 codes at 5 uA

The project holds the code's sigma at 5 uA to 1.2 codes (`make mismatch`, tt, seed 7). Over 100 samples the present design reads 1.41 codes (95 % interval 1.24 to 1.64), codes 125 to 131, worst error 3 codes (`runs/mismatch.log`, ocb2 and mirror4 extracted). Less quantization the sigma is 1.38 codes (1.21 to 1.60), above the 1.16 codes that a sigma of 1.2 leaves the analog part. Three attempts are recorded.

- The block resize of commit 166257c (mirror4 units 64/20, stacked reference and rundown, four-unit PB leg, larger op-amp pair, comparator preamplifier) took the sigma from 2.60 to 1.03 codes on the front end of that commit (2 uA bias, ocb2 as schematic). The log of that run was not kept. With the present front end (3 uA bias, M2/M3 35/8.6) and both blocks extracted it reads 1.41 over 100 samples.
- M2/M3 at twice the area (49.5/12.2) left the loop 45.6 degrees of margin at ss_cold_hv, under the 50 degrees that the front end keeps, and 1.75 times (46.3/11.4) left 49.5 degrees (ocb_loop, schematic). The larger gates load g2, where the MB follower sets a pole that the loop crosses near 7 MHz.
- M2/M3 at 1.5 times the area (42.9/10.55, ocb2 redrawn, SIGNOFF PASS on its own configuration) kept 52.3 degrees on the extracted ocb2 and lowered the path's sigma by 11 % on the schematic (0.865 against 0.970 codes on the same 8 samples, `path_dc` with `runs/mismatch.toml`). On the extracted ocb2 and mirror4 the path read 1.42 codes over 9 samples, against 0.865 on the schematic over 8, a difference that so few samples cannot resolve (F = 2.7, p = 0.10). The change was not kept, because it cannot bring the conversion to 1.2 codes and costs 7 degrees of margin.

The earlier reading that the extracted path adds half as much again rested on 9 and 8 samples and is withdrawn. Over 100 samples on each netlist (`make mismatch-path`) the extracted path reads 1.37 codes against 1.05 on the schematic (F = 1.73 on 99 and 99 degrees of freedom, p = 0.007 two-sided), so extraction does add about 1.3 times in sigma, although the extracted netlists keep every matched gate area and the kit's threshold mismatch does not change when a device is split into fingers (mismatch note, "Extracted against schematic"). The gain spreads alike on both netlists (p = 0.40), while the offset at zero input spreads by 6.6 nA on the schematic against 9.4 nA extracted (p = 0.0005), so the effect lies in the bias source against the cancel sink and the PB leg rather than in M2/M3 or the 4:1 units, and its cause is not known. At 3 uA the block lines add up to an analog sigma of 1.21 codes with the schematic path and 1.51 with the extracted one, and the conversion reads 1.38 between them. The unrounded count (1.32 codes), less the rundown and the op-amp level, puts the path near 1.21 codes. The rundown's line also grew over 100 samples, from 0.35 to 0.45 codes, and misses its budget row of 0.4.

The figures point to the path. With the rundown, op-amp and comparator at 0.62 codes together, the path may take 0.99 codes, against 1.21 to 1.38 codes measured. In the extracted path bench the gain spreads by 0.34 %, the ratio error of M2/M3 and the 4:1 units, which is 0.70 codes at 5 uA, and what remains (the bias source against the cancel sink, with the PB leg) is 0.83 codes. The two parts are correlated (0.63), so they do not simply add. The split by device group, scaled from 2 uA to 3 uA, ranks M2/M3 first (0.86 codes), then the 4:1 units (0.63), the front-end bias source (0.45) and the PB leg (0.42). Resizing the ratio devices is not open. M2/M3 cannot grow beyond 1.5 times their area for the loop margin, which bought 11 %, and mirror4's units must not grow, because its input node slews at I + Iin at wake-up.

The change that the figures point to is to swap M2 and M3 halfway through INTEGRATE and to rotate the 4:1 units so that each is the output unit for about a fifth of INTEGRATE, which cancels the ratio part to first order. That leaves the bias part of 0.83 codes and an analog sigma near sqrt(0.83^2 + 0.62^2) = 1.04 codes, under the 1.16 codes allowed but with little margin, so the PB leg and the front-end bias source should also grow (the PB leg sits in the bias block, away from the loop). M2's drain is IIN, so the swap puts switches in IIN's path, and their resistance counts against the input resistance (57.2 ohm worst, at ff_hot_lv and 0 uA, against the project's 80 ohm and the specification's 100 ohm). The rotation's switches sit behind the units' cascodes, away from IIN. Both are changes of architecture that need their own review. Before that, the split by device group should be rerun at 3 uA on the extracted netlists, because the ranking above is scaled from 2 uA and the correlation shows a device that moves the gain and the offset together. No circuit was changed.

## Model benches: noise runs without an input

The first noise decks of the model stopped before any analysis, because ngspice's `.noise` needs its input source to carry an AC value, and the electrode and reference sources had none. Both now carry `ac 1`. The resistor noise check read its resistance with a measure at 1 kHz on a one-point AC sweep, which ngspice reported as out of interval, so it now reads that point directly.

## Chain decks: wrong decisions at xtrtol 7

With the XSPICE devices' trtol raised from 1 to 7 (`set xtrtol=7`), a conversion took about half the time points, and at tt and ss_cold its codes and unrounded counts matched a reltol=1e-4 reference. At ff_hot_lv the conversion read 61 and 124 at 2.5 and 5 uA where the reference reads 65 and 129, the wake-up at ff_hot and 2.5 uA read 29 in both frames, and the over-range frame at ff_hot read 21 in place of 255. In each case the rundown's ramp wandered from step to step and the comparator tripped with OUT still 8 to 875 mV below VCM. None of these failed a row except conv_typ at ff_hot_lv, because the wake-up compares two wrong frames with each other. The decks run at xtrtol 3, which matched the reference in all 17 runs that have one (the transient settings note), and the long runs were made again at that setting.

## Model bench: the bend check stopped the planted fault's run

The first model bench with the integrator in the bend sweep stopped unless that sweep agreed with the sweep at a held SUM within 2e-5 in gain. Under the planted mirror4 fault they differ by 2.5e-5, because the starved cascode no longer isolates the units from SUM's level, so the bench stopped without measuring the model's INL, and the fault was caught only by the bench's failure. The bench now requires the integrator to hold SUM within 5 mV of VCM, takes the path from the integrator's sweep, and prints the difference from the held sweep. Under the fault it reads an INL of 0.835 LSB at tt.

## Front end: first frame after power-down at low input

At 0 uA the first frame after power-down read 5 against 1 at ff_hot_lv and 8 against 1 at ss, 85 C, 1.62 V with high R and C (unrounded counts 4.55 and 8.19 against 1.30 and 1.17, wake bench, extracted ocb2). The hold replica ran from VDDA through eight long PMOS in series, so its current and B's hold level followed the supply, and B sat 0.21 and 0.23 V below its working level there. After the release MN1 carried too little to lift c above MB's threshold, so g2 stayed near 0 V and M2 stayed off for about 3 us while M1's 3 uA raised X by up to 64 mV. M2 and M3 returned that charge during frame 0. The recovery is slowest at low input, hot and at the low supply, where the loop gain is least, and the wake rows ran only at 2.5 and 9 uA.

With B's hold forced by an ideal source in a scratch copy of the schematic, a hold from 60 mV below the working level up to the working level left frame 0 within 0.03 count of the settled frame at 0 uA (ff_hot_lv and ss, 85 C, 1.62 V), and a hold 30 mV above it read 0.2 count high. The replica is now fed with 1/256 of IREF from the bias block, which keeps flowing in power-down and does not move with the supply, and its two diodes were resized so that B sits 36 to 102 mV below its working level at zero input over the five corners and nine crossings, closest at ff, 85 C, 1.98 V with high R and C (an operating-point deck, extracted ocb2). The power-down current fell from 109 to 74 nA at ff_hot (pd bench).
