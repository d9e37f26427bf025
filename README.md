# cotally

cotally is a cell library for IHP SG13G2 on a dense 7-track row (2.94 um, site `cotally7t` of 0.48 x 2.94 um). It carries complementary pass-transistor (CPL) threshold gates after *Practical Low-Cost CPL Implementations of Threshold Logic Functions* (sections 3 and 4), the template cells around them, and the test structures that measure their toggle rate on silicon. Its question for arithmetic teams is whether these gates are worth adopting at 1.2 V.

Each threshold cell is described by its vector `[w1..wn; T]` in `cells/library.toml`. The steering network, the schematic netlist and the Liberty function follow from the vector, while the layout is drawn apart from a stick diagram in `cells/{cell}.stick`. The template numbers (rails, NWell and pSD edges, device zones, tap policy) live once in `spec/template.toml`.

## Commands

You need the tools of the machine: KLayout, Magic, Netgen, ngspice and the sign-off command `signoff`. Python 3.11 is taken from the machine, and the Makefile makes two virtual environments from pinned requirements.

| Command | What it does |
|---|---|
| `make` | builds every view into `build/`: netlists, layouts, LEF, extracted netlists, tables at tt and ss, Liberty, Verilog and the routed test block |
| `make check` | builds, runs the unit tests (`.venv/bin/python -m pytest -q tests`), then `signoff run signoff/cotally.toml` |
| `make views` | copies the built netlists, LEF, Liberty and Verilog over the committed ones, after you change a cell |
| `make reference` | maps the complement of each threshold function onto the kit's cells with Yosys and ABC and prints its area |
| `make restore` | compares the full chain of `cot_th35_1` with a variant restored after three devices, at ss |

CI runs `bash .ci/run`, which calls `make check` and prints `signoff/pending`. Each stage logs its wall time. On this machine, with `cot_th35_1` included, the clean-clone CI run of the commit that added it took 310 s for the characterisation, 101 s for the place and route and 584 s for the whole `make check` on 8 cores, and the characterisation alone took 881 s on 2 workers held to two cores. Before `cot_th35_1` was added, the place and route took 90 s on two cores.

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

Hdl21 and ihp-hdl21 installed from PyPI, so no fallback writer is used. The characteriser runs ngspice in batch mode with one thread a run and as many runs at once as there are cores, each in its own folder under `build/char/runs/`. It uses the kit's thresholds (delay at 50%, slew from 20% to 80%), a straight input ramp and a 5 x 5 grid of input slew (15 ps to 1.3 ns) and load (1 fF to 100 fF). Both edges of an arc share one transient and all grid points share one run, and an arc with several sensitising side states takes the slowest, found by a one-point scan. Dual-rail pairs switch together, as `legal` states in `signoff/cotally.toml`. The Verilog function of a threshold cell is a weighted sum against its threshold, written from the vector alone, and each specify delay is the middle entry of its Liberty table. `signoff` holds each committed view equal to the one just built (`rebuilt`). The stick format is described in `doc/stick_format.md`, and the plan's review with the cover of each finding in `doc/design_review.rst`.

## Cells

| Cell | Function | Inputs | Outputs | Sites | Area (um2) | Kit reference | Kit area (um2) |
|---|---|---|---|---|---|---|---|
| `cot_inv_1` | inverter | A | Y | 3 | 4.23 | `sg13g2_inv_1` | 5.44 |
| `cot_buf_1` | buffer | A | Y | 5 | 7.06 | `sg13g2_buf_1` | 7.26 |
| `cot_tie` | constant outputs | | HI, LO | 3 | 4.23 | `sg13g2_tiehi` and `sg13g2_tielo` | 14.52 |
| `cot_tap` | well and substrate ties | | | 3 | 4.23 | | |
| `cot_fill_1`, `cot_fill_2`, `cot_fill_4` | fill | | | 1, 2, 4 | 1.41, 2.82, 5.64 | `sg13g2_fill_1`, `_2`, `_4` | 1.81, 3.63, 7.26 |
| `cot_maj3_1` | CPL T_2^3 with pMOS latch, [1,1,1;2] | A, B, C and their `_N` | Y, Y_N | 33 | 46.57 | Yosys and ABC map of NOT MAJ3 | 21.77 |
| `cot_th35_1` | CPL T_3^5 with pMOS latch, [1,1,1,1,1;3] | A to E and their `_N` | Y, Y_N | 63 | 88.91 | Yosys and ABC map of NOT T_3^5 | 83.42 |
| `cot_xor2_1` | CPL XOR2 on Y and XNOR2 on Y_N, pMOS latch | A, B and their `_N` | Y, Y_N | 21 | 29.64 | `sg13g2_xor2_1` and `sg13g2_xnor2_1` | 29.03 |

The cotally areas are the `CELL.area_um2` figures of `signoff run signoff/cotally.toml` on this commit. The kit areas are the SIZE lines of the kit's `sg13g2_stdcell.lef`, summed where two cells make the reference, and the threshold references are the areas that `make reference` printed on this commit (Yosys 0.69 and ABC mapping NOT f onto the kit's typical Liberty). NOT MAJ3 maps to `sg13g2_a21o_1` and `sg13g2_o21ai_1` (21.77 um2) and NOT T_3^5 to seven cells (83.42 um2).

The CPL cells route their steering nodes on Metal1 tracks reached through Metal2 drops, and `cot_th35_1`, which does not close that way, adds Metal3 straps on the row's Metal3 tracks (all declared as OBS). Each pin sits where a Via1 on a vertical track keeps its Metal2 pad clear of the cell's own Metal2, and the stick compiler refuses a pin that has no such place. The gaps that make room for those vias cost `cot_maj3_1` six sites and `cot_xor2_1` three.

Dual-rail inputs and outputs come in pairs `X` and `X_N`, and the two inputs of a pair must never be high together for longer than an edge. The CPL cells have one nMOS row, no restoring stage and a chain as deep as their inputs (3 for `cot_maj3_1`, 5 for `cot_th35_1`, 2 for `cot_xor2_1`). `cot_th35_1` keeps its five-deep chain because a variant with a pMOS latch on the three node pairs after the third device was slower. `make restore` simulates both schematic netlists at ss (1.08 V, 125 C) from A with B = C = 1 and D = E = 0, a 50 ps input slew and 4 fF on each output, and printed these A to Y delays on this commit:

| Netlist | Rise (ps) | Fall (ps) |
|---|---|---|
| full chain | 509.1 | 589.0 |
| latch after three devices | 554.2 | 599.1 | Their latch nets `P` (p(n,T)) and `Q` (q(n,T)) are labelled in the layout for benches. Cells are tapless, so `cot_tap` must close both ends of every row and stand at most every 40 um inside it, which keeps every active within 20 um of a tie.

## Test block

`make block` writes the block's netlist (`src/cotally/rings.py`) and the generated parts of the OpenROAD platform (`src/cotally/platform.py` writes the tracks, supply grid, tap rule and merged LEF from `spec/template.toml` into `build/platform/`, beside the platform's fixed files in `flow/platform/`), and places and routes the block with OpenROAD-flow-scripts into `build/block/`. The netlist is taken as written: no synthesis runs, and every instance and signal net is marked dont_touch before the repair steps. `signoff run` judges the result as `[routed]`, with the kit's DRC and LVS on the merged GDS.

| Ring | Stages | Live input | Side inputs | Enable |
|---|---|---|---|---|
| `cot_maj3_1` | 7, rails crossed | A and A_N | B = 1, C = 0 from `cot_tie` | B of the first stage, B_N from a `cot_inv_1` |
| `cot_xor2_1` | 7, each inverting with B = 1 | A and A_N | B = 1 from `cot_tie` | a non-inverting `cot_maj3_1` stage with C = 0, whose B is the enable |
| `cot_th35_1` | 7, rails crossed | A and A_N | B = C = 1, D = E = 0 from `cot_tie` | B of the first stage, B_N from a `cot_inv_1` |

Each ring drives a block output through a `cot_buf_1`, and taps and fill come from the flow. Disabling any ring forces it to one state. You can open the routed block in KLayout with the kit's layer colours:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/block/results/ihp-sg13g2/cotally_block/base/6_final.gds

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

`signoff run` prints one line a check and ends with the verdict. Its full report is `build/signoff/cotally/report.json`, with the figures of the run (areas, wiring capacitance) and each tool's script and log in the same folder. A failed item that is known stands as `[open: reason]` with its row of `signoff/pending`.

The unit tests cover the steering networks on every input pattern, the template's rule checks, the cell-list loader, the stick compiler's errors, the LEF, Liberty and Verilog writers, the characteriser against a hand-written ngspice deck, the kit reference mapping, the platform parts, the restoring study and a gate-level simulation of the test block in Icarus. Their inputs are in `tests/cases/`, and the files taken from other tools in `tests/fixtures/`.

`signoff/pending` lists what the plan still holds and this library does not: the cells `cot_maj3u_1`, `cot_fa_1`, `cot_fib5_1`, `cot_d2s_1`, `cot_nand2_1` and `cot_dff_1` and the next release, the kit reference rings, the ring bench, the divider and the T_3^5 chain, the die, the speed and area study, the fast corner, more drives, the datasheets and the Fibonacci fault, each with its reason.
