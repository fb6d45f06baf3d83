#!/usr/bin/env python3
"""LEF abstracts of the drawn tops, from their GDS, for a SoC's place and route.

    $PYTHON_EXE scripts/write_lef.py [CELL ...]     # writes build/lef/CELL.lef

Each port is a PIN on the top cell's shape under its label: the fourth-metal
pins at the edge and the fifth-metal supply straps. Local interconnect and
every metal up to the fourth are an obstruction over the whole macro, except
a window on each fourth-metal pin that reaches 0.3 um to either side of it,
so that a router reaches the pin from outside the macro along its own layer.
Fifth metal is an obstruction over the divider and the trip stage, which
takes in TRIP between them. The macro's size is its drawn extent.
"""

import sys
from pathlib import Path

import klayout.db as db

CELLS = ["ascul_uvlo", "ascul_uvlo2"]
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
OBSTRUCTED = ["li1", "met1", "met2", "met3", "met4"]
QUIET = ["ascul_divider", "ascul_trip"]
USE = {"VBAT": "POWER", "VSS": "GROUND"}
DIRECTION = {"VBAT": "INOUT", "VSS": "INOUT", "OUT": "OUTPUT"}


def placed(layout, cell, name):
    """The box of the one instance of leaf name anywhere under cell, in cell's units."""
    leaf = layout.cell(name)
    assert leaf is not None, f"{cell.name} holds no {name}"
    boxes = [leaf.bbox().transformed(it.trans() * it.inst_trans()) for it in cell.begin_instances_rec() if it.inst_cell().name == name]
    assert len(boxes) == 1, f"{cell.name} holds {len(boxes)} instances of {name}"
    return boxes[0]


def um(value):
    return f"{value / 1000:.3f}"


def write(cell_name):
    layout = db.Layout()
    layout.read(f"build/gds/{cell_name}.gds")
    cell = layout.cell(cell_name)
    box = cell.bbox()
    pins = {}
    for number, name in METALS.items():
        label = layout.find_layer(number, 5)
        drawing = layout.find_layer(number, 20)
        if label is None or drawing is None:
            continue
        merged = db.Region(cell.shapes(drawing)).merged()
        for text in cell.shapes(label).each(db.Shapes.STexts):
            point = db.Point(text.text.x, text.text.y)
            if name == "met5":
                # a strap with the via pads on it, whole
                under = [p.bbox() for p in merged.each() if p.inside(point)]
            else:
                # the pin's own box at the edge, not the wire behind it
                under = [s.bbox() for s in cell.shapes(drawing).each() if s.bbox().contains(point)]
            assert under, f"{cell_name}: {text.text.string} labels no {name} shape of the top cell"
            pins.setdefault(text.text.string, []).append((name, min(under, key=lambda b: b.area())))
    assert pins, f"{cell_name}: no port labelled in the top cell"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell_name}", "  CLASS BLOCK ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  FOREIGN {cell_name} {um(box.left)} {um(box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    windows = db.Region()
    for net in sorted(pins):
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INPUT')} ;", f"    USE {USE.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, shape in pins[net]:
            lines += [f"      LAYER {layer} ;", f"        RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"]
            if layer == "met4":
                windows.insert(shape.enlarged(300, 0))
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    # Fifth metal holds only the straps, which are pins; a SoC may route it
    # over the macro, but not over the divider, the trip stage and TRIP
    # between them.
    quiet = db.Box()
    for leaf in QUIET:
        quiet += placed(layout, cell, leaf)
    for name in OBSTRUCTED + ["met5"]:
        area = db.Region(box) if name != "met5" else db.Region(quiet)
        if name == "met4":
            area -= windows
        lines.append(f"    LAYER {name} ;")
        for polygon in area.each():
            if polygon.is_box():
                b = polygon.bbox()
                lines.append(f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
            else:
                points = " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull())
                lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    out = Path("build/lef") / f"{cell_name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, pins {', '.join(sorted(pins))}")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        write(name)
