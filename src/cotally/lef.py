"""LEF abstracts from the layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cotally import library, template as template_module

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


CLASSES = {"tap": " WELLTAP", "fill": " SPACER"}


class LefError(ValueError):
    pass


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"a shape at {box} is not rectilinear")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def rect(box):
    return f"RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;"


def directions(cell):
    found = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for name in getattr(cell, "inputs", []):
        found[name] = ("INPUT", "SIGNAL")
        if cell.function in ("threshold", "xor"):
            found[f"{name}_N"] = ("INPUT", "SIGNAL")
    for name in getattr(cell, "outputs", []):
        found[name] = ("OUTPUT", "SIGNAL")
    if cell.function == "tie":
        found.update(HI=("OUTPUT", "SIGNAL"), LO=("OUTPUT", "SIGNAL"))
    return found


def site(template):
    t = template.row
    return (HEADER + f"\nSITE {t.site}\n  CLASS CORE ;\n  SYMMETRY {t.symmetry} ;\n"
            f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;\nEND {t.site}\n\nEND LIBRARY\n")


def macro(gds, cell, template):
    if not Path(gds).is_file():
        raise LefError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell.name)
    if top is None:
        raise LefError(f"{gds} holds no cell {cell.name}")

    def region(name):
        index = layout.find_layer(*template.layer(name))
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    outline = region("prBoundary").bbox()
    if outline.empty():
        raise LefError(f"{gds} has no prBoundary")
    width, height = outline.width() / 1000, outline.height() / 1000
    if abs(height - template.row.height) > 1e-6:
        raise LefError(f"{cell.name} is {height} um tall, not the row's {template.row.height}")

    # Pins: each Metal1 pin piece takes the net of the label inside it
    labels = []
    text_index = layout.find_layer(*template.layer("Metal1_text"))
    for shape in top.shapes(text_index).each() if text_index is not None else []:
        if shape.is_text():
            labels.append((shape.text.string, shape.text.trans.disp))
    pieces = {}
    for polygon in region("Metal1_pin").merged().each():
        names = {name for name, point in labels if polygon.inside(db.Point(point.x, point.y))}
        if len(names) != 1:
            raise LefError(f"{cell.name}: the pin shape at {polygon.bbox()} carries labels {sorted(names) or 'none'}")
        pieces.setdefault(names.pop(), db.Region()).insert(polygon)
    kinds = directions(cell)
    missing = [port for port in cell.ports if port not in pieces]
    if missing:
        raise LefError(f"{cell.name}: no pin shape for {', '.join(missing)}")

    lines = [f"MACRO {cell.name}",
             f"  CLASS CORE{CLASSES.get(cell.function, '')} ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {template.row.site} ;"]
    for port in cell.ports:
        direction, use = kinds.get(port, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {rect(box)}" for box in rectangles(pieces[port])]
        lines += ["    END", f"  END {port}"]

    # Everything else is an obstruction
    pinned = db.Region()
    for shapes in pieces.values():
        pinned += shapes
    obstructions = [("Metal1", region("Metal1") - pinned), ("Metal2", region("Metal2")), ("Metal3", region("Metal3"))]
    if any(not shapes.is_empty() for _, shapes in obstructions):
        lines.append("  OBS")
        for name, shapes in obstructions:
            if not shapes.is_empty():
                lines.append(f"    LAYER {name} ;")
                lines += [f"      {rect(box)}" for box in rectangles(shapes)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return HEADER + "\n" + "\n".join(lines) + "\n\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF abstracts")
    parser.add_argument("--gds", default=str(template_module.ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(template_module.ROOT / "build" / "lef"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    template = template_module.load()
    cells = library.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{template.row.site}.lef").write_text(site(template))
    try:
        for name in args.cells or list(cells):
            path = out / f"{name}.lef"
            path.write_text(macro(Path(args.gds) / f"{name}.gds", cells[name], template))
            print(f"lef: wrote {path}")
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
