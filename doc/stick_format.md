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

An active strip runs from a contacted diffusion through its gates to the next one. nMOS rows are placed at the bottom of the nMOS zone and pMOS rows at the top of the pMOS zone. A kind may have several row lines of different widths, as long as no column holds two of them. Where a wider strip shares its end contact with a narrower one (an inverter and a latch device on one VDD contact), the wider active stops 0.23 um past its gate.

A gate column that carries the same net in both kinds is one continuous poly line, like an inverter's input. Contacts sit at the rail side of the active, and their Metal1 pads meet the kit's least Metal1 area.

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

A `poly` wire is a poly strap between gate columns, and an empty gate column under it can then take the strap's contact. A `metal2` wire is a Metal2 strap whose terms are diffusion columns written as `C+`. A `metal3` wire is a Metal3 strap on a Metal3 track, reached from each diffusion column `C+` by a Metal2 drop and a Via2 whose pad runs along the strap; only cells that cannot close on Metal1 and Metal2 use it. Metal2 stays 0.105 um inside the top and bottom edges, so that it keeps its space to the flipped row.

## Pins and labels

`pins` lists the nets that become Metal1 pins. Each pin must be one Metal1 piece (or one per side of a `join`), with room for a Via1 on a vertical track whose Metal2 pad stays 0.21 um clear of the cell's own Metal2, or the compiler stops. Gap columns in a row leave such room between Metal2 drops. `labels` names inner nets that carry a label for benches, such as the latch nets `P` and `Q`. Tap cells use `tie n VDD` and `tie p VSS` in place of device rows.

## Errors

The compiler stops at the first garbled entry and names the file and line, for example

    cells/cot_maj3_1.stick:22: undefined net 'p3_1': no device or tie carries it

It also stops when a row does not fit its zone or the cell's sites, when two row lines claim one column, when Metal1 or Metal2 comes closer than 0.09 um to a cell side, and when Metal2 comes closer than 0.105 um to the top or bottom edge.
