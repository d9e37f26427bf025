# Speed and area study

The first drawn CPL cells ran at 0.41 (MAJ3) and 0.20 (T_3^5) of the rate of their kit references in routed rings, and `cot_maj3_1` took twice the area of the kit's NOT MAJ3. This study varies the cells' sizes and layouts, measures every variant in the same rings as the kit's own cells, and adopts the fastest variant of each cell that still writes its latch at the skewed corner and passes its swing and truth rows.

## Method

`make study` reads the variants from `benches/study.toml`. For each variant it writes the stick file with the variant's row widths, the schematic with the same sizes, compiles the layout and extracts it with `signoff extract`, which also runs LVS against that schematic. Every figure in the tables comes from the extracted netlists.

| Figure | How it is measured |
|---|---|
| Area | sites of the stick file x 0.48 um x 2.94 um; the kit reference's cells from the kit's LEF |
| Stage delay | a ring of seven stages of the cell, with the side inputs of its ring in the test block, 4.60 fF of wire on every net between and inside stages (the mean of the routed test block's nets), enabled 5 ns after a 1 ns supply ramp; the period over 14 |
| First and last input | the live input of the ring is the cell's first column (A) or its last (C for MAJ3, E for T_3^5, B for XOR2) |
| Energy | supply energy of a period over 14, with A live: the energy of one stage transition, its output wire included |
| sf runs | the rings from both inputs run at least 6 cycles at sf, 1.08 V, -40 C, after a supply ramp with the enable held low |
| sf latch write margin | the factor by which both latch pMOS can be widened before a write through the first input, from every side state in which it decides the output, takes more than 10 ns at sf, 1.08 V, -40 C |
| Swing and truth | the library's `swing` and `truth` rows for that cell, run by `signoff run` with the variant in the cell's place |

A last-column pair with both rails low switches no pass device, so a side input cannot stop a ring from its last input. Every CPL ring therefore closes through one `cot_maj3_1` stage (live A, enable on B, C low), whose rise and fall delays are measured in the same transient and taken out of the period, and whose supply is kept out of the energy. A kit reference ring is seven stages of the mapped complement, enabled through the same side input, with every inner net carrying the same wire.

The slow corners' transients are sized from the tt period, and run only on layouts that pass the kit's DRC. A write run that stops on a time-step failure counts as a failed write, never as a pass.

The adopted variant of each cell is the one with the least stage delay from the first input at tt among those whose layout passes DRC, whose rings run at tt, ss and sf, whose swing and truth rows pass and whose drawn latch writes within the window at sf. A variant can also be held back by a finding from outside the study, which its row states.

The variants are these. Every width is in um, and a variant not named for a size keeps pass 0.69, latch 0.30, output nMOS 0.40 and output pMOS 0.60.

| Variant | What changes |
|---|---|
| pass 0.40 | the first drawn cell, pass devices 0.40 wide with the complement gates contacted just above them |
| pass 0.69, pass 0.55 | pass devices across the whole nMOS band, or 0.55, with the gate contacts moved above the band |
| latch 0.22, latch 0.40 | both latch pMOS |
| output pMOS 0.70, output pMOS 0.75, output 0.55 and 0.75 | the output inverters, skewed toward the rising output that starts the next stage |
| input first | the first column's four transistors removed and its nodes taken from the A pair itself, as the paper draws it; A and A_N then drive the pass network |
| two rows | the true rail in the nMOS band and the complement rail in an upper nMOS row under a stepped NWell, node for node on shared gates (design review N1 to N7) |

The output pMOS of the one-row cells and the latch can be varied by the row widths of the stick file alone. The input-first and two-row layouts were drawn as their own stick files in `cells/study/`.

## Results

RESULTS

## Checks of the method

CHECKS

## What is adopted

| Cell | Adopted variant | Area (um2) | tt stage from the first input (ps) | Faster kit reference (ps) | Rate ratio |
|---|---|---|---|---|---|
| `cot_maj3_1` | output pMOS 0.70, one row | 46.57 | 190.3 | 160.5 (NOT MAJ3, delay map) | 0.84 |
| `cot_th35_1` | output pMOS 0.70, one row | 88.91 | 397.1 | 177.8 (NOT T_3^5, delay map) | 0.45 |
| `cot_xor2_1` | output pMOS 0.70 | 29.64 | 145.0 | 114.1 (`sg13g2_xor2_1`) | 0.79 |

Every adopted cell has pass devices 0.69 um wide, a 0.30 um latch and output inverters of 0.40 um nMOS and 0.70 um pMOS. Widening the pass devices from 0.40 um to the whole band gave most of the gain (MAJ3 303.2 to 197.6 ps, T_3^5 617.8 to 402.5 ps, XOR2 205.1 to 151.9 ps), and skewing the output inverters toward the rising output gave a few percent more. The narrower latch was as fast, but a 0.22 um latch cannot hold a contact (Cnt.c), and 0.75 um output pMOS bring the gate poly too close to the active (Gat.d), so neither is drawable with this template.

The two-row layouts are the fastest and smallest variants of MAJ3 (172.2 ps, 29.64 um2) and T_3^5 (284.1 ps, 49.39 um2, under the NOT T_3^5 area map's 83.4 um2). They pass DRC, LVS, abutment and the LEF check, but OpenROAD's detailed route of the test block left 365 Metal2 spacing violations and shorts at their pins, and the MAJ3 ring 105, because their Metal2 stubs and drops leave the router no clear vertical track out of a pin. They are held back until a layout keeps such a track free at every pin (design review D5).

The input-first variants are slower from A (MAJ3 246.1 ps, XOR2 183.7 ps), because the driving stage then pushes its current through the pass network into the latch, and they are faster only from the last input. The plan keeps such a variant only if its Liberty still predicts its ring within 10%, and since it lost on rate that was not tried.

The routed rings of `signoff/rings.toml` on the adopted cells give the rate on the test block's own wiring, where each rail of a one-row ring carries 9 to 13 fF: 0.59 (MAJ3), 0.31 (T_3^5) and 0.43 (XOR2) of the kit reference rings at tt, up from 0.41, 0.20 and 0.32 (README, section Rings).

## Restoration after three devices

`make restore` compares the schematic `cot_th35_1` with a variant that adds a pMOS latch on the three node pairs after the third device, from A with B = C = 1 and D = E = 0, a 50 ps input slew and 4 fF on each output. At the adopted sizes the full chain is still the faster one, so `cot_th35_1` keeps its five-deep chain. The restored variant was run as a schematic only and was not drawn.

| Netlist | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|
| full chain | 220.3 | 286.3 | 349.4 | 462.1 |
| latch after three devices | 249.2 | 292.3 | 396.9 | 475.0 |

## Still short

No adopted cell reaches the kit reference's rate, and the T_3^5 area stays above the kit reference's. These stand in `signoff/pending` with their figures: the study rates of MAJ3 and T_3^5 (`study:maj3_rate`, `study:th35_rate`), the T_3^5 area (`study:th35_area`), the two-row layouts that do not route (`study:two_rows`), and the routed ring rates (`miss:rings:maj3_rate`, `miss:rings:th35_rate`). Only the two-row MAJ3 comes near the rate (0.93 of the delay map's, 1.11 of the area map's), and only the two-row T_3^5 meets the area.
