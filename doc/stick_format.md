# Stick diagrams

Every cell layout is drawn from a stick diagram in `cells/{cell}.stick`, a short text file that `src/cotally/stick.py` compiles into `build/gds/{cell}.gds` with klayout.db. The stick file is written apart from the schematic in `cells/library.toml`, so LVS compares two independent sources. Rails, NWell, the pSD band and the outline come from `spec/template.toml`, and every length in the file is in um.

## Device grid

The devices sit on a grid of columns 0.255 um apart, which is half the contacted poly pitch. Even columns are diffusion and odd columns are gates. Column 0 is 0.33 um from the left side, so that the active starts 0.18 um from it.

A device row line gives the kind, the device width and one token per column:

    p 0.60 :  Y   Q  VDD
    n 0.40 :  Y   Q  VSS

| Token | In a diffusion column | In a gate column |
|---|---|---|
| net name | contacted diffusion of that net | a gate on that net |
| `~` | diffusion without a contact, between two gates | |
| `.` | no active | no gate, which breaks the active |

An active strip runs from a contacted diffusion through its gates to the next one. nMOS rows are placed at the bottom of the nMOS zone, `n2` rows at the top of the upper nMOS zone (see below), and pMOS rows at the top of the pMOS zone. A kind may have several row lines of different widths, as long as no column holds two of them. Where a wider strip shares its end contact with a narrower one (an inverter and a latch device on one VDD contact), the wider active stops 0.23 um past its gate.

A gate column that carries the same net in both kinds is one continuous poly line, like an inverter's input. Contacts sit at the rail side of the active, and their Metal1 pads meet the kit's least Metal1 area.

Three lines move the devices off the plain grid:

| Line | Meaning |
|---|---|
| `shift C DX` | column C and every column after it move right by DX um; column C must be empty in every row |
| `length C L` | the gates of column C are L um long, and the columns after it move right by L less 0.13 um, so that the contacts beside the gate keep their distance |
| `pads narrow` | every contact pad is as narrow as its contacts (0.16 um), with its endcaps along y, and a short pad grows away from its rail; an `n2` column then takes as many contacts as the lower row |

A pad that would come too near a rail for endcaps along y takes them along x instead (0.26 um wide).

The compiler joins a few things by itself:

- an nMOS `VSS` contact to the bottom rail and a pMOS `VDD` contact to the top rail;
- nMOS and pMOS contacts of the same net in one column, with Metal1, or with Metal2 after `join NET metal2` so that Metal1 wires can pass between them.

## Wires

Every other connection is a wire on a horizontal track:

    wire NET Y [poly|metal2] : TERM TERM ...

A Metal1 wire runs at height `Y` from its leftmost to its rightmost term. Short wires are lengthened to the least Metal1 area.

| Term | Meaning |
|---|---|
| `C` | column C: a gate gets a poly riser and a contact at the track, a diffusion a Metal1 drop from its pad |
| `C@D` | gate column C, contacted at column D through a poly jog, to clear a neighbour's Metal1 |
| `C+` | diffusion column C through Metal2, with a Via1 at the pad and one at the track |
| `vK` | vertical routing track K (x = 0.24 + 0.48 K), with room for a Via1 from above |
| `vK^` | the same room, turned across the wire |
| `C\|` | gate column C, reached by a Metal1 riser from its contact; an earlier wire may place that contact, or else it sits in the middle of the template's gate-contact zone |
| `C!` | column C, a drop from the wire to its own rail, for `VSS` and `VDD` only: Metal1 on a Metal1 wire, and Metal2 with a Via1 at the rail on a `metal2` wire |

A `poly` wire is a poly strap between gate columns, and an empty gate column under it can then take the strap's contact. A `metal2` wire is a Metal2 strap whose terms are diffusion columns written as `C+`. A `metal3` wire is a Metal3 strap on a Metal3 track, reached from each diffusion column `C+` by a Metal2 drop and a Via2 whose pad runs along the strap; only cells that cannot close on Metal1 and Metal2 use it. Metal2 stays 0.105 um inside the top and bottom edges, so that it keeps its space to the flipped row.

## Two nMOS rows

A cell without pMOS over part of its width can put a second nMOS row there, under a raised NWell. You declare the part with a step line, which gives its left and right side:

    step 0.62 6.40
    n2 0.69 :  .  .  .  .  VSS  A  q1_1 ...

Over the step the compiler raises the NWell bottom and removes the pSD band, except for a strip along the VDD edge. The strip meets the band of the flipped row above, wherever that row has its own step. Outside the step the cell keeps the template's well and implant, so a neighbour always meets the template edge.

| Item | Value |
|---|---|
| NWell bottom over the step | 2.63 (row height less the NWell overhang) |
| pSD strip over the step | 2.63 to 2.94 |
| Step to each side of the cell | at least 0.62 |
| `n2` active | top at 2.32, at most as wide as the nMOS zone (0.69) |
| `n2` active to the step | at least 0.31 (NW.d) |
| pMOS active to the step | at least 0.31 (NW.c) |
| `n2` contact | one per column, centred on the Metal1 track at 2.10; with `pads narrow`, as many as the lower row's, at the top of the active |

An `n2` row line reads like any other row line and shares the gate columns, so one poly line crosses both nMOS rows. Put the gate contacts between the rows. An `n2` `VDD` contact joins the top rail by itself. An `n2` `VSS` contact does not, because the lower row's contact in the same column is in the way. Route it on a Metal1 wire to a `C!` drop beside the strip; the lower row's `VDD` in the same column can climb on its own track with a `C+` term to a wire just under the top rail (`cot_maj3_1` does both).

## Pin access

Every cell drawn from now on is held to the pin-access rule of `spec/template.toml` (`pin_access`). The adopted layouts that were drawn before it are named there (`drawn_before`), and the compiler prints that they are not held to it. Under the rule:

- the cell's own Metal2 is a 0.20 um line centred on a vertical track, so a `C+` term puts its Via1 on the track nearest the column, which must lie within 0.145 um of it (`pin_access.jog`); move the columns with `shift` where it does not;
- Metal2 straps (`metal2` wires) are refused, and Metal3 straps stand only on the horizontal tracks inside the cell (0.42 to 2.52 um);
- each drop is lengthened to the least Metal2 area, away from its neighbours on the same track, and Metal2 and Metal3 keep their 0.21 um space;
- a track that a pin's wire names with `vK` holds no Metal2 of the cell, neither a drop nor a Via2 landing;
- every signal pin has an access point: a Via1_XY or Via1_YX of the technology LEF centred on a free track at a multiple of 0.21 um, inside the pin's Metal1, whose Metal1 clears every other net's Metal1 by 0.18 um, and two such points where the pin's Metal1 crosses two free tracks;
- in a cell with two nMOS rows, the Metal1 lines between the rows (a pin row of gate contacts or pin landings 0.21 um high, a strap 0.16 um, with 0.18 um between them and the pads) must fit the channel that the pads leave (`channel`).

The compiler prints how many vertical tracks the cell's own Metal2 takes, and which Metal3 lines it uses. OpenROAD's own pin access is then run on the LEF of every such cell in all four orientations (`make check`).

## Pins and labels

`pins` lists the nets that become Metal1 pins. Each pin must be one Metal1 piece (or one per side of a `join`), with room for a Via1 on a vertical track whose Metal2 pad stays 0.21 um clear of the cell's own Metal2, or the compiler stops. Gap columns in a row leave such room between Metal2 drops. `labels` names inner nets that carry a label for benches, such as the latch nets `P` and `Q`. Tap cells use `tie n VDD` and `tie p VSS` in place of device rows.

## Errors

The compiler stops at the first garbled entry and names the file and line, for example

    cells/cot_maj3_1.stick:22: undefined net 'p4_1': no device or tie carries it

It also stops when a row does not fit its zone or the cell's sites, when an `n2` row has no step line or comes too close to the step, when two row lines claim one column, when Metal1 or Metal2 comes closer than 0.09 um to a cell side, when Metal2 comes closer than 0.105 um to the top or bottom edge, and when a cell breaks the pin-access rule, naming the pin or the wire and its line.
