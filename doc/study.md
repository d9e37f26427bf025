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

The slow corners' transients are sized from the tt period, and a run that stops on a time-step failure counts as a failed write, never as a pass.

## Results

RESULTS

## Checks of the method

CHECKS

## What is adopted

ADOPTED

## Restoration after three devices

RESTORE

## Still short

SHORT
