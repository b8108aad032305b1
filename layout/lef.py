"""Abstract of a drawn macro for place and route: its prBoundary as the size, each labelled
pin's shape on its metal, and every metal layer that the drawing uses under one obstruction.

usage: lef.py MACRO.gds MACRO.lef
"""
import sys

import pya

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
BOUNDARY = (189, 0)
SUPPLIES = {"VDD": "POWER", "VDDD": "POWER", "VSS": "GROUND"}
OUTPUTS = {"OUT", "CMP"}


def abstract(layout, cell):
    dbu = layout.dbu
    boundary = pya.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if boundary.count() != 1:
        raise ValueError(f"{cell.name}: {boundary.count()} prBoundary shapes, one expected")
    outline = boundary.bbox().to_dtype(dbu)
    if outline.left != 0 or outline.bottom != 0:
        raise ValueError(f"{cell.name}: the prBoundary starts at {outline.p1}, not at the origin")
    if (outline + cell.dbbox()) != outline:
        raise ValueError(f"{cell.name}: shapes lie outside the prBoundary")

    pins = {}
    for metal, number in METALS.items():
        index = layout.find_layer(number, 2)
        if index is None:
            continue
        shapes = cell.shapes(index)
        boxes = [s.dbbox() for s in shapes.each() if s.is_box()]
        for s in shapes.each():
            if not s.is_text():
                continue
            point = pya.DPoint(s.dtext.x, s.dtext.y)
            under = [b for b in boxes if b.contains(point)]
            if not under:
                raise ValueError(f"{cell.name}: pin {s.text_string} on {metal} has no shape")
            pins.setdefault(s.text_string, []).append((metal, under[0]))
    if not pins:
        raise ValueError(f"{cell.name}: no pin")

    used = [metal for metal, number in METALS.items()
            if layout.find_layer(number, 0) is not None
            and not pya.Region(cell.begin_shapes_rec(layout.find_layer(number, 0))).is_empty()]

    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;",
           "  ORIGIN 0 0 ;", f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
           "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        direction = "INOUT" if name in SUPPLIES else "OUTPUT" if name in OUTPUTS else "INPUT"
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;",
                f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;", "    PORT"]
        for metal, box in pins[name]:
            out += [f"      LAYER {metal} ;",
                    f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    for metal in used:
        out += [f"    LAYER {metal} ;",
                f"      RECT 0.000 0.000 {outline.width():.3f} {outline.height():.3f} ;"]
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    layout = pya.Layout()
    layout.read(sys.argv[1])
    text = abstract(layout, layout.top_cell())
    with open(sys.argv[2], "w") as f:
        f.write(text)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
