# cotally

cotally is a cell library for IHP SG13G2 on a dense 7-track row (2.94 um, site `cotally7t` of 0.48 x 2.94 um). It carries complementary pass-transistor (CPL) threshold gates after *Practical Low-Cost CPL Implementations of Threshold Logic Functions* (sections 3 and 4), the template cells around them, and the test structures that measure their toggle rate on silicon. Its question for arithmetic teams is whether these gates are worth adopting at 1.2 V.

Each threshold cell is described by its vector `[w1..wn; T]` in `cells/library.toml`. The steering network, the schematic netlist and the Liberty function follow from the vector, while the layout is drawn apart from a stick diagram in `cells/{cell}.stick`. The template numbers (rails, NWell and pSD edges, device zones, tap policy) live once in `spec/template.toml`.

## Commands

You need the tools of the machine: KLayout, Magic, Netgen, ngspice and the sign-off command `signoff`. Python 3.11 is taken from the machine, and the Makefile makes two virtual environments from pinned requirements.

| Command | What it does |
|---|---|
| `make` | builds every view into `build/`: netlists, layouts, LEF, extracted netlists, tables at tt and ss, Liberty, Verilog, the routed test block, the kit reference maps and tables, and the equal-load comparison |
| `make check` | builds, runs the unit tests (`.venv/bin/python -m pytest -q tests`), then `signoff run signoff/cotally.toml` and `signoff run signoff/rings.toml` |
| `make views` | copies the built netlists, LEF, Liberty, Verilog and reference maps over the committed ones, after you change a cell |
| `make reference` | maps the complement of each threshold function onto the kit's cells with Yosys and ABC, once for area and once for delay, into `build/reference/`, and prints each map's area and latest arrival |
| `make kit` | extracts the kit cells that the references use with `signoff extract` and characterises them on a 3 x 3 grid at tt and ss into `build/kit/lib/` |
| `make rings` | places and routes each CPL cell's ring and each kit reference ring alone, over two rows, two rings at a time |
| `make compare` | writes the equal-load tables of every cell beside its kit reference into `build/compare/equal_load.md` |
| `make restore` | compares the full chain of `cot_th35_1` with a variant restored after three devices, at ss (`--corner tt` for tt) |
| `make dense` | places and routes a dense 8 x 8 dual-rail multiplier of the library's cells once for each router seed in `SEEDS` (1 2 3) and prints each seed's detailed-route violations and wire; run by hand |
| `python -m cotally.pin_access CELL ...` | places each cell in R0, MX, MY and R180 with a net on every signal pin, runs OpenROAD's pin access, and names any pin and orientation without an access point |
| `make study` | builds and extracts every variant of `benches/study.toml`, runs its rings, latch write and swing and truth rows, then runs the library cells and kit references from every input, and writes `build/study/study.md`, `build/study/inputs.md` and `build/study/ring_inputs.toml` (see `doc/study.md`) |

CI runs `bash .ci/run`, which calls `make check` and prints `signoff/pending`. Each stage logs its wall time. The table gives the stages of two clean-clone runs of `.ci/run` with an empty HOME, held to two cores with `taskset -c 0,1` (so `nproc` and every worker count read 2), beside their budgets in *cotally architecture* (section Build and CI). The run of commit 98887a0 has the two-row `cot_maj3_1` and `cot_th35_1` and the study's side states in the CPL rings, and the run of commit 5c098ff is the one before them. Both ended with `SIGNOFF PASS` for the cells and `SIGNOFF OPEN` for the rings, whose open rows stand in `signoff/pending`. The ring lines are budgeted for about 15 rings, and the library has 6.

| Stage | Budget on 2 cores | 2 cores, commit 5c098ff | 2 cores, commit 98887a0 |
|---|---|---|---|
| installs (the two virtual environments) | 2 min | 47 s | 46 s |
| netlists, layouts, LEF, extraction and maps | 3 min | 16 s | 11 s |
| characterisation at tt and ss: library cells, then kit cells | 12 min | 243 s + 54 s | 276 s + 54 s |
| place and route of the test block | 5 min | 131 s | 66 s |
| place and route of the rings | 9 min for about 15 (36 s a ring) | 382 s for 6 | 203 s for 6 |
| equal-load comparison | (slack) | 14 s | 13 s |
| unit tests | 2 min | 20 s | 57 s |
| `signoff run` of the cells | 8 min | 373 s | 301 s |
| `signoff run` of the rings | 11 min for about 15 (44 s a ring) | 324 s | 241 s |
| whole `.ci/run` | 60 min | 1611 s | 1276 s |

The ring place-and-route time is the span from the block's end to the last ring's end, read from the files' times, because the two flows at a time log their own stages. In the run of commit 98887a0 every stage stays inside its line and the ring lines inside a 6-ring share of them (34 s and 40 s a ring). The unit tests now run OpenROAD's pin access on five cells. Without the KLU solver, the rings' sign-off of commit 12446fb took 676 s on 2 cores, 429 s and 392 s of which went to the kit T_3^5 ring at tt and ss, and the whole `.ci/run` 2137 s.

The characteriser was made about three times faster before the kit references joined it. Before, every transient was capped at 4 ps a step, so the settle windows (1.5 ns plus 40 ps a fF after each edge, twice that at ss) set the number of time points. Now the solver's own error control places the steps with a tighter tolerance (reltol 1e-5), the cap is 30 ps or 0.5 ns a pF of load, whichever is larger, and the integration is trapezoidal. These profiles come from the characteriser's own `profile` lines, in two runs of `python -m cotally.characterise --jobs 2` on the same extracted netlists, the one before on cores 0 and 1 with the settings of commit 7d8cac8 and the one after on cores 2 and 3 with those of commit db7945a, side by side:

| Cell and corner | Transients | Time points a transient, before and after | Seconds a transient, before and after |
|---|---|---|---|
| `cot_th35_1` at tt | 280 (30 side-state scans and 10 grids of 25) | 1697, 318 | 1.67, 0.64 |
| `cot_th35_1` at ss | 280 | 3016, 434 | 2.64, 0.69 |
| `cot_inv_1` at tt | 25 (one grid) | 1759, 286 | 0.09, 0.03 |
| `cot_inv_1` at ss | 25 | 3117, 426 | 0.18, 0.05 |

The six cells with logic took 883 s before and 266 s after, 3.3 times faster. `python -m cotally.compare` read the tables of the two runs, and of a run in between with the step cap and tolerance but still with Gear integration (301 s, taken while other cores were busy). No entry moved by more than 3%, against the 5% or 2 ps that `arcs` allows.

| Change | Worst delay change | Largest delay change in ps | Worst slew change | Largest slew change in ps |
|---|---|---|---|---|
| step cap by load and reltol 1e-5 | 1.38% (0.22 ps) | 3.09 ps (0.39%) | 2.82% (0.46 ps) | 1.87 ps (1.29%) |
| trapezoidal integration | 0.41% (0.45 ps) | 2.28 ps (0.21%) | 1.25% (0.57 ps) | 1.22 ps (0.83%) |
| both | 1.57% (0.25 ps) | 1.67 ps (0.14%) | 2.89% (0.26 ps) | 1.74 ps (0.39%) |

The committed Liberty was rebuilt with the new characteriser, and `arcs` passed all 319 of its items on it. The characteriser prints a line as each cell and corner finishes, and a profile line for each at the end.

The project's sign-off is `signoff`, a tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, which is the state of the library until every cell, bench and fault of the plan is built.

## Views

| View | Source | Made by | Where |
|---|---|---|---|
| Schematic netlist | `cells/library.toml` | `src/cotally/netlist.py`, Hdl21 7.0.0 with ihp-hdl21 7.0.0 in `.venv-hdl21` | `spice/{cell}.spice`, committed |
| Layout | `cells/{cell}.stick` | `src/cotally/stick.py` with klayout.db | `build/gds/{cell}.gds`, not committed |
| LEF | the layout | `src/cotally/lef.py` | `lef/{cell}.lef` and the site in `lef/cotally7t.lef`, committed |
| Extracted netlist | the layout | `signoff extract signoff/cotally.toml` | `build/extracted/`, not committed |
| Liberty | the extracted netlist | `src/cotally/characterise.py` (ngspice) and `src/cotally/liberty.py` | `lib/cotally_typ_1p20V_25C.lib`, `lib/cotally_slow_1p08V_125C.lib`, committed |
| Verilog with specify | the cell list and the typical Liberty | `src/cotally/verilog.py` | `verilog/cotally.v`, committed |
| Kit reference maps | the threshold vectors | `src/cotally/reference.py`, Yosys and ABC | `reference/{cell}_ref_area.v` and `reference/{cell}_ref_delay.v`, committed |
| Kit reference tables | the kit cells' `signoff extract` netlists | `src/cotally/characterise.py --kit` and `src/cotally/kit.py` | `build/kit/lib/`, not committed |

Hdl21 and ihp-hdl21 installed from PyPI, so no fallback writer is used. The characteriser runs ngspice in batch mode with one thread a run and as many runs at once as there are cores, each in its own folder under `build/char/runs/`. It uses the kit's thresholds (delay at 50%, slew from 20% to 80%), a straight input ramp and a 5 x 5 grid of input slew (15 ps to 1.3 ns) and load (1 fF to 100 fF). Both edges of an arc share one transient and all grid points share one run, and an arc with several sensitising side states takes the slowest, found by a one-point scan. The characteriser switches both rails of an input pair together, so that they always hold the opposite levels that `legal` in `signoff/cotally.toml` requires. A CPL cell's own output pair does not switch together, because its rising rail leads. Where one CPL cell drives another, an output that follows a falling true pin moves on the complement's earlier rise, well before its arc. An output that follows a rising true pin moves later than its arc, because the late falling complement fights it: one stage driven with the lag of its routed ring ran 6.1% to 13.7% slower than with both rails together, which the tables match within 1% (section Prediction, from `signoff run signoff/rings.toml` on commit fa19c39). With these tables, hold checks on such paths are optimistic, and so can be setup checks on paths of rising rails. The Verilog function of a threshold cell is a weighted sum against its threshold, written from the vector alone, and each specify delay is the middle entry of its Liberty table. `signoff` holds each committed view equal to the one just built (`rebuilt`). The stick format is described in `doc/stick_format.md`, and the plan's review with the cover of each finding in `doc/design_review.rst`.

## Cells

| Cell | Function | Inputs | Outputs | Sites | Area (um2) | Kit reference | Kit area (um2) |
|---|---|---|---|---|---|---|---|
| `cot_inv_1` | inverter | A | Y | 3 | 4.23 | `sg13g2_inv_1` | 5.44 |
| `cot_buf_1` | buffer | A | Y | 5 | 7.06 | `sg13g2_buf_1` | 7.26 |
| `cot_tie` | constant outputs | | HI, LO | 3 | 4.23 | `sg13g2_tiehi` and `sg13g2_tielo` | 14.52 |
| `cot_tap` | well and substrate ties | | | 3 | 4.23 | | |
| `cot_fill_1`, `cot_fill_2`, `cot_fill_4` | fill | | | 1, 2, 4 | 1.41, 2.82, 5.64 | `sg13g2_fill_1`, `_2`, `_4` | 1.81, 3.63, 7.26 |
| `cot_maj3_1` | CPL T_2^3 with pMOS latch, [1,1,1;2] | A, B, C and their `_N` | Y, Y_N | 25 | 35.28 | Yosys and ABC map of NOT MAJ3 | 21.77 |
| `cot_th35_1` | CPL T_3^5 with pMOS latch, [1,1,1,1,1;3] | A to E and their `_N` | Y, Y_N | 41 | 57.86 | Yosys and ABC map of NOT T_3^5 | 83.42 |
| `cot_xor2_1` | CPL XOR2 on Y and XNOR2 on Y_N, pMOS latch | A, B and their `_N` | Y, Y_N | 21 | 29.64 | `sg13g2_xor2_1` and `sg13g2_xnor2_1` | 29.03 |

The cotally areas are the `CELL.area_um2` figures of `signoff run signoff/cotally.toml` on this commit. The kit areas are the SIZE lines of the kit's `sg13g2_stdcell.lef`, summed where two cells make the reference, and the threshold references are the areas that `make reference` printed on this commit (Yosys 0.69 and ABC mapping NOT f onto the kit's typical Liberty). NOT MAJ3 maps to `sg13g2_a21o_1` and `sg13g2_o21ai_1` (21.77 um2) and NOT T_3^5 to seven cells (83.42 um2).

Every pass device of the CPL cells is 0.69 um wide, the whole nMOS band, and the output pMOS are 0.70 um, as `doc/study.md` chose. `cot_maj3_1` and `cot_th35_1` have two nMOS rows under a stepped NWell: the true rail in the nMOS band and the complement rail in a second nMOS row above it, node for node on shared gates, with the latch and the output inverters beside them in the template's own rows. Every gate pin's contact sits at a strip end in one pin row between the nMOS rows, beside a vertical track that holds none of the cell's Metal2. The steering nodes run on Metal3 straps on the six horizontal tracks inside the cell, three a row, reached through Metal2 drops on tracks that no pin uses. Three lines a row hold no order of the T_3^5 straps, because two straps on one line cannot end on neighbouring tracks, so `cot_th35_1` splits its strips at four columns that repeat the node before them on Metal1 and take no drop, and those columns' tracks carry the pins of C, D and D_N. Every pin of both cells offers OpenROAD at least one Via1 on a free track in all four orientations. `cot_xor2_1` keeps its one-row layout, drawn before this pin-access rule: the complement gates are contacted on a Metal1 line just above the band and the true gates on poly straps above that, the steering nodes run on Metal1 tracks reached through Metal2 drops and on a Metal3 strap, and gaps between the devices leave its pins a Via1 clear of the cell's Metal2. All own Metal2 and Metal3 is declared as OBS. The rule is described in `doc/stick_format.md` (section Pin access), and the one-row `cot_maj3_1` and `cot_th35_1` and the earlier two-row layouts stay in `cells/study/` with their figures in `doc/study.md`.

Dual-rail inputs and outputs come in pairs `X` and `X_N`, and the two inputs of a pair must settle to opposite levels. A CPL output pair may drive an input pair directly. Its rising rail leads, so both inputs are high together for part of every edge: at the stage inputs of the routed rings the falling rail crosses mid-supply 75 to 274 ps after the rising one (section Prediction, from `signoff run signoff/rings.toml` on commit fa19c39). The CPL cells have no restoring stage and a chain as deep as their inputs (3 for `cot_maj3_1`, 5 for `cot_th35_1`, 2 for `cot_xor2_1`). `cot_th35_1` keeps its five-deep chain because a variant with a pMOS latch on the three node pairs after the third device was slower. `make restore` simulates both schematic netlists from A with B = C = 1 and D = E = 0, a 50 ps input slew and 4 fF on each output, with the characteriser's solver settings, and printed these A to Y delays at the adopted sizes (pass 0.69 um, latch 0.30 um, output pMOS 0.70 um) in the build of commit bef5261:

| Netlist | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|
| full chain | 220.3 | 286.3 | 349.4 | 462.1 |
| latch after three devices | 249.2 | 292.3 | 396.9 | 475.0 |

Their latch nets `P` (p(n,T)) and `Q` (q(n,T)) are labelled in the layout for benches. Cells are tapless, so `cot_tap` must close both ends of every row and stand at most every 40 um inside it, which keeps every active within 20 um of a tie.

## Kit references at equal load

Each CPL cell is compared with the kit's own cells at the same input slew and load. The reference of `cot_inv_1` is `sg13g2_inv_1`, of `cot_buf_1` `sg13g2_buf_1`, and of `cot_xor2_1` `sg13g2_xor2_1` (its area adds `sg13g2_xnor2_1`, which gives Y_N). For `cot_maj3_1` and `cot_th35_1`, `make reference` maps the complement of the function (NOT MAJ3, NOT T_3^5) onto the kit's typical Liberty twice with Yosys and ABC. The area map is Yosys's own flow. The delay map collapses the function first and maps it with `map -D` at 80% of the area map's latest arrival, which OpenSTA takes from the kit's typical Liberty at 50 ps and 4 fF. `make reference` printed these on the commit that added the maps:

| Reference | Area (um2) | Latest arrival, kit Liberty (ps) | Cells |
|---|---|---|---|
| NOT MAJ3, area map | 21.77 | 160.3 from A | `sg13g2_a21o_1`, `sg13g2_o21ai_1` |
| NOT MAJ3, delay map | 30.84 | 177.1 from B | `sg13g2_a21o_1`, `sg13g2_nand2_1`, `sg13g2_or2_2` |
| NOT T_3^5, area map | 83.42 | 458.7 from A | `sg13g2_a21o_1`, `sg13g2_a22oi_1`, 2 x `sg13g2_and2_1`, `sg13g2_or3_1`, 2 x `sg13g2_xor2_1` |
| NOT T_3^5, delay map | 97.98 | 296.7 from E | 13 cells of 6 kinds (`reference/cot_th35_1_ref_delay.v`) |

The delay map of NOT MAJ3 came out slower than the area map, so the area map is the faster MAJ3 reference. Every kit cell of these references is extracted by `signoff extract` and characterised by the project's characteriser on a 3 x 3 grid (15, 50 and 150 ps, 4, 12 and 35 fF) at tt and ss, into `build/kit/lib/`. These tables serve the comparison only and are not a signed-off Liberty.

`make compare` then times every side in OpenSTA from its own tables, the cotally cell from the library's Liberty and the kit reference from the kit tables. A mapped reference is never placed on its own, so every inner net carries its pins and the mean wire of the routed test block's nets (2.60 fF over 59 nets of `6_final.spef`, with the rings placed over two rows). The same command simulates each side once from A on its extracted netlists, with these side inputs: B = 1, C = 0 for MAJ3, B = C = 1 and D = E = 0 for T_3^5, and B = 1 for XOR2. That transient gives the column "A simulated" and the energy, which is the supply energy of one output transition, averaged over rise and fall, less the CV2 of the loads it charges. Every output of a cotally cell carries the load, because a dual-rail consumer loads both rails.

The tables take each arc in its slowest side state, and OpenSTA takes the longest path from each input whether or not the side inputs sensitise it. A table delay can therefore read above the simulated one. The T_3^5 area map reads twice its simulated delay from A, because its path through the two `sg13g2_xor2_1` cells is not sensitised with B = C = 1 and D = E = 0. The NOT MAJ3 area map's delay from A is held against its transient by the unit tests at tt and 4 fF, where the tables read 0.8% (rise) and 9.0% (fall) above it. At 12 fF the fall reads 11.5% (tt) and 12.4% (ss) above, which stands in `signoff/pending` as a miss, because the tables take the B1 arc of `sg13g2_o21ai_1` with one of A1 and A2 off while both are on in this path.

At equal load and the adopted sizes, `cot_maj3_1` is faster than the NOT MAJ3 maps on its rising output and slower on its falling one, and `cot_th35_1` stays well behind the delay map from A, which is that map's fastest input. From A at tt and 4 fF, the two-row `cot_maj3_1` takes 139 ps (rise) and 219 ps (fall) against 162 and 161 ps for the NOT MAJ3 area map and 148 and 126 ps for the delay map (the one-row cell took 155 and 238 ps), and the two-row `cot_th35_1` takes 251 and 378 ps against 147 and 132 ps for the NOT T_3^5 delay map (the one-row cell took 323 and 496 ps). Before the study, the first drawn cells took 251 and 353 ps (MAJ3) and 552 and 718 ps (T_3^5). These figures and the tables below come from `make compare` in the build of commit e54e4ac. A is the slowest input of the CPL cells but not of the maps, so the rates are compared input by input in the study and the rings.

Input slew 50 ps, every inner net of a kit map loaded with 2.60 fF (the mean of 59 routed nets of the test block).

tt, 4 fF on each output

| Cell | Area (um2) | Worst input | Rise (ps) | Fall (ps) | A rise (ps) | A fall (ps) | A simulated rise/fall (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| cot_inv_1 | 4.23 | A | 42.3 | 39.2 | 42.3 | 39.2 | 42.3/39.3 | 1.51 |
| sg13g2_inv_1 | 5.44 | A | 41.2 | 38.4 | 41.2 | 38.4 | 41.2/38.4 | 1.61 |
| cot_buf_1 | 7.06 | A | 73.0 | 76.3 | 73.0 | 76.3 | 73.0/76.3 | 4.74 |
| sg13g2_buf_1 | 7.26 | A | 69.0 | 71.4 | 69.0 | 71.4 | 69.0/71.4 | 5.63 |
| cot_xor2_1 | 29.64 | A | 121.2 | 190.2 | 121.2 | 190.2 | 114.7/190.2 | 18.83 |
| sg13g2_xor2_1 | 29.03 | A | 102.2 | 103.9 | 99.8 | 103.9 | 78.2/62.8 | 4.06 |
| cot_maj3_1 | 35.28 | A | 138.8 | 218.8 | 138.8 | 218.8 | 138.8/218.8 | 18.42 |
| NOT MAJ3, area map | 21.77 | A | 162.0 | 161.2 | 162.0 | 161.2 | 160.7/148.0 | 14.69 |
| NOT MAJ3, delay map | 30.84 | B | 167.0 | 154.3 | 148.1 | 126.3 | 146.8/124.9 | 13.25 |
| cot_th35_1 | 57.86 | A | 251.3 | 377.7 | 251.3 | 377.7 | 245.6/373.5 | 26.87 |
| NOT T_3^5, area map | 83.46 | A | 481.3 | 448.7 | 481.3 | 447.2 | 232.6/222.0 | 58.26 |
| NOT T_3^5, delay map | 97.98 | C | 327.9 | 339.0 | 146.9 | 132.4 | 146.2/132.1 | 15.21 |

tt, 12 fF on each output

| Cell | Area (um2) | Worst input | Rise (ps) | Fall (ps) | A rise (ps) | A fall (ps) | A simulated rise/fall (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| cot_inv_1 | 4.23 | A | 66.7 | 58.8 | 66.7 | 58.8 | 66.7/58.8 | 1.65 |
| sg13g2_inv_1 | 5.44 | A | 63.7 | 56.7 | 63.7 | 56.7 | 63.7/56.6 | 1.76 |
| cot_buf_1 | 7.06 | A | 97.9 | 97.3 | 97.9 | 97.3 | 97.9/97.3 | 4.86 |
| sg13g2_buf_1 | 7.26 | A | 92.0 | 90.7 | 92.0 | 90.7 | 92.0/90.7 | 5.81 |
| cot_xor2_1 | 29.64 | A | 160.0 | 229.5 | 160.0 | 229.5 | 153.1/229.5 | 18.99 |
| sg13g2_xor2_1 | 29.03 | B | 148.3 | 126.1 | 147.2 | 126.1 | 125.1/96.7 | 4.12 |
| cot_maj3_1 | 35.28 | A | 180.8 | 258.0 | 180.8 | 258.0 | 180.8/258.0 | 18.59 |
| NOT MAJ3, area map | 21.77 | A | 189.5 | 195.2 | 189.5 | 195.2 | 188.7/175.0 | 14.91 |
| NOT MAJ3, delay map | 30.84 | B | 189.5 | 187.5 | 170.7 | 159.5 | 170.1/159.0 | 13.42 |
| cot_th35_1 | 57.86 | A | 306.1 | 418.0 | 306.1 | 418.0 | 299.9/413.6 | 27.02 |
| NOT T_3^5, area map | 83.46 | A | 528.1 | 482.2 | 528.1 | 480.8 | 269.2/256.5 | 58.08 |
| NOT T_3^5, delay map | 97.98 | C | 350.5 | 372.2 | 169.5 | 165.7 | 171.5/166.6 | 15.40 |

ss, 4 fF on each output

| Cell | Area (um2) | Worst input | Rise (ps) | Fall (ps) | A rise (ps) | A fall (ps) | A simulated rise/fall (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| cot_inv_1 | 4.23 | A | 55.3 | 51.5 | 55.3 | 51.5 | 55.3/51.5 | 1.31 |
| sg13g2_inv_1 | 5.44 | A | 53.7 | 50.2 | 53.7 | 50.2 | 53.7/50.2 | 1.39 |
| cot_buf_1 | 7.06 | A | 106.2 | 110.3 | 106.2 | 110.3 | 106.3/110.3 | 3.88 |
| sg13g2_buf_1 | 7.26 | A | 99.4 | 102.8 | 99.4 | 102.8 | 99.5/102.8 | 4.66 |
| cot_xor2_1 | 29.64 | A | 184.5 | 303.3 | 184.5 | 303.3 | 174.4/303.3 | 15.15 |
| sg13g2_xor2_1 | 29.03 | A | 153.2 | 158.4 | 148.9 | 158.4 | 115.3/93.0 | 3.40 |
| cot_maj3_1 | 35.28 | A | 216.3 | 352.0 | 216.3 | 352.0 | 216.4/352.1 | 14.83 |
| NOT MAJ3, area map | 21.77 | A | 247.8 | 252.9 | 247.8 | 252.9 | 246.0/231.2 | 11.92 |
| NOT MAJ3, delay map | 30.84 | B | 256.9 | 241.1 | 226.3 | 191.9 | 224.8/190.0 | 10.76 |
| cot_th35_1 | 57.86 | A | 405.8 | 617.7 | 405.8 | 617.7 | 396.2/611.3 | 21.64 |
| NOT T_3^5, area map | 83.46 | A | 766.2 | 714.6 | 766.2 | 712.0 | 363.6/349.8 | 47.09 |
| NOT T_3^5, delay map | 97.98 | C | 516.0 | 537.3 | 223.2 | 199.7 | 225.6/201.2 | 12.37 |

ss, 12 fF on each output

| Cell | Area (um2) | Worst input | Rise (ps) | Fall (ps) | A rise (ps) | A fall (ps) | A simulated rise/fall (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| cot_inv_1 | 4.23 | A | 93.5 | 83.8 | 93.5 | 83.8 | 93.5/83.7 | 1.40 |
| sg13g2_inv_1 | 5.44 | A | 88.9 | 80.1 | 88.9 | 80.1 | 88.9/80.2 | 1.51 |
| cot_buf_1 | 7.06 | A | 145.2 | 144.8 | 145.2 | 144.8 | 145.3/144.8 | 3.98 |
| sg13g2_buf_1 | 7.26 | A | 135.4 | 134.5 | 135.4 | 134.5 | 135.5/134.5 | 4.79 |
| cot_xor2_1 | 29.64 | A | 245.2 | 368.2 | 245.2 | 368.2 | 234.7/368.2 | 15.28 |
| sg13g2_xor2_1 | 29.03 | B | 225.3 | 194.3 | 223.4 | 194.3 | 188.8/149.1 | 3.45 |
| cot_maj3_1 | 35.28 | A | 282.3 | 416.6 | 282.3 | 416.6 | 282.3/416.6 | 14.97 |
| NOT MAJ3, area map | 21.77 | A | 290.2 | 309.8 | 290.2 | 309.8 | 289.0/275.6 | 12.08 |
| NOT MAJ3, delay map | 30.84 | C | 292.4 | 296.4 | 262.1 | 247.3 | 261.2/246.2 | 10.90 |
| cot_th35_1 | 57.86 | A | 492.5 | 683.9 | 492.5 | 683.9 | 482.2/677.2 | 21.80 |
| NOT T_3^5, area map | 83.46 | A | 839.9 | 770.3 | 839.9 | 767.7 | 421.2/406.9 | 46.96 |
| NOT T_3^5, delay map | 97.98 | C | 551.5 | 592.6 | 259.9 | 255.0 | 265.3/257.9 | 12.51 |

## Rings

Each CPL cell has a ring of seven stages of its own, built as the test block builds it (live input A, the same side inputs and enable), and each kit reference a ring of six stages closed through a `sg13g2_nand2_1` enable stage. Every ring runs through its side's slowest input and side state in the study's rings of every input (`doc/study.md`, section Every input), which `make study` writes into `benches/ring_inputs.toml`, and `src/cotally/rings.py` and `src/cotally/kit_rings.py` read that file:

| Ring | Live input | Side inputs | Kit reference |
|---|---|---|---|
| `cot_maj3_1` | A | B = 1, C = 0 | |
| NOT MAJ3 | C | A = 0, B = 1 | delay map |
| `cot_th35_1` | A | B = D = 1, C = E = 0 | |
| NOT T_3^5 | C | A = 0, B = 1, D = 1, E = 0 | delay map |
| `cot_xor2_1` | A | B = 1 | |
| `sg13g2_xor2_1` | B | A = 0 | the kit cell |

`sg13g2_xor2_1` does not invert with A = 0, so the NAND2 is the only inverting stage of its ring. The CPL rings cross their rails where a stage does not invert, and the XOR2 ring closes through a `cot_maj3_1` enable stage.

`make rings` places and routes each ring alone, the CPL rings on the cotally platform (`build/rings/`) and the kit rings on the kit's own platform (`build/kit_rings/`), two rings at a time on half the cores each. `flow/designs/place_loop.tcl` fixes the stages in loop order over two rows that share a rail before global placement: the lower row runs out and the row above runs back, so every stage stands beside the stage it drives and the loop closes across the rail. Each cell is turned so that its outputs face the next stage's inputs where its LEF symmetry allows. The test block places its three rings with the same script, each ring in a row pair between spare rows, so the standalone ring is the ring on silicon. Each ring bench prints the routed wire of its stage nets from its own `6_final.spef` beside the same nets in the block's, and the `wire` rows hold the two means within 0.5 fF, which moves a CPL stage by about 2.5 ps.

| Ring | Stage nets | Mean wire alone (fF) | Largest alone (fF) | Mean wire in the block (fF) | Largest in the block (fF) |
|---|---|---|---|---|---|
| `cot_maj3_1` | 14 | 0.87 | 2.26 | 0.85 | 1.44 |
| `cot_th35_1` | 14 | 2.81 | 5.80 | 3.13 | 6.45 |
| `cot_xor2_1` | 16 | 0.51 | 1.47 | 0.51 | 1.15 |
| NOT MAJ3 | 19 | 0.70 | 1.55 | | |
| NOT T_3^5 | 79 | 1.37 | 6.67 | | |
| `sg13g2_xor2_1` | 7 | 0.81 | 1.54 | | |

The largest net is the one that the output buffer taps, which global placement puts in a different place in each design. In the build of commit fa19c39, OpenROAD's detailed route ended with 0 violations in the test block, whose routed wire is 1126 um in all (1076 um with the one-row `cot_maj3_1` and `cot_th35_1` in the clean-clone CI run of commit e94945a, and 1818 um in the build of commit 1f5866a, where the rings were placed freely), and 0 in each of the six rings. In the run of commit e94945a the one-row MAJ3 ring carried 1.16 fF a stage net on average, and the folded one-row rings before it 9.45 fF, with rails coupled to each other by up to 10 fF.

A row must hold each half-loop between its taps, because a stage cannot straddle one. OpenROAD's tapcell puts the taps of an inner row 38.88 um apart, the first one 19.20 um in (even rows) or 38.88 um in (odd rows), so `src/cotally/rings.py` widens the rows from the loop share of 0.8 until every half-loop packs between the taps of its own row.

`signoff/rings.toml` judges the six rings with the kit's DRC, LVS against their schematics and extraction (capacitance only, with no wire resistance), and runs `src/cotally/ring_bench.py` on each extracted ring. The CPL rings run at tt (1.2 V, 25 C), ss (1.08 V, 125 C), ff (1.32 V, -40 C) and sf (1.08 V, -40 C), and the kit rings at tt and ss only, because they never reach the die. The bench ramps the supply in 1 ns with the enable held low, enables the ring at 5 ns, and counts its full cycles, which must reach 10. Each transient lasts 11 of the periods that `benches/ring_periods.toml` expects for that ring and corner (about 1.2 times the simulated ones). The bench prints the frequency, the supply energy a period and the stage delay, which is the period over twice the stage count, after the enable stage's own rise and fall delays, measured in the same transient, are taken out where it is another cell. A second run at tt and ff enables each ring from the supply ramp and reports whether it runs, which every ring did. Hold the enables low at power-up all the same, as rings of extracted cells stuck when enabled from a ramp in an earlier trial (design review R12).

These figures come from `signoff run signoff/rings.toml` on commit fa19c39. The rate ratio is the kit ring's stage delay over the cotally ring's, so the cell is faster above 1. The headline is the routed ratio on the slowest inputs, and the study's ratio on the fastest inputs stands beside it, from its rings with 4.60 fF on every net. The target is at least 1 on MAJ3 and T_3^5.

| Cell | Corner | cotally ring (MHz) | Stage delay (ps) | Kit reference ring (MHz) | Stage delay (ps) | Rate ratio, slowest inputs | Study ratio, fastest inputs | Target |
|---|---|---|---|---|---|---|---|---|
| `cot_maj3_1` | tt | 431.9 | 165.4 | 483.9 | 161.5 | 0.98 | 0.96 | missed |
| `cot_maj3_1` | ss | 261.5 | 273.1 | 302.7 | 258.2 | 0.95 | 0.95 | missed |
| `cot_th35_1` | tt | 210.5 | 339.3 | 214.6 | 369.8 | 1.09 | 0.66 | met |
| `cot_th35_1` | ss | 127.0 | 562.3 | 133.9 | 592.1 | 1.05 | 0.65 | met |
| `cot_xor2_1` | tt | 489.7 | 119.8 | 652.7 | 116.4 | 0.97 | 0.85 | none set |
| `cot_xor2_1` | ss | 298.5 | 196.4 | 410.6 | 185.0 | 0.94 | 0.85 | none set |

| Ring | Stage delay at tt, ss, ff, sf (ps) | Energy a period at tt (fJ) |
|---|---|---|
| `cot_maj3_1` | 165.4, 273.1, 111.5, 235.8 | 523 |
| `cot_th35_1` | 339.3, 562.3, 232.3, 500.9 | 818 |
| `cot_xor2_1` | 119.8, 196.4, 80.9, 164.7 | 538 |
| NOT MAJ3, delay map from C | 161.5, 258.2 | 264 |
| NOT T_3^5, delay map from C | 369.8, 592.1 | 572 |
| `sg13g2_xor2_1` from B | 116.4, 185.0 | 184 |

Against the one-row rings through A that came before (commit 91f86a7), the two-row placement took the MAJ3 stage from 297.5 to 183.0 ps and T_3^5 from 596.9 to 407.8 ps at tt, and the two-row cells then took them to 165.4 and 339.3 ps, and the kit rings through their slowest inputs run at 161.5 ps (NOT MAJ3, against 175.6 ps for the area map from A) and 369.8 ps (NOT T_3^5, against 184.2 ps from A). Every latched ring ran at sf and -40 C, where the latch write is hardest.

The XOR2 ring is also disabled while it runs, at four moments a quarter of a period apart, at tt. Its `cot_maj3_1` enable stage forces the loop to one state, which it held at all four moments when judged 8 periods after the disable, and each time it restarted at its period to within 0.01% (`xor2_disable`).

### Prediction

The bench predicts each CPL ring's period from the Liberty file alone (`src/cotally/prediction.py`), following each stage's rising output at the slew and load that the ring gives. The load is the input pins on each net and its routed wire, taken from the extracted ring less the wiring inside the cells, which the tables already carry. Each coupling capacitance of the routed wire counts once on both of its nets, and twice between the two outputs of a stage, which switch the opposite way in the same edge. A unit test works a three-stage ring with stated coupling out by hand and holds the code to it. The ff and sf rows have no prediction until the fast corner is characterised.

As a second simulation, the MAJ3 and XOR2 rings are also built from their cells' own extracted netlists with the routed wire lumped, once with each coupling kept as a capacitor between its two nets and once with every coupling grounded as the prediction counts it. The extracted MAJ3 ring runs at 0.948 (tt) and 0.947 (ss) of the first one's frequency, inside the row's 0.9 to 1.1. The second one is within 0.9% of the first at both corners, so the double count of the rails' coupling holds at ss as well, where the rising rail leads the falling one by more.

| Part of the prediction error | MAJ3 tt | MAJ3 ss | XOR2 tt | XOR2 ss | T_3^5 tt | T_3^5 ss |
|---|---|---|---|---|---|---|
| whole error against the extracted ring | -14.24% | -14.92% | -13.80% | -14.13% | -8.79% | -9.30% |
| extracted ring against the lumped ring, coupling kept | +5.5% | +5.6% | +3.4% | +3.6% | | |
| coupling grounded as the prediction counts it | -0.5% | -0.9% | -0.1% | -0.1% | | |
| the tables against the lumped ring with grounded coupling | -9.07% | -9.34% | -10.81% | -10.94% | | |
| falling rail's lag behind the rising one at a stage's inputs | 90 ps | 152 ps | 75 ps | 129 ps | 163 ps | 274 ps |
| one stage's rising output with that lag, against both rails together | +10.3% | +13.7% | +6.1% | +10.6% | +10.6% | +12.1% |
| the tables at that stage's slew and load, against both rails together | -0.7% | -0.8% | -0.6% | -0.6% | -0.8% | -0.7% |

The extracted ring is 3.4% (XOR2) to 5.6% (MAJ3 at ss) slower than its cells' own netlists with the same routed wire, against 2.9% for the one-row MAJ3 ring. The extraction has no wire resistance, so this part can only be capacitance that the lumped ring places differently, such as the cells' inner nodes coupled to the routed wire above them and to their neighbours, which it puts to ground. The two-row cell gives the router its Metal3 and Metal4 over a denser cell, which may be why this part grew, but it was not split further. Most of the rest is the late falling rail. The tables are taken with both rails of a pair switching together (section Views), and they match a stage driven that way within 1%. In the ring the falling rail crosses mid-supply after the rising one, and until it does the first column fights the rising output, which makes that stage slower by the figures in the table above. No factor is fitted, so the MAJ3 and XOR2 rows stand in `signoff/pending` with these parts. `cot_th35_1` passes at -8.8% and -9.3%.

## Speed and area study

`make study` builds every variant of `benches/study.toml` (pass, latch and output widths, an input-first network with A tied straight into the second column, as in *Practical Low-Cost CPL Implementations of Threshold Logic Functions* (section 3), and layouts with two nMOS rows under a stepped NWell), extracts each one, runs its rings from the first and the last input at tt, ss and sf, its latch write at sf and its swing and truth rows, and adopts the fastest variant that passes all of them and the kit's DRC. It then runs the library's cells and the kit references from every input in every side state that sensitises it, at tt and ss, and names each side's slowest input for the routed rings in `benches/ring_inputs.toml` (`python -m cotally.study --only inputs` runs this part alone). It is run by hand and is not part of `make` or CI, because its rings, latch writes and bench runs take far longer than the CI budget allows. It reads back the runs of an earlier invocation whose decks and sources are unchanged. `doc/study.md` gives the method and the tables, and `doc/study_results.json` and `doc/study_inputs.json` the figures of the runs that it quotes. After a change to a cell, copy `build/study/ring_inputs.toml` over `benches/ring_inputs.toml` so that the rings follow the study.

## Benches

The project's own benches run in `signoff run` over the specification's corners, each at -40, 25 and 125 C as well.

| Row | Bench | Limit | What it prints |
|---|---|---|---|
| `maj3_latch_swing` | `benches/swing.sp` | at least 95% of VDD | the lower of P and Q of `cot_maj3_1` when high, after the latch settles |
| `xor2_latch_swing` | `benches/swing.sp` | at least 95% of VDD | the same for `cot_xor2_1` |
| `th35_latch_swing` | `benches/swing.sp` | at least 95% of VDD | the same for `cot_th35_1` |
| `maj3_truth` | `benches/truth.sp` | none | patterns of `cot_maj3_1` whose Y and Y_N are not within 10% of the right rail 5 ns after the inputs change |
| `xor2_truth` | `benches/truth.sp` | none | the same for `cot_xor2_1` |
| `th35_truth` | `benches/truth.sp` | none | the same for all 32 patterns of `cot_th35_1` |

The `faults` check of `signoff run` plants each of these patches in a copy of the project and checks that the named item then fails.

| Patch | What it plants | Must fail |
|---|---|---|
| `tests/faults/latch_uncoupled.patch` | both latch pMOS gates of `cot_maj3_1` tied to VDD, in the stick file and the netlister | `maj3_latch_swing` |
| `tests/faults/th35_link_cut_lvs.patch` | the diagonal link from p3_1 into p4_2 of `cot_th35_1` cut in the stick file alone | `lvs` |
| `tests/faults/th35_link_cut_logic.patch` | the same link and its mirror from q3_1 into q4_2 cut in the stick file and the netlister | `logic` |

With the second patch, `logic` found 17 of its 102 input steps wrong at tt and at ss (`signoff run signoff/cotally.toml --only logic` on a patched copy of the commit that added it), first when D rises with A = E = 1 and B = C = 0. A cut on one rail alone is rebuilt by the latch from the other rail on most steps, so the logic fault cuts both.

## Reading the results

`signoff run` prints one line a check and ends with the verdict. Its full report is `build/signoff/cotally/report.json` (and `build/signoff/rings/report.json` for the rings, whose bench logs under `spec/` hold every printed figure), with the figures of the run (areas, wiring capacitance) and each tool's script and log in the same folder. A failed item that is known stands as `[open: reason]` with its row of `signoff/pending`.

The unit tests cover the steering networks on every input pattern, the template's rule checks, the cell-list loader, the stick compiler's errors and its pin-access rule, OpenROAD's pin access on every cell under that rule, the dense multiplier's netlist against the library's Verilog in Icarus, the LEF, Liberty and Verilog writers, the characteriser against a hand-written ngspice deck and its progress lines, the table comparison between two characterisation runs, the kit reference mapping with its delay map, the reading of kit Liberty functions, OpenSTA reports, mapped netlists and SPEF wire, the equal-load transients against the kit tables, the standalone and kit reference rings with their floorplans, rows sized for their taps, two-row loops, schematics and stage-net wire, the ring bench's waveform reading, rail skew and lumped rings, the ring prediction against a ring worked out from straight tables and one with stated coupling worked out by hand, the platform parts, the restoring study, the speed and area study (its configuration, ring and latch-write decks, the side states and slowest inputs of every input, its readings of signoff's DRC and bench reports, and the adopted cells' study figures against a Liberty prediction and a hand calculation of their energy) and a gate-level simulation of the test block in Icarus. Their inputs are in `tests/cases/`, and the files taken from other tools in `tests/fixtures/`.

`signoff/pending` lists what the plan still holds and this library does not: the cells `cot_maj3u_1`, `cot_fa_1`, `cot_fib5_1`, `cot_d2s_1`, `cot_nand2_1` and `cot_dff_1` and the next release, the `cot_inv_1` ring, the divider and the T_3^5 chain, the die, the fast corner, more drives, the datasheets, the Fibonacci fault, and `cot_xor2_1`, which is not yet redrawn under the pin-access rule, each with its reason. It also holds the figures that are measured and not met: the study rates of MAJ3 and T_3^5 against the aim of 1.3 and on the fastest inputs, the routed MAJ3 ring's rate, the T_3^5 area against 0.6 of the kit's, the ring prediction of MAJ3 and of XOR2, with the measured parts of their error, the energy second calculations of the two-row cells in the study, and one point of the equal-load second simulation.
