# Layout of ocb2 and mirror4

Each drawn block is one klayout.db script in `layout/`, on the device helpers of `layout/devices.py`, and `make layout` writes its GDS under `build/layout/` and renders its PNG in `doc/`. Both drawn blocks are simulated as their extracted netlists in every row of the chain.

## mirror4

mirror4 is drawn by one klayout.db script, `layout/mirror4.py`, on the device helpers of `layout/devices.py`. `make layout` writes `build/layout/mirror4.gds` and renders `doc/layout_mirror4.png`.

![mirror4 layout](layout_mirror4.png)

The five 4:1 units (64/20 each) lie in one row as A A B A A, the output unit in the middle, with a shorted dummy at each end, and their cascodes lie in a row of their own below in the same order. The three cancel strings of five stacked devices lie side by side between two dummy strings, and their gates are contacted between them. The small bias, power-down and steering devices fill a row under the cascodes and a row above the strings. The PMOS sit in one n-well whose taps run round it, between the columns and between the rows, and a substrate guard ring surrounds the block. Every port is labelled on met1, as are the inner nets steer (met2), pcas, ncas, cana (met2), ncsrc, ina0 to ina3 and outa. The sizes and finger counts of the units and cascodes are constants at the top of the script.

`signoff/mirror4.toml` signs the block off alone: DRC in KLayout's deck and in Magic's full rules, LVS, extraction, and two rows of the project's own on the extracted netlist. Its bench, `bench/mirror4_dc`, biases mirror4 with the bias block, draws an ideal 3 to 13 uA out of IIN (the front end's 3 uA bias plus 0 to 10 uA) and holds SUM at 0.7 VDDA, the level of VCM. It prints `gain` (change of SUM current over the 10 uA span), `offset_na` (SUM current at 3 uA drawn, where the cancel sink takes I/4) and, after the endpoint fit of `coqslope/measure.py`, `inl_pct_fs`. The INL limit of 0.05 % FS is the project's own, half of the specification's path INL, and the offset limit of 20 nA is about two codes at SUM (9.77 nA a code), well below the 250 nA of a missing cancel string. The figures below are from `signoff run signoff/mirror4.toml`, which ended SIGNOFF PASS in 45 s.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Area (mirror4.area_um2) | 35,679 um^2 | | |
| DRC, KLayout and Magic | no violation | | |
| LVS | 36 devices and 13 ports match | | |
| Extracted wiring (mirror4.wiring_fF) | 3650 fF | | |
| INL, limit 0.05 % FS (extracted) | 0.0068 % | 0.0167 % | 0.0167 % |
| Gain (extracted) | 0.24994 | 0.24983 | 0.24984 |
| Offset, limit 20 nA (extracted) | -10.8 nA | -14.9 nA | -2.0 nA |

## ocb2

ocb2 is drawn by `layout/ocb2.py`, which writes `build/layout/ocb2.gds` and renders `doc/layout_ocb2.png`.

![ocb2 layout](layout_ocb2.png)

The MIM capacitors fill a subcell of their own (`ocb2_caps`) above the devices. It holds 28 unit plates of 44.56 um in four columns on one met3 sheet, which is X. The eight units of Cc lie in the two rows nearest the devices and the 20 units of the X capacitors in the five rows above them. The schematic writes the same units, 32.0 and 80.0 pF at tt. The top plates of Cc are collected on met4 to b at the left, where b's spine arrives, and those of the X capacitors to VSSA at the right, next to the top of the guard ring. The sheet's parasitic to the substrate therefore lands on X and none of it on b. Each top plate is contacted through a 2 um met4 band across its middle (see Design failures, "Ocb2 layout: MIM top plates counted twice").

Below the capacitors, five rows of devices lie between tap strips, which close a ring round each row with the block's guard ring.

| Row | Devices |
|---|---|
| N1 | M1, M1r and M3r side by side in the same orientation, the hold switch, a tap strip, M2 and M3 in common centroid (drain columns A B B A, a dummy finger at each end) and their cascode MC3 beside them |
| N2 | the sinks of MB and MD |
| N3 | MB, Rc, MN1, MD and its header, a tap strip, the power-down NMOS including the vg3 pull-down |
| PH | MP1 and MP2 in common centroid with dummies, the power-down PMOS, the cascodes MISCAS, MRCAS and MR3CAS, the ready detector's PMOS |
| PL | the sources MISRC, MRSRC and MR3SRC side by side, each under its cascode |

PH and PL share one n-well with its own ring of taps. M1 and M1r share a 1.665 um finger at 12:5, the ratio of their currents, and M3r is a single 4.8 um finger next to MC3's 5 um fingers.

Nets run on met2 straps and risers to met3 tracks in the channels between rows, and the nets that span channels run on met4 spines at the left. The rows on the two sides of a channel reach separate groups of tracks, so that risers never cross, and the script stops if metal of two nets comes closer than its spacing. Loop nodes lie between quiet tracks. c, p1 and PD_B each have one track that both rows of the channel between N3 and PH reach, so none of the three needs a spine, and Rc and MB sit at the left across that channel from MP2. vg1 and vg3 are never on neighbouring tracks or spines, because vg3 carries M3's drain signal through MC3's gate capacitance. Side by side they shared 16 fF in an earlier run of the script, and apart they share less than 1 fF. The ports are labelled in the top cell, and so are the inner nets b, c, d, g2, vg1, vg3, p1, s3, ready_b, hmid, isrc, rsrc, r3src and dtop.

Every device's W, L and finger count, Rc's length, the unit plate's side and the unit counts are constants at the top of the script. M2 and M3 are one common-centroid pair drawn from their two constants, and their drains are strapped to IIN and s3 right after the pair is placed, so a larger area or an exchange of M2 and M3 is a change of constants or of those two straps. The capacitor columns set the block's width, and row N1 ends 35 um short of it, which leaves room for a longer pair.

`signoff/ocb2.toml` signs the block off alone at tt, ff_cold_hv (ff, 1.98 V, -40 C, low R and C) and ss_hot_lv (ss, 1.62 V, 85 C, high R and C). Its row is ocb2's own loop margin, from `bench/ocb2_loop.spice`, which biases ocb2 with the bias block, holds IOUT 0.5 V below VDDA near mirror4's input level and breaks the loop at d and at g2 as the chain's loop bench does, at 0 and 10 uA with and without the electrode. Its planted fault draws Cc's plates the other way round, with Cc moved to the upper rows on a met3 sheet of its own so that X's landing still meets the X sheet, and LVS catches it by the MIM's terminal order. The figures below are from `signoff run signoff/ocb2.toml`, which ended SIGNOFF PASS in 20 s, and the net capacitances from `signoff extract signoff/ocb2.toml ocb2`.

| Figure | Value |
|---|---|
| Area (ocb2.area_um2) | 82150 um^2, 193 x 425 um |
| DRC, KLayout and Magic | no violation |
| LVS | 61 devices (47 after merging the parallel units) and 12 ports match |
| Extracted wiring (ocb2.wiring_fF) | 2740 fF |
| Planted fault, Cc's plates swapped | caught by lvs |

| Net | Extracted wiring |
|---|---|
| X (IIN) | 1219 fF, of which 1092 fF to VSSA and 116 fF to b |
| b | 176 fF, of which 116 fF to X |
| c | 17 fF |
| d | 47 fF |
| g2 | 100 fF |
| vg1 | 63 fF |
| vg3 | 65 fF |
| p1 | 24 fF |

The first drawing carried 34 fF on c and 235 fF on b, and the redesigned schematic had estimated 40 fF on c and 60 fF on b before its estimates were removed.

| Loop margin, worst case at each break | tt | ff_cold_hv | ss_hot_lv |
|---|---|---|---|
| Schematic, d and g2 | 65.9, 66.8 deg | 64.4, 61.5 deg | 62.8, 63.8 deg |
| Extracted, d and g2 | 65.7, 66.5 deg | 64.4, 60.1 deg | 62.6, 63.8 deg |

The schematic row is `signoff sim signoff/ocb2.toml ocb2_loop --corner tt,ff_cold_hv,ss_hot_lv --schematic`, and the extracted row the same without `--schematic`.

In the chain, with ocb2 extracted and mirror4 as its schematic, the figures below are from `signoff sim` of fe_rin, ocb_loop and path_dc at the five corners, and of pd at ff_hot. They were taken on the drawing that still held the power-down hold stack (row PS), before the hold moved onto a copy of IREF. That change moved the block's own loop margins above by at most 0.3 degree and the power-down current to 74.3 nA, and the README gives the chain's figures on the present drawing. Each figure is the worst over the input currents and over VHOLD of 0.30, 0.35 and 0.45 V (the rows rin_vhold, ocb_pm_vhold and inl_path_vhold). The schematic column is the same with `--schematic`, on the schematic without estimated wire loads.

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
