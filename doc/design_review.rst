Design review
=============

The plan of the macro was reviewed before any circuit was drawn. Reviewers who had no part in the plan were given the requirements and the plan, worked concrete cases through it, and reported the faults that they could show. A second reading of the plan against the requirements added cases P1 and P2, and building the model added P3. The table keeps each fault, its fix and the bench or run that covers it. Where a cover is not built yet, it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 uA reference with only 10 Mohm beside it loses V(IREF)/10 Mohm, so the rundown current is 0.65 % low and a 9 uA conversion reads up to 1.8 codes high.
     - serious
     - The reference is specified with at least 1 Gohm beside it, and the IREF diode is an nfet_01v8_lvt. The pin sits at 0.59 to 0.66 V over the corners (bias block, schematic), so the loss is below 0.007 %.
     - conv at 9 uA (the benches feed IREF with 1 Gohm in parallel)
   * - R2
     - With the 50 pF electrode the loop is slow and Rin at 10 kHz rises, and without it the second pole moves above node C's pole, so the front-end loop rings or oscillates.
     - serious
     - Loop equations in the plan, I = 2 uA, G of at least 0.43 mS, Cc of about 17 pF, 20 pF of MIM at the input as the least load, and a fast node C.
     - ocb_loop (Iin 0 and 10 uA, with and without the electrode), fe_rin
   * - R3
     - The ratio errors of M2/M3 and of the 4:1 mirror act on I + Iin and add linearly, so with small devices the worst of ten mismatch samples at 5 uA exceeds 6 codes.
     - serious
     - I lowered to 2 uA, long matched devices in separate instances, and chopping of the mirrors as a fallback.
     - conv_mismatch (10 samples at tt, worst 5 codes of the 6 allowed)
   * - R4
     - At ss_cold VCM is 1.13 V, so an NMOS reset switch is off and a transmission gate is slow. The residue of one frame shifts the next.
     - serious
     - The reset switch is led by a pfet_01v8_lvt of at most 4.5 kohm at ss_cold, and the reset lasts 14 cycles.
     - opamp and reset switch scratch runs, conv at ss_cold, an over-range frame followed by a 5 uA frame (make target)
   * - R5
     - With PD seen only through a synchronizer, a stopped clock, a short PD pulse or PD just before the 256th decision left the logic mid-frame or reporting a killed frame.
     - serious
     - PD and RST_N preset the synchronizer and force POWERDOWN asynchronously, release through two flops, and a cut frame loads neither DOUT nor DRDY.
     - logic bench (pd with the clock stopped, 30 ns pulse, pd two cycles before the 256th decision, rst_n likewise)
   * - R6
     - DUMP up to VCM + 0.3 V pushes mirror4's PMOS cascode out of saturation while dumped, and it returns charge at each integrate start.
     - moderate
     - DUMP is 0.6 VDDA from its own divider of 20 kohm source resistance, 0.16 to 0.2 V below VCM (bias block, schematic).
     - rows dump_level, dump_gain_shift and dump_offset_shift (path_dc), conv
   * - R7
     - Frame 0 started 5.1 to 5.3 us after release, later than the wake-up row allows.
     - moderate
     - Frame 0 starts on the 50th rising edge after the release edge.
     - logic bench (wake-up delay), wake (release-to-frame delay printed)
   * - R8
     - DRDY was both a strobe on a changed code and a strobe every frame, so a host stalls at a constant input.
     - moderate
     - One DRDY per completed frame.
     - logic bench (three frames each of code 0, code 255 and count 256)
   * - R9
     - pfet_01v8_hvt headers leak about 4 nA/um at ff_hot, so five of them reach the power-down limit.
     - moderate
     - NMOS footers or long or stacked off devices, and a line per block in the pd bench.
     - pd (total and per block)
   * - R10
     - The plan's run times came to about 40 minutes of CI against a 30-minute aim.
     - moderate
     - One frame of at most 3 CPU-minutes at ss_cold, two wake frames in CI, faults aimed at short benches.
     - conv at ss_cold timed, whole CI timed (README)
   * - R11
     - A model swept over exactly 0 to 10 uA cannot find the edges of codes 0 and 255 and reports missing codes.
     - moderate
     - The model sweeps -0.2 to 10.3 uA, and 10 uA reads 255 with OVR.
     - model, which prints the first and last codes reached and counts a code that no input in the sweep reaches as missing
   * - R12
     - The plan took a gm/Id for M1 above the weak-inversion limit.
     - moderate
     - gm1 at most I/(n UT).
     - ocb_loop, fe_rin
   * - R13
     - After power-down B re-slews across Cc for microseconds of the 5 us before frame 0.
     - moderate
     - X stays at VHOLD and B is held near its working level in power-down.
     - wake
   * - P1
     - Power-down lasting microseconds in a bench hides charge left on floating gates. B floating on Cc drifts 0.6 V in 10 ms, and a floating node C can turn M3 on after milliseconds and exceed the power-down limit.
     - serious
     - pd and wake start from an operating point solved with PD asserted, which stands for a long power-down, and every gate of every block is driven in power-down.
     - pd, wake
   * - P2
     - No bench moved VHOLD from 0.35 V. At 0.30 V M3's Vds shrinks towards saturation at 10 uA, and at 0.45 V M1 loses Vds, so path_dc and fe_rin can pass at nominal and fail inside the pin's range.
     - moderate
     - fe_rin, path_dc and ocb_loop also run at VHOLD of 0.30 and 0.45 V at every corner with the same limits, as rows of the project's own configuration.
     - rows rin_vhold, inl_path_vhold, ocb_pm_vhold
   * - P3
     - The plan's model computed the code as round((Iin + Ioff) g 32 / Ird + (Vos_op - Vos_comp) / 3.125 mV). At 5 uA that reads 32 and not 128, it scales an offset already taken at SUM by g a second time, and it gives the levels the wrong sign (a reset level above VCM reads low and a trip level above VCM reads high).
     - moderate
     - The model's charge balance takes 128 cycles, the offset at SUM as it is, and (Vth - Vreset) Cf / (Ird Tclk), with the sign of every parameter tabled in the model note. This was found while the model was built, not by a reviewer.
     - tests/test_model.py (a hand-worked count at 5 uA, signs in both directions), model_agree at the five corners

Front-end change
----------------

The front end as built differs from the plan. Node C is a resistive gain node (Rc = 45 kohm) with a source follower driving the M2/M3 gates, because the planned current chain cannot give the loop transconductance that Rin and damping need. The input carries 60 pF of MIM and Cc is 27 pF, a fixed source into C trims G, MP1/MP2 are standard-threshold devices, and a detector on M1's gate keeps the input held until M1's bias is up after power-down. The change was reviewed in the same way as the plan, by a reviewer who was given only the requirements and the change and who worked cases through it on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - B was held in power-down by a replica fed from the PD line, whose current follows VDDD (0.29 to 0.84 uA). At 1.98 V B sat 70 to 100 mV above its working level, so at wake-up C and the M2/M3 gates overshot, M2 pulled X down and Cc recovered at 2 uA. At ff_hot a conversion at 2.5 uA started 5 us after release read 17 codes high (wake bench, schematic).
     - serious
     - The replica runs from VDDA through eight long devices in series and holds B 0.12 to 0.21 V below its working level, which recovers in time. The same case now reads 0 codes at every corner.
     - wake, and the project's row wake_low (2.5 uA)
   * - A2
     - The PD-line replica drew 0.84 uA from VDDD in power-down at ff_hot, four times the power-down limit, which the VDDA figure did not show.
     - moderate
     - The replica is on VDDA now and counts in the power-down figure (112 nA at ff_hot, pd bench, schematic).
     - pd
   * - A3
     - At ff, 85 C and 1.62 V with high R and C, Rin at 10 kHz is 100.7 ohm at Iin = 0 (98.7 ohm at 1.98 V with high R and C). This is a crossing of the specification's ranges, outside the three corners of the locked limits, where the worst is 76.7 ohm.
     - moderate
     - Fixed by the second front-end change below. The crossing is now the locked corner ff_hot_lv, where the worst Rin is 55.7 ohm at Iin = 0 (fe_rin, schematic with wire loads estimated for a compact drawing).
     - rows rin and rin_vhold at the five corners of the locked limits
   * - A4
     - At ss, -40 C and 1.98 V with low R and C, Iin = 10 uA and no electrode, the loop has 43.2 degrees of margin, under the 45-degree row. The reviewer's Middlebrook injection at the M2/M3 gates also reads 52.6 degrees where ocb_loop reads 54.0, so the bench's injection at MN1's gate is about 1.5 degrees optimistic in that case.
     - moderate
     - Fixed by the second front-end change below. The crossing is now the locked corner ss_cold_hv, where the worst margin is 59.8 degrees (ocb_loop, VHOLD 0.30 V, schematic). ocb_loop breaks the loop at d and at g2 and judges both. Its voltage forcing at g2 reads up to 4 degrees below the d break, because the forced g2 also drives c through MB's gate.
     - rows ocb_pm and ocb_pm_vhold at the five corners; ocb2's own loop row (bench ``ocb2_loop``) once ocb2 is drawn
   * - A5
     - Between release and the ready signal (about 1.7 us) MD's header is on while d is meant to be held low, so d sits at 0.32 to 0.40 V and the front end draws 122 to 152 uA for that time.
     - minor
     - Not fixed. No row moves with it, and the active current stays far inside its row.
     - wake

Cases that held: device saturation at Iin 0 and 10 uA over eleven combinations of process, temperature and supply; DC input resistance below 30 ohm; loop margin with the electrode at least 52.6 degrees at every corner tried; path INL at most 0.078 % FS; mismatch at 5 uA over 30 seeds within -4.5 to +3.7 codes; power-up with PD low settles with no lock-up.

Second front-end change
-----------------------

The front end was resized for margin at the five corners of the locked limits, with wire loads estimated for a compact drawing and Cc's bottom plate on X. Three changes go beyond resizing:

- MC3 has its own gate, biased by a replica diode from VHOLD fed by a unit PMOS source, with a pull-down in power-down. On M1's gate, M3's drain signal reached M1 through MC3's gate capacitance and cost the loop 6 to 11 degrees.
- The fixed 3.75 uA source into node C is gone. With M2/M3 at W/L of 4 and Rc of 22 kohm, G no longer needs trimming, and the source made G vary more over the corners.
- M1's bias is 3 uA (2.4 PMOS units) and mirror4's cancel sink is 0.75 uA, three strings of five stacked units.

The other values: M2/M3 35/8.6 um, Cc 32 pF, 80 pF of MIM on X, MD at 5 uA and 48 um wide, MP1/MP2 32 um wide, MB 40 um wide. MN1's current, mirrored 1:1 into c, more than doubles, so the chain draws 260 uA at tt and 5 uA against 191 to 200 uA before (conv, schematic). The worst figures over the five corners and the hold pin's range are 55.9 ohm of Rin, 59.8 degrees of loop margin and 0.045 % FS of path INL (schematic, ``signoff sim`` of fe_rin, ocb_loop and path_dc).


The change was reviewed by a reviewer who was given only the requirements and the change. The reviewer worked the loop and the headroom through 40 crossings of process, supply, temperature, passives and hold level on the schematic, and read the drawn mirror4 and its bench against the new bias.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - mirror4 was drawn with two cancel strings (0.5 uA) while the front end's bias rose to 3 uA, so the chain on the extracted mirror4 carries 0.25 uA of extra current into SUM. A whole CI run of the merged chain then read 25 to 30 codes high at every corner and input (conv rows, extracted mirror4).
     - serious
     - mirror4 redrawn to the resized schematic (three strings, 64/20 units). CI runs every configuration before it fails, so mirror4's own LVS is reached even when the chain fails.
     - mirror4 LVS and row offset_mirror4 (signoff/mirror4.toml); conv rows
   * - F2
     - The mismatch row failed on the schematic of the change: the worst of the ten CI samples at 5 uA read 7 codes off, against 6 allowed.
     - serious
     - The mismatch resizing below (mirror4 units, bias, rundown, op-amp, comparator input stage).
     - conv_mismatch; ``make mismatch``
   * - F3
     - mirror4's own bench still drew 2 to 12 uA (the old bias) and had no row on the cancel sink, so a wrong string count passed it.
     - moderate
     - The bench draws 3 to 13 uA, and a row holds the SUM current at 3 uA drawn within 20 nA (about two codes).
     - rows inl_mirror4 and offset_mirror4
   * - F4
     - Several README figures could not be reproduced by the commands written beside them.
     - minor
     - The README's figures each name the run that made them and whether the netlist was schematic or extracted.
     - README

Cases that held, on the schematic: loop margin at least 58.4 degrees and gain margin at least 11.8 dB over the 40 crossings, input resistance at most 55.9 ohm over the same crossings, and wake-up with MC3's gate replica, which the ready detector does not watch, at 0 codes. Headroom is thin in two places at ss, -40 C, 1.62 V with low R and C, where the front-end source's cascode (xmiscas) has 3 to 9 mV of Vds beyond its saturation voltage and MP2 has 28 mV. No row moved there, and the crossing run below (ss_cold_lowrc) repeats the case on the extracted front end.

Review of the first chain
-------------------------

The first chain, converting on transistors at tt, ss_cold and ff_hot with ocb2 and mirror4 as schematics, was reviewed against the requirements in the same way. Its findings led to the two further corners of the locked limits, the second front-end change above, the mismatch change below, and the drawing of ocb2 and mirror4.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Rin at Iin = 0 was 101 ohm at ff, 85 C, 1.62 V, high R and C, and extraction would add Cc's bottom plate (met3, about 0.19 pF) to B.
     - serious
     - Corner ff_hot_lv in the locked limits. M1's bias raised to 3 uA and M2/M3, Cc, CX and Rc resized (second front-end change). ocb2 is drawn with Cc's bottom plates on X, and Rin is judged on the extracted ocb2.
     - rows rin and rin_vhold at the five corners (CI, extracted ocb2 and mirror4); ``make crossings`` (fe_rin at eight further crossings); ocb2's LVS and its planted fault with Cc's plates swapped
   * - D2
     - The loop margin at 10 uA without the electrode was 43.2 degrees at ss, -40 C, 1.98 V, low R and C and 43.6 degrees at ff, -40 C, 1.98 V, and node C's pole would move down with the wiring.
     - serious
     - Corner ss_cold_hv in the locked limits. MC3's own gate replica, Rc of 22 kohm and the second front-end change. The loop bench breaks at d and at g2 and the lower margin is judged. b, c, d and g2 are labelled in the layout.
     - rows ocb_pm and ocb_pm_vhold at the five corners (CI, extracted); ocb2's own row ocb2_pm at tt, ff_cold_hv and ss_hot_lv (signoff/ocb2.toml); ``make crossings`` (ocb_loop)
   * - D3
     - A 20-sample mismatch run at 5 uA gave a sigma of 1.9 codes, and about 1.2 codes of it were not accounted for by the plan.
     - serious
     - Block benches for each contributor (path_dc at 5 uA, rundown_ratio, opamp_offset, comp_threshold), the measured budget in the mismatch note, and the mismatch change below. The 30-sample run reads 1.45 codes on the extracted chain, above the 1.2 aimed at, and stays listed as unmet with three recorded attempts.
     - conv_mismatch (CI); ``make mismatch`` (runs/mismatch.log)
   * - D4
     - The StrongARM kicked OUT and SUM by 20 to 55 mV at each evaluation edge, and the effect on the threshold was not measured.
     - moderate
     - The threshold bench measures the trip level in the integrator on a slow ramp, with the kick and its residue included. A resistor-loaded input pair now isolates OUT and VCM from the latch. The kick on OUT fell from 37 to 74 mV to 1.2 to 1.9 mV, and the threshold's shift from VCM from 2.35 mV to at most 0.24 mV at the five corners (threshold bench, schematic).
     - comp_threshold, one run at each of the five corners (mismatch note) and at eight further crossings (``make crossings``)
   * - D5
     - 10 uA reads 255 without OVR on the chain (its gain is about 0.2 % low), while the README said that 10 uA reads 255 with OVR.
     - minor
     - The README says what the circuit does.
     - README
   * - D6
     - The path bench printed gain and offset at SUM, and a comparator offset taken with stiff inputs would miss the kick residue, the reset level and the steering charge, 0.5 to 0.9 code together against the model's 1-code agreement.
     - moderate
     - Each block bench prints its figure in codes at 5 uA in the terms of the charge at SUM, the threshold and the reset level are measured in the integrator, and their units and signs are tabled in the mismatch note. The model's charge balance takes the charge of reset and steering as steps of OUT at their edges (``model_inject``).
     - model_agree at the five corners

Mismatch change
---------------

For mismatch, the reference diode and the rundown sink became strings of stacked 4.13/16 devices (16 strings against 2), the PB leg four units, the integrator's pair 12/4.8 with 10/5 loads, mirror4's units 64/20 with a 1/4 cascode-gate diode, and a resistor-loaded input pair (16/4, 44 kohm) now stands ahead of the StrongARM latch. The change was reviewed by a reviewer who was given only the requirements and the change, and who worked the comparator, the ratios and the headroom through on the schematic and in scratch decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - mirror4 was resized in its schematic only. The chain simulated the first drawing (50/6 units, two cancel strings), and a conversion at 5 uA at tt read 154 against 128.
     - serious
     - The same as F1: mirror4 redrawn to the resized schematic.
     - mirror4 LVS and row offset_mirror4; conv rows
   * - M2
     - The integrator's margin at ff_hot fell from 68.7 to 63.5 degrees (limit 60), about 5 degrees from the larger pair and loads, before the integrator is drawn.
     - risk
     - None yet. The row holds at the five corners and at eight further crossings, the least being 64.9 degrees (fs, -40 C, 1.98 V, ``make crossings``).
     - opamp_pm at the five corners
   * - M3
     - With the 1/4 cascode-gate diode, mirror4's output cascode has 54 to 77 mV of Vsd against a saturation voltage of 72 to 83 mV at ff_hot_lv, so it enters triode. No row fails, and the path INL there is 0.062 % FS at VHOLD 0.30 V (schematic).
     - risk
     - None yet. A shorter diode (L of 3 to 3.5 um) gives the cascode room but takes it from the units, which was the reason for 1/4. The worst path INL over the corners and crossings is 0.084 % FS (fs, 85 C, 1.62 V, VHOLD 0.30 V, ``make crossings``).
     - inl_path and inl_path_vhold at the five corners; ``make crossings``
   * - M4
     - The preamplifier's gain is only 3.1 to 4.3, so the latch still sets most of the comparator's offset: 1.40 mV sigma over 8 samples at tt (0.45 code), against 0.72 mV for the pair alone.
     - remark
     - None. It fits the mismatch row. Loads of about 88 kohm would double the gain within the 50 ns phase.
     - comp_threshold with samples; ``make mismatch``
   * - M5
     - The preamplifier's time constant of about 10 ns lags the rundown slope of 31 mV/us by about 0.3 mV (0.1 code), which the threshold bench's slow ramp does not see.
     - remark
     - The model carries it as a decision lag, the preamplifier's phase lag at 1 MHz, 0.09 to 0.14 code.
     - model
   * - M6
     - A unit on NB without a cascode carries 1.235 to 1.300 uA over the corners, while the bias block's comment gave 1.5 %.
     - remark
     - The comment gives both spreads.
     - none needed
   * - M7
     - mirror4's input node now carries 20 to 29 pF, and its pole falls to 0.32 to 0.56 MHz. After power-down at ff_hot_lv and 2.5 uA it settles 0.6 us later than before, after integration starts, and the wake-up error is 1 code with either mirror.
     - remark
     - None. The node is outside the front end's loop, whose margin does not move.
     - wake and the project's row wake_low at the five corners

Cases that held: DEC polarity, a decision 7 to 15 ns after the comparator clock rises, the latch pair saturated at the five corners, a kick of 1.2 to 1.85 mV on OUT and 0.18 to 0.32 mV on VCM, power-down with ap and an at VDDA and 0.16 nA in the comparator, the rundown current 1.2494 to 1.2503 uA over the corners, the rundown cascode with 0.47 V of Vds at ss_cold, path INL 0.016 to 0.062 % FS at the five corners and a conversion at 5 uA at tt of 128 (schematic).

Review of the built macro
-------------------------

The macro as signed off, with every row met at the five corners on the extracted ocb2 and mirror4, the model, the reset test and the logic flow, was reviewed by reading its netlists, benches, model and layout scripts and the files of a whole CI run, by runs outside the project's benches, and by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The model's agreement row could not fail. With a gain of 0.25, a rundown of 1.25 uA and every other term zero, the model reads 128 at 5 uA, and the transistors read 127 to 129 over the five corners, so model_agree passed with no block parameters at all. With the planted mirror4 fault the path bends to 0.83 LSB and both still read 127. DNL and missing codes came from an ideal quantizer and a bend sampled every 0.1 uA, so they were met by construction, and the path sweep held SUM with an ideal source.
     - serious
     - The model's own conversion measures the rundown's length as an unrounded count, and a row of the project's own holds the model's unrounded count within 0.3 count of the transistors' at 5 and 9 uA at the five corners. The bend is taken with the real integrator holding SUM, and each effect that the model leaves out is given with its size in the model note.
     - count_diff rows at the five corners, 5 and 9 uA
   * - B2
     - The statement that the extracted chain reads 1.5 times the schematic's mismatch rested on 9 and 8 samples (F = 2.7, p about 0.1), while extraction changes no matched area and the kit's threshold mismatch does not depend on the number of fingers. The budget left out quantization (0.29 code rms) and was taken on the 2 uA front end, and the 30-sample sigma of 1.45 codes has a 95 % interval of 1.15 to 1.95.
     - serious
     - The statement is withdrawn. path_dc ran 100 mismatch samples on both netlists: 1.37 codes extracted against 1.05 on the schematic (F = 1.73, p = 0.007), the gain alike and the offset at zero input apart, so extraction adds about 1.3 times in sigma through the bias source against the cancel sink, for a cause not yet known. The budget at 3 uA with quantization reads 1.53 codes with the extracted path and 1.25 with the schematic one, and 100 conversion samples read 1.41 codes (1.24 to 1.64), against the project's 1.2, which stays pending. The levers (M2/M3 swapped and the 4:1 units rotated during INTEGRATE) were not tried yet.
     - ``make mismatch`` and ``make mismatch-path`` (100 samples each); rows conv_sigma and path_sigma of the mismatch configuration
   * - B3
     - CI took 53 to 81 minutes against 30. The XSPICE devices force trtol to 1 in every chain deck, and the accepted time points grow by 66 to 196 per decision, so a 9 uA frame at ff_hot is two thirds decisions. One frame at tt and 9 uA took 49,223 points and 247 s, and with xtrtol=7 it took 21,777 points and 102 s for the same code, with OUT 1 mV higher at the end of integration.
     - serious
     - The transient settings are chosen against a tight-tolerance reference (reltol 1e-4, trtol 1) and kept only where codes and unrounded counts do not move. xtrtol 7 was rejected: at ff_hot_lv the conversion read 61 and 124 in place of 65 and 129, and the wake-up at ff_hot read 29 in place of 65, because the comparator tripped with OUT below VCM. xtrtol 3 matched the reference in all 17 runs that have one, within 0.003 count, at 0.64 of the time points of trtol 1, and the chain decks run with it. KLU gave the same counts at xtrtol 3 in all 15 conversions and stays off until the wake-up has been run with it.
     - the settings table of the transient settings note (``make settings``); CI time in the README
   * - B4
     - The planted mirror4 fault was aimed at inl_model, so it reran the whole model bench (eleven block decks and a frame, 10 to 14 CPU-minutes) at five corners, about 25 minutes of CI on two cores, while tt alone catches it.
     - moderate
     - A row of the project's own on model.inl_lsb at tt with the specification's limit, and the fault aimed at it.
     - the planted mirror4 fault
   * - B5
     - path_dc printed the path's gain and offset with mirror4's output held at the low end of the DUMP window (VCM - 0.3 V), but no row judged them, and no bench printed where DUMP sits.
     - minor
     - path_dc prints the gain and offset at VCM - 0.3 V against those at VCM, and DUMP's level below VCM with nothing dumped. Rows of the project's own hold DUMP between 0.05 and 0.3 V below VCM (2.5 uA dumped through the divider's 20 kohm raises it by 50 mV), the gain within 0.15 % (0.38 code at 10 uA) and the offset within 3 nA (0.31 code) across the window. At the five corners DUMP sits 0.160 to 0.196 V below VCM, and across the window the gain moves by -0.055 to +0.091 % (ff_hot_lv) and the offset by +0.14 to +1.98 nA (ss_cold), the same with VHOLD at 0.30 and 0.45 V (``signoff sim`` of path_dc, extracted ocb2 and mirror4). With the output held at VCM + 0.3 V instead, the gain moves by -5.6 % at ss_cold and -17 % at ff_hot_lv and the offset by -9.7 and -20 nA (a copy of path_dc, extracted mirror4). A DUMP above VCM fails dump_level, and a cascode that leaves saturation inside the window moves the other two figures well past their limits.
     - rows dump_level, dump_gain_shift and dump_offset_shift at the five corners
   * - B6
     - opamp_loop left SUM without mirror4's and rundown's drains and without the chain's wire loads on SUM and OUT.
     - minor
     - The bench carries the front end at 5 uA, mirror4 and the rundown sink, biased and steered as in the chain in both phases (integrating and rundown), with the chain's wire loads. The blocks' own current into SUM is taken by the bench's hold current, so OUT sits at each of its three levels. The worst margin moved from 63.5 to 62.5 degrees, at ff_hot (``signoff sim`` of opamp_loop at the five corners, extracted ocb2 and mirror4).
     - opamp_pm at the five corners
   * - B7
     - The noise estimate takes the rundown's term at mid-scale, where it is smaller than at full scale.
     - minor
     - The model bench prints the noise at full scale beside the mid-scale figure that the row judges: the front end's noise at 10 uA (a second .noise run of the same deck) and the rundown's through a window of 256 clock periods. At tt the estimate is 0.073 LSB rms at mid-scale and 0.078 LSB rms at full scale, the rundown's term rising from 0.012 to 0.019 LSB (``signoff sim`` of the model bench, extracted ocb2 and mirror4).
     - noise_model (a stretch row, which gates nothing); noise_fs_lsb printed beside it
   * - B8
     - The long runs that cover R4, R5 and R13 (wake3, overrange and clock_stopped) were last run on an earlier design.
     - minor
     - Run again on the present design at xtrtol 3 (extracted ocb2 and mirror4) at the five corners, with the unrounded counts beside the codes. The first frame after power-down at 9 uA reads the same code as the third at four corners and one code high at ff_hot_lv (232 against 231, counts 231.41 and 231.15). The 10.5 uA frame reads 255 with OVR at every corner, and the 5 uA frame after it is 0 to 1 code off ideal. The first frame after a power-down through a stopped clock reads the same code as the next at every corner. A first pass at xtrtol 7 had read 21 for the over-range frame at ff_hot and 124 for the next frame at ff_hot_lv, which is how the wrong decisions of that setting were first seen.
     - ``make wake3`` (row wake_third_frame), ``make overrange`` (overrange_recovery) and ``make clock_stopped`` (clock_stopped_wake), each log under runs/
   * - B9
     - At 0 uA the first frame after power-down read 5 against 1 (ff_hot_lv), because the supply-fed hold left B 0.21 V low.
     - serious
     - Hold fed from 1/256 of IREF, B 36 to 102 mV low.
     - wake; ``make crossings``

Power-down hold change
----------------------

In power-down, node B of the front end is held by a replica of MD and MN1 through two small switches. The replica was fed from VDDA through eight long PMOS in series, whose current followed the supply. It is now fed by the bias block with about 1/256 of IREF (30 to 34 nA) through a pfet_01v8 mirror, awake and in power-down, and its two diodes were resized. The change was reviewed by a reviewer who was given only the requirements and the change, and who worked cases through it on the front end alone (bias, ocb2 and mirror4 with SUM held) and on the whole chain.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - IREF off in power-down and back 0.43 us before the release (ff_hot_lv, 0.5 uA, whole chain, extracted ocb2). B sat at 0.53 V against its working level of 0.95 V, the loop closed 6.4 us after the release, and frame 0 read 33 against 14. The old hold, which did not need IREF, read 0.01 LSB in the same case (front end alone, schematic).
     - serious
     - No circuit change. IREF comes from the bench, and a hold that does not depend on it and does not follow the supply would need a self-biased nanoampere reference with its own start-up. IREF is an operating condition in power-down in the datasheet, which also gives the time that B needs after IREF comes up.
     - hold_charge (B after the supplies and IREF ramp up with PD high) at the five corners
   * - H2
     - After a power-up with PD high, a release 500 us later read 16 against 11 (ss, -40 C, 1.62 V, low R and C, 0.5 uA, whole chain). B charges from 0 V at the hold current and was 0.42 V below its working level. The old hold read 0.06 LSB after 200 us at ff, 85 C, 1.98 V, high R and C and 0.01 LSB after 500 us at the same ss corner (front end alone).
     - moderate
     - The datasheet asks for the first DRDY after power-up to be discarded and gives the time that B needs to reach its hold level.
     - hold_charge at the five corners
   * - H3
     - The comments gave the hold 10 to 60 mV below the working level and the copy of IREF 39 nA, where the runs read 36 to 102 mV and 29.5 to 34.1 nA.
     - minor
     - Comments corrected.
     - none needed

Cases that held: B's hold at zero input 36 to 102 mV below its working level at 14 combinations of process, supply, temperature and R and C, moved by under 0.05 mV by VHOLD, and 24 to 120 mV below over 30 mismatch samples at the two extremes, never above it; B forced by an ideal source down to 200 mV below its working level at ff_hot_lv and 250 mV below at ss, -40 C, 1.62 V, low R and C, with frame 0 within 0.17 LSB; a 1 to 60 us power-down after 10 uA released into 0 uA, with B at most 11.6 mV above its zero-input level and frame 0 within 0.006 LSB (front end alone), and 14 against 14 in the whole chain after a 2 us power-down at ff, 85 C, 1.98 V, high R and C; the mirror's output with 0.44 V of Vds against a Vdsat of 0.08 V at ss_cold; power-down current 69.3 to 74.3 nA at five hot corners; switch leakage into B awake under 1e-7 LSB; power-up with PD low, B at its working level 30 us after the ramp. Not run in the review: wake-up at the sf and fs corners, with mismatch or at 5 uA, and the loop margin after the change (CI runs it).
