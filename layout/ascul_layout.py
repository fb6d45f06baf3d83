#!/usr/bin/env python3
"""Layout of ascul_bias, ascul_prereg and ascul_divider, written to build/gds/."""

import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # the placement below needs no klayout, so tests can import it anyway
    db = None

# divider sections from SENSE down: instance, upper node, lower node, units
# A half unit is drawn as a pair of units in parallel at the lower end.
SECTIONS = [
    ("XRPRE", "SENSE", "TOP", 90),
    ("XRHEAD", "TOP", "trim_top", 8),
    ("XRT0", "trim_top", "section1", 1),
    ("XRT1", "section1", "section2", 2),
    ("XRT2", "section2", "section3", 4),
    ("XRT3", "section3", "section4", 8),
    ("XRT4", "section4", "string_top", 16),
    ("XRTOP", "string_top", "TRIP", 33),
    ("XRBOT", "TRIP", "hysteresis", 32),
    ("XRHYS", "hysteresis", "range_top", 4.5),
    ("XRRANGE", "range_top", "VSS", 2),
]
DIVIDER_ROWS = 5

# sections over an n-well: well node and the rows they own
# R_PRE reaches 9 V in the two-cell top, too much over a body on VSS, so its
# units sit over an n-well on TOP in rows of their own. Those rows mirror
# through the centre row, which keeps its centroid on the string's.
WELL_SECTIONS = {"XRPRE": ("TOP", (1, 3))}

# width and drawn body of a unit; Magic extracts the body length as l
DIVIDER_UNIT = (1.41, 17.0)
# first-metal tracks over a body: first one's offset into it, and pitch
DIVIDER_TRACKS = (0.6, 0.7)
BIAS_STRIP = (0.35, 91.0)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL_PURPOSE = 5


# placement

def divider_groups(sections=SECTIONS):
    """Groups of units that are wired alike: (section, upper node, lower node, units, parallel)."""
    groups = []
    for name, upper, lower, units in sections:
        whole = int(units)
        if units == whole:
            groups.append((name, upper, lower, whole, False))
        else:
            groups.append((name, upper, upper + "_pair", whole, False))
            groups.append((name, upper + "_pair", lower, 2, True))
    return groups


def divider_rows(groups, rows=DIVIDER_ROWS, wells=WELL_SECTIONS):
    """Rows open to each group: those of its well, or all rows that no well owns."""
    owned = {r for _, own in wells.values() for r in own}
    shared = tuple(r for r in range(rows) if r not in owned)
    return [tuple(wells[name][1]) if name in wells else shared for name, *_ in groups]


def interleave(counts, rows, columns):
    """Group index at each (row, column) of a rows x columns block, None for a filler dummy.

    Units go in pairs that mirror each other through the block's centre, so an
    even group's centroid is the centre. The first odd group takes the centre
    unit, and each further odd group puts its spare unit next to the centre,
    mirrored by another spare or by a filler. Filler pairs are spread along
    the block like a group of their own.
    """
    centre = (rows // 2, columns // 2)
    pairs = [((r, c), (rows - 1 - r, columns - 1 - c)) for r in range(rows) for c in range(columns)
             if (r, c) < (rows - 1 - r, columns - 1 - c)]
    grid = {}
    odd = [k for k, n in enumerate(counts) if n % 2]
    if odd:
        grid[centre] = odd.pop(0)
    near = sorted(pairs, key=lambda pair: (abs(pair[0][0] - centre[0]) + abs(pair[0][1] - centre[1]), pair))
    while odd:
        first, second = near.pop(0)
        grid[first] = odd.pop(0)
        grid[second] = odd.pop(0) if odd else None
    pairs = [pair for pair in pairs if pair[0] not in grid]

    # spread each group's pairs evenly along the row-major order of pairs
    wanted = []
    for k, n in enumerate(counts):
        half = n // 2
        wanted += [((j + 0.5) / half, k) for j in range(half)]
    spare = len(pairs) - len(wanted)
    assert spare >= 0, "the block is too small for its groups"
    wanted += [((j + 0.5) / spare, None) for j in range(spare)]
    wanted.sort(key=lambda item: (item[0], item[1] is None, item[1] or 0))
    for (first, second), (_, k) in zip(pairs, wanted):
        grid[first] = grid[second] = k
    for r in range(rows):
        for c in range(columns):
            grid.setdefault((r, c), None)
    return grid


def divider_placement(groups, rows=DIVIDER_ROWS, wells=WELL_SECTIONS):
    """Group index at each (row, column) of the active array, None for a filler dummy.

    Groups that share a set of rows are interleaved over those rows alone, and
    every set mirrors through the centre row, so every group keeps the
    array's centre as its centroid.
    """
    allowed = divider_rows(groups, rows, wells)
    bands = sorted(set(allowed))
    columns = 1
    for band in bands:
        assert sorted(rows - 1 - r for r in band) == list(band), f"rows {band} do not mirror"
        total = sum(group[3] for group, own in zip(groups, allowed) if own == band)
        columns = max(columns, math.ceil(total / len(band)))
    columns += 1 - columns % 2

    grid = {}
    for band in bands:
        members = [k for k, own in enumerate(allowed) if own == band]
        block = interleave([groups[k][3] for k in members], len(band), columns)
        for (i, c), owner in block.items():
            grid[band[i], c] = None if owner is None else members[owner]
    return rows, columns, grid


def row_groups(grid, rows):
    """Groups with units in each row, in the order of their tracks."""
    return [sorted({k for (row, _), k in grid.items() if row == r and k is not None}) for r in range(rows)]


# drawing primitives, in um

def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number = self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
        self.cell.shapes(number).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def bbox(self, *layers):
        region = db.Region()
        for layer in layers:
            region.insert(db.Region(self.cell.begin_shapes_rec(self.index[layer])))
        box = region.bbox()
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def spread(start, end, size, pitch):
    """Lower edges of as many squares as fit between start and end at pitch, centred."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap(start + (end - start - size - (count - 1) * pitch) / 2)
    return [snap(first + n * pitch) for n in range(count)]


def grow(box, by, by_y=None):
    by_y = by if by_y is None else by_y
    return (box[0] - by, box[1] - by_y, box[2] + by, box[3] + by_y)


def via1(canvas, x, y):
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def wire(canvas, layer, x1, y1, x2, y2, width=0.3):
    """A straight wire between two points on one axis."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return canvas.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    assert abs(x1 - x2) < 1e-9, "wires are straight"
    return canvas.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


# units

def mos(canvas, x, y, w, l):
    """Thick-oxide transistor with its channel along x and its lower left diffusion corner at (x, y).

    Implants, wells and the thick-oxide marker are drawn over whole groups.
    Returns the first-metal boxes of the left and right diffusions and of the gate, and the diffusion.
    """
    end = 0.29
    diffusion = canvas.box("diff", x, y, x + l + 2 * end, y + w)
    gate = x + end
    top = y + w + 0.25
    canvas.box("poly", gate, y - 0.13, gate + l, top + 0.25)

    # gate contact above the diffusion
    cuts = spread(gate + 0.08, gate + l - 0.08, 0.17, 0.34)
    for cx in cuts:
        canvas.box("licon", cx, top, cx + 0.17, top + 0.17)
    canvas.box("npc", cuts[0] - 0.1, top - 0.1, cuts[-1] + 0.27, top + 0.27)
    strip = canvas.box("li", cuts[0] - 0.08, top, cuts[-1] + 0.25, top + 0.17)
    vias = spread(strip[0], strip[2], 0.17, 0.36)
    for cx in vias:
        canvas.box("mcon", cx, top, cx + 0.17, top + 0.17)
    terminals = {"diff": diffusion, "gate": canvas.box("met1", vias[0] - 0.06, top - 0.03, vias[-1] + 0.23, top + 0.2)}

    # source and drain columns
    for side, cx in (("left", x + 0.06), ("right", x + end + l + 0.06)):
        rows = spread(y + 0.06, y + w - 0.06, 0.17, 0.34)
        for cy in rows:
            canvas.box("licon", cx, cy, cx + 0.17, cy + 0.17)
        strip = canvas.box("li", cx, rows[0] - 0.08, cx + 0.17, rows[-1] + 0.25)
        vias = spread(strip[1], strip[3], 0.17, 0.36)
        for cy in vias:
            canvas.box("mcon", cx, cy, cx + 0.17, cy + 0.17)
        terminals[side] = canvas.box("met1", cx - 0.03, vias[0] - 0.06, cx + 0.2, vias[-1] + 0.23)
    return terminals


def tap(canvas, x1, y1, x2, y2, kind):
    """Substrate tap (kind "p") or well tie ("n") with its contacts up to first metal."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    inner = (x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    xs = spread(inner[0], inner[2], 0.17, 0.34)
    ys = spread(inner[1], inner[3], 0.17, 0.34)
    for cx in xs:
        for cy in ys:
            canvas.box("licon", cx, cy, cx + 0.17, cy + 0.17)
    li = canvas.box("li", xs[0] - 0.08, ys[0] - 0.08, xs[-1] + 0.25, ys[-1] + 0.25)
    mx = spread(li[0], li[2], 0.17, 0.36)
    my = spread(li[1], li[3], 0.17, 0.36)
    for cx in mx:
        for cy in my:
            canvas.box("mcon", cx, cy, cx + 0.17, cy + 0.17)
    return canvas.box("met1", mx[0] - 0.06, my[0] - 0.06, mx[-1] + 0.23, my[-1] + 0.23)


def resistor(canvas, x, y, w, body, horizontal=False):
    """Poly resistor with its lower left poly corner at (x, y), running along y, or along x if horizontal.

    The resistor implant, PSDM and NPC are drawn over the whole array.
    Returns the first-metal boxes of the low and high ends.
    """
    def box(layer, u1, v1, u2, v2):
        if horizontal:
            return canvas.box(layer, x + v1, y + u1, x + v2, y + u2)
        return canvas.box(layer, x + u1, y + v1, x + u2, y + v2)

    head = 2.08
    length = body + 2 * head
    box("poly", 0, 0, w, length)
    box("polyres", 0, head, w, head + body)
    slots = spread(0.08 if w < 0.5 else 0.255, w - (0.08 if w < 0.5 else 0.255), 0.19, 0.71)
    terminals = {}
    for name, v1, v2 in (("low", 0, head), ("high", head + body, length)):
        for u in slots:
            box("licon", u, max(v1, 0.08), u + 0.19, min(v2, length - 0.08))
        li = (0, v1 - 0.08 * (v1 > 0), w, v2 + 0.08 * (v2 < length))
        box("li", *li)
        us = spread(li[0], li[2], 0.17, 0.36)
        vs = spread(li[1] + 0.02, li[3] - 0.02, 0.17, 0.36)
        for u in us:
            for v in vs:
                box("mcon", u, v, u + 0.17, v + 0.17)
        terminals[name] = box("met1", us[0] - 0.03, vs[0] - 0.06, us[-1] + 0.2, vs[-1] + 0.23)
    return terminals


def resistor_marks(canvas, area, implant):
    """Resistor implant, PSDM and NPC over an array of resistor poly."""
    canvas.box(implant, *grow(area, 0.2))
    canvas.box("psdm", *grow(area, 0.11))
    canvas.box("npc", *grow(area, 0.095))


# joining units

def stub(canvas, terminal, x):
    """First-metal wire from the middle of a terminal to a second-metal trunk at x, with its via."""
    _, y = centre(terminal)
    wire(canvas, "met1", centre(terminal)[0], y, x, y, 0.26)
    via1(canvas, x, y)
    return y


def tie_gate(canvas, unit, *sides):
    """Join the gate to the left and/or right diffusion in first metal."""
    gate = unit["gate"]
    for side in sides:
        strip = unit[side]
        canvas.box("met1", min(gate[0], strip[0]), gate[1], max(gate[2], strip[2]), gate[3])
        canvas.box("met1", strip[0], strip[1], strip[2], gate[3])


def column(canvas, x, y, sizes, gap=1.2):
    """Transistors stacked upwards from (x, y), left diffusions aligned; sizes are (w, l)."""
    units = []
    for w, l in sizes:
        units.append(mos(canvas, x, y, w, l))
        y += w + 0.67 + gap
    return units


def implant(canvas, kind, margin=0.125):
    """Source and drain implant over every diffusion drawn so far of one kind of transistor."""
    return canvas.box(kind, *grow(canvas.bbox("diff"), margin))


# cells

def draw_bias(layout):
    canvas = Canvas(layout, "ascul_bias")
    w, body = BIAS_STRIP

    # resistor: dummy, XR1 to XR5, dummy, as horizontal strips
    strips = [resistor(canvas, 0, 1.0 * n, w, body, horizontal=True) for n in range(7)]
    area = canvas.bbox("poly")
    resistor_marks(canvas, area, "rpm")
    for n in range(1, 6):
        end = "high" if n % 2 else "low"
        one, other = strips[n][end], strips[n + 1][end]
        canvas.box("met1", one[0], one[1], one[2], other[3])

    # VSS ring around the strips; the dummies join it at both ends
    left, right = area[0] - 1.2, area[2] + 1.2
    bottom, top = area[1] - 1.2, area[3] + 1.2
    for x1, y1, x2, y2 in ((left, bottom, right, bottom), (left, top, right, top),
                           (left, bottom, left, top), (right, bottom, right, top)):
        wire(canvas, "met1", x1, y1, x2, y2, 0.4)
    for end, x in (("low", left), ("high", right)):
        for n in (0, 6):
            stub_y = centre(strips[n][end])[1]
            wire(canvas, "met1", centre(strips[n][end])[0], stub_y, x, stub_y, 0.26)
    nr = centre(strips[1]["low"])

    # NMOS pair: dummy A A B A A dummy, sources on the left, drains on the right
    mw, ml = 1.0, 14.0
    pitch = 2.2
    trunk_nr, trunk_vss = -0.6, -1.45
    x0 = snap(nr[0] - trunk_nr)
    y0 = top + 2.0
    units = column(canvas, x0, y0, [(mw, ml)] * 7, pitch - mw - 0.67)
    implant(canvas, "nsdm")
    roles = "DAABAAD"
    middle = snap(x0 + 0.29 + ml / 2)
    drain = snap(x0 + ml + 0.58 + 0.6)
    for unit, role in zip(units, roles):
        if role == "D":
            tie_gate(canvas, unit, "left", "right")
            stub(canvas, unit["left"], x0 + trunk_vss)
        elif role == "B":
            tie_gate(canvas, unit, "right")
            stub(canvas, unit["left"], x0 + trunk_vss)
            via1(canvas, middle, centre(unit["gate"])[1])
        else:
            stub(canvas, unit["left"], x0 + trunk_nr)
            stub(canvas, unit["right"], drain)
            via1(canvas, middle, centre(unit["gate"])[1])
    first = centre(units[1]["gate"])[1]
    column_top = y0 + 6 * pitch + mw + 0.7
    ptap = tap(canvas, x0 + trunk_vss - 0.3, y0 - 0.3, x0 + trunk_vss + 0.3, column_top - 0.3, "p")
    wire(canvas, "met1", x0 + trunk_vss, top, x0 + trunk_vss, ptap[1], 0.4)

    # a second substrate tap beyond the drains keeps every n-diffusion within 15 um of one
    ptap = tap(canvas, drain + 0.6, y0 - 0.3, drain + 1.2, column_top - 0.3, "p")
    wire(canvas, "met1", drain + 0.9, top, drain + 0.9, ptap[1], 0.4)
    wire(canvas, "met2", x0 + trunk_vss, centre(units[0]["left"])[1], x0 + trunk_vss, centre(units[-1]["left"])[1])
    wire(canvas, "met2", x0 + trunk_nr, nr[1], x0 + trunk_nr, centre(units[-2]["left"])[1])
    via1(canvas, *nr)
    wire(canvas, "met2", nr[0], nr[1], x0 + trunk_nr, nr[1])

    # PMOS mirror: dummy XMP1 XMP2 dummy, in one well on VREG
    # Each device is one unit of the schematic's W=2, not two fingers of
    # W=1: the kit bins W, and a W=1 diode gave the W=2 copies in ascul_trip
    # 37% less than I_B, which lvs cannot see because it merges fingers.
    pw, pl = 2.0, 4.0
    roles = "D12D"
    ppitch = pitch + pw - mw
    px = snap(drain + 5.0)
    py = y0 + pitch / 2
    pmos = column(canvas, px, py, [(pw, pl)] * len(roles), ppitch - pw - 0.67)
    ptop = py + (len(roles) - 1) * ppitch + pw
    canvas.box("psdm", px - 0.125, py - 0.125, px + pl + 0.705, ptop + 0.125)
    trunk_vreg = px - 0.85
    tap(canvas, trunk_vreg - 0.3, py - 0.3, trunk_vreg + 0.3, ptop + 0.7, "n")
    pmiddle = snap(px + 0.29 + pl / 2)
    pdrain = snap(px + pl + 0.58 + 0.6)
    for unit, role in zip(pmos, roles):
        stub(canvas, unit["left"], trunk_vreg)
        if role == "D":
            tie_gate(canvas, unit, "left", "right")
        else:
            via1(canvas, pmiddle, centre(unit["gate"])[1])
            if role == "2":
                tie_gate(canvas, unit, "right")
            else:
                stub(canvas, unit["right"], pdrain)
    well = grow((trunk_vreg - 0.3, py - 0.3, px + pl + 0.58, ptop + 0.7), 0.45)
    canvas.box("nwell", *well)
    wire(canvas, "met2", trunk_vreg, centre(pmos[0]["left"])[1], trunk_vreg, centre(pmos[-1]["left"])[1])
    canvas.box("hvi", *grow((x0 + trunk_vss - 0.3, y0 - 0.3, well[2], max(column_top, well[3])), 0.6))

    # gate and drain trunks meet above the transistors
    level = max(column_top, well[3]) + 1.2
    nbias, pbias = level, level + 1.0
    wire(canvas, "met2", middle, first, middle, nbias)
    wire(canvas, "met2", drain, centre(units[1]["right"])[1], drain, pbias)
    wire(canvas, "met2", pdrain, centre(pmos[1]["right"])[1], pdrain, nbias)
    wire(canvas, "met2", pmiddle, centre(pmos[1]["gate"])[1], pmiddle, pbias)
    for x, y in ((middle, nbias), (pdrain, nbias), (drain, pbias), (pmiddle, pbias)):
        via2(canvas, x, y)
    wire(canvas, "met3", middle, nbias, pdrain, nbias)
    wire(canvas, "met3", drain, pbias, pmiddle, pbias)

    canvas.label("met2", "NBIAS", middle, nbias)
    canvas.label("met2", "PBIAS", pmiddle, pbias)
    canvas.label("met2", "VREG", trunk_vreg, centre(pmos[0]["left"])[1])
    canvas.label("met1", "VSS", left, bottom)
    canvas.label("met2", "NR", x0 + trunk_nr, centre(units[1]["left"])[1])
    return canvas.cell


def section_chains(grid, groups):
    """Order of each group's units as runs along the rows it occupies.

    Series runs snake from row to row, and a group starts on the side where the
    one above it ended, so every node between two groups lies on one side of
    the array. Returns, for each group, its start side and its runs as (row,
    columns in order, side the run ends on).
    """
    chains, side = [], "left"
    for k, (*_, parallel) in enumerate(groups):
        runs, start = [], side
        for r in sorted({r for (r, _), owner in grid.items() if owner == k}):
            columns = sorted(c for (row, c), owner in grid.items() if owner == k and row == r)
            forward = side == "left"
            if not parallel:
                side = "right" if forward else "left"
            runs.append((r, columns if forward else columns[::-1], side))
        chains.append((start, runs))
    return chains


def draw_divider(layout):
    canvas = Canvas(layout, "ascul_divider")
    w, body = DIVIDER_UNIT
    groups = divider_groups()
    rows, columns, grid = divider_placement(groups)
    chains = section_chains(grid, groups)
    nodes = [groups[0][1]] + [group[2] for group in groups]
    tracks = row_groups(grid, rows)
    wells = {r + 1: node for node, own in WELL_SECTIONS.values() for r in own}

    # array with a ring of dummies, so grid (r, c) is unit (r + 1, c + 1)
    head = 2.08
    pitch_x, pitch_y = 2.0, snap(body + 2 * head + 0.6)
    units = {}
    for r in range(rows + 2):
        for c in range(columns + 2):
            units[r, c] = resistor(canvas, c * pitch_x, r * pitch_y, w, body)
    area = canvas.bbox("poly")
    resistor_marks(canvas, area, "urpm")

    # Every row carries first-metal tracks over the bodies, one for the dummies
    # and one for each group in the row, in each half. Low ends drop to the
    # lower half and high ends to the upper half, in second metal. Beside the
    # array, second metal trunks join the rows: one for each group's hops,
    # then one for each node.
    dummy = len(groups)
    vss = dummy + len(nodes) - 1

    # channel slots in use on each side, packed from the array outwards
    slots = {"left": {vss}, "right": {vss}}
    for k, (start, runs) in enumerate(chains):
        upper, lower, parallel = groups[k][1], groups[k][2], groups[k][4]
        slots[start].add(dummy + nodes.index(upper))
        slots[runs[-1][2]].add(dummy + nodes.index(lower))
        if not parallel:
            for *_, side in runs[:-1]:
                slots[side].add(k)
    slots = {side: sorted(used) for side, used in slots.items()}

    def track(r, end, k=None):
        slot = 0 if k is None else 1 + tracks[r - 1].index(k)
        first, pitch = DIVIDER_TRACKS
        if end == "low":
            return r * pitch_y + head + first + pitch * slot
        return r * pitch_y + head + body - first - pitch * slot

    def channel(side, slot):
        offset = 2.0 + 0.8 * slots[side].index(slot)
        return area[0] - offset if side == "left" else area[2] + offset

    def drop(r, c, end, k=None):
        x, y = centre(units[r, c][end])
        via1(canvas, x, y)
        wire(canvas, "met2", x, y, x, track(r, end, k))
        via1(canvas, x, track(r, end, k))
        return x

    def run(r, end, k, x1, x2):
        y = track(r, end, k)
        wire(canvas, "met1", x1, y, x2, y)
        return y

    def to_channel(r, end, k, x, side, channel_slot):
        y = run(r, end, k, x, channel(side, channel_slot))
        via1(canvas, channel(side, channel_slot), y)
        return y

    # dummies have both ends on the dummy tracks, which meet VSS on both sides
    # except in the well rows
    for (r, c) in units:
        if not (1 <= r <= rows and 1 <= c <= columns) or grid[r - 1, c - 1] is None:
            drop(r, c, "low")
            drop(r, c, "high")
    for r in range(rows + 2):
        if r in wells:
            continue
        for end in ("low", "high"):
            run(r, end, None, channel("left", vss), channel("right", vss))
            for side in ("left", "right"):
                via1(canvas, channel(side, vss), track(r, end))

    # groups, with each node's trunk on the side where its groups meet
    trunks = {}

    def reach(node, side, y):
        trunks.setdefault(node, (side, []))[1].append(y)

    for k, (start, runs) in enumerate(chains):
        upper, lower, parallel = groups[k][1], groups[k][2], groups[k][4]
        if parallel:
            for r, order, side in runs:
                for c in order:
                    x = drop(r + 1, c + 1, "low", k)
                    reach(upper, side, to_channel(r + 1, "low", k, x, side, dummy + k))
                    x = drop(r + 1, c + 1, "high", k)
                    reach(lower, side, to_channel(r + 1, "high", k, x, side, dummy + k + 1))
            continue
        j = 0
        for n, (r, order, exit_side) in enumerate(runs):
            for i, c in enumerate(order):
                inward, outward = ("low", "high") if j % 2 == 0 else ("high", "low")
                x = drop(r + 1, c + 1, inward, k)
                if j == 0:
                    reach(upper, start, to_channel(r + 1, inward, k, x, start, dummy + k))
                elif i == 0:
                    side = runs[n - 1][2]
                    y1 = to_channel(runs[n - 1][0] + 1, inward, k, previous, side, k)
                    y2 = to_channel(r + 1, inward, k, x, side, k)
                    wire(canvas, "met2", channel(side, k), y1, channel(side, k), y2)
                else:
                    run(r + 1, inward, k, previous, x)
                previous = drop(r + 1, c + 1, outward, k)
                j += 1
        reach(lower, exit_side, to_channel(r + 1, outward, k, previous, exit_side, dummy + k + 1))

    # well rows: dummies and an n-well tie on the well node, beside its trunk
    # A dummy over the well is tied to the well's node rather than VSS, so all
    # three of its terminals share one net and it drops out of the match.
    for r, node in wells.items():
        side = trunks[node][0]
        x = channel(side, dummy + nodes.index(node))
        far = centre(units[r, columns + 1 if side == "left" else 0]["low"])[0]
        for end in ("low", "high"):
            reach(node, side, to_channel(r, end, None, far, side, dummy + nodes.index(node)))
        y0 = r * pitch_y
        if side == "left":
            tie = tap(canvas, area[0] - 1.2, y0 + 0.2, area[0] - 0.6, y0 + head - 0.2, "n")
        else:
            tie = tap(canvas, area[2] + 0.6, y0 + 0.2, area[2] + 1.2, y0 + head - 0.2, "n")
        y = centre(tie)[1]
        wire(canvas, "met1", centre(tie)[0], y, x, y, 0.26)
        via1(canvas, x, y)
        reach(node, side, y)
        well = canvas.box("nwell", area[0] - 1.7, y0 - 0.3, area[2] + 1.7, y0 + body + 2 * head + 0.3)
        canvas.box("hvi", *grow(well, 0.1))

    # third-metal lines above the array for the trim nodes and TOP, below it for TRIP, hysteresis and range
    section = {group[0]: group for group in groups if not group[4]}
    trimmed = [section[f"XRT{k}"][1] for k in range(5)] + [section["XRT4"][2]]
    lines = {node: area[3] + 1.5 + 0.8 * k for k, node in enumerate(trimmed + ["TOP"])}
    lines |= {"TRIP": area[1] - 1.5, "hysteresis": area[1] - 2.3, "range_top": area[1] - 3.1}
    wanted = {node: [channel(trunks[node][0], dummy + nodes.index(node))] for node in lines}
    for node, (side, ys) in trunks.items():
        if node == "VSS":
            continue
        x = channel(side, dummy + nodes.index(node))
        ends = ys + [lines.get(node, min(ys))]
        wire(canvas, "met2", x, min(ends), x, max(ends))
        if node in lines:
            via2(canvas, x, lines[node])

    # SENSE leaves upwards on its own trunk
    side, ys = trunks["SENSE"]
    sense = (channel(side, dummy + nodes.index("SENSE")), max(lines.values()) + 0.8)
    wire(canvas, "met2", sense[0], max(ys), *sense)

    # trim switches in one well on TOP above the array, tied on their left
    # The head section puts the switches' sources below TOP, so the well tie
    # has its own drop to the TOP line.
    trims = [("XMT0", 16), ("XMT1", 16), ("XMT2", 16), ("XMT3", 20), ("XMT4", 24)]
    py = lines["TOP"] + 1.5
    px = snap((area[0] + area[2]) / 2 - 6.0)
    for k, (name, width) in enumerate(trims):
        unit = mos(canvas, px + 3.0 * k, py, width, 0.5)
        for side, node in (("left", trimmed[k]), ("right", trimmed[k + 1])):
            strip = unit[side]
            x = centre(strip)[0]
            via1(canvas, x, strip[1] + 0.16)
            wire(canvas, "met2", x, strip[1] + 0.16, x, lines[node])
            via2(canvas, x, lines[node])
            wanted[node].append(x)
        x, y = centre(unit["gate"])[0], unit["gate"][3] + 0.1
        via1(canvas, x, y)
        wire(canvas, "met2", x, y, x, y + 1.0)
        canvas.label("met2", f"TRIM{k}", x, y + 1.0)
    diffs = canvas.bbox("diff")
    canvas.box("psdm", *grow(diffs, 0.125))
    ntap = tap(canvas, diffs[0] - 1.3, diffs[1], diffs[0] - 0.7, diffs[3], "n")
    x = centre(ntap)[0]
    via1(canvas, x, ntap[1] + 0.16)
    wire(canvas, "met2", x, ntap[1] + 0.16, x, lines["TOP"])
    via2(canvas, x, lines["TOP"])
    wanted["TOP"].append(x)
    well = grow((diffs[0] - 1.3, diffs[1], diffs[2], diffs[3]), 0.5)
    canvas.box("nwell", *well)
    canvas.box("hvi", *grow(well, 0.1))

    # switches and the tap capacitor below the array, each on the side of its node's trunk
    top = lines["range_top"] - 1.5
    devices = [("XMH", 5.0, 0.5, "hysteresis"), ("XMR", 10.0, 0.5, "range_top"), ("XMC", 10.0, 16.0, "TRIP")]
    placed, x = {}, {"left": area[0] + 1.0, "right": area[2] - 1.0}
    for name, width, length, node in devices:
        side = trunks[node][0]
        if side == "right":
            x["right"] -= length + 0.58
        placed[name] = mos(canvas, x[side], top - width - 0.67, width, length)
        x[side] += length + 4.0 if side == "left" else -4.0
    low = min(unit["left"][1] for unit in placed.values()) - 1.6
    ptap = tap(canvas, channel("left", vss) - 0.3, low - 0.6, channel("right", vss) + 0.3, low, "p")
    for unit in placed.values():
        canvas.box("nsdm", *grow(unit["left"][:2] + unit["right"][2:], 0.1, 0.2))
    for side in ("left", "right"):
        x = channel(side, vss)
        wire(canvas, "met2", x, centre(ptap)[1], x, track(rows + 1, "high"))
        via1(canvas, x, centre(ptap)[1])
    cap = placed["XMC"]
    for strip in (placed["XMH"]["right"], placed["XMR"]["right"], cap["left"], cap["right"]):
        canvas.box("met1", strip[0], ptap[3] - 0.1, strip[2], strip[1] + 0.3)

    # drains rise to their lines
    for name, node in (("XMH", "hysteresis"), ("XMR", "range_top")):
        strip = placed[name]["left"]
        x = centre(strip)[0]
        via1(canvas, x, strip[3] - 0.16)
        wire(canvas, "met2", x, strip[3] - 0.16, x, lines[node])
        via2(canvas, x, lines[node])
        wanted[node].append(x)
    x, y = centre(cap["gate"])[0], cap["gate"][3] + 0.1
    via1(canvas, x, y)
    wire(canvas, "met2", x, y, x, lines["TRIP"])
    via2(canvas, x, lines["TRIP"])
    wanted["TRIP"].append(x)

    # HYST and RANGE leave sideways, clear of the drain's rise beside them
    for name, port in (("XMH", "HYST"), ("XMR", "RANGE")):
        unit = placed[name]
        gate = unit["gate"]
        x, y = unit["right"][2] + 0.5, centre(gate)[1]
        canvas.box("met1", gate[0], gate[1], x, gate[3])
        via1(canvas, x, y)
        wire(canvas, "met2", x, y, x, y + 0.8)
        canvas.label("met2", port, x, y + 0.8)
    canvas.box("hvi", *grow((ptap[0], ptap[1], ptap[2], top), 0.4))

    for node, xs in wanted.items():
        wire(canvas, "met3", min(xs), lines[node], max(xs), lines[node])
    # TOP is labelled midway along the highest line, clear of the trunks and lines
    canvas.label("met3", "TOP", snap((min(wanted["TOP"]) + max(wanted["TOP"])) / 2), lines["TOP"])
    canvas.label("met3", "TRIP", wanted["TRIP"][0], lines["TRIP"])
    canvas.label("met2", "SENSE", *sense)
    canvas.label("met1", "VSS", *centre(ptap))
    return canvas.cell


def draw_prereg(layout):
    canvas = Canvas(layout, "ascul_prereg")
    y0 = 0.0
    trunks = {}

    def trunk(net, x, y):
        trunks.setdefault(net, []).append((x, y))

    def left_tie(units, x, kind, net):
        """Tap strip under the left trunk, which takes every left diffusion."""
        top = max(unit["left"][3] for unit in units)
        tap(canvas, x - 0.85 - 0.3, y0 - 0.3, x - 0.85 + 0.3, top, kind)
        for unit in units:
            stub(canvas, unit["left"], x - 0.85)
        wire(canvas, "met2", x - 0.85, y0, x - 0.85, top)
        trunk(net, x - 0.85, y0)

    def gate_trunk(units, x, net):
        for unit in units:
            via1(canvas, x, centre(unit["gate"])[1])
        trunk(net, x, centre(units[0]["gate"])[1])

    def right_trunk(units, x, net):
        for unit in units:
            stub(canvas, unit["right"], x)
        trunk(net, x, centre(units[0]["right"])[1])

    def implant_over(kind, units):
        boxes = [unit["diff"] for unit in units]
        area = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
        return canvas.box(kind, *grow(area, 0.125))

    # pass units in two columns and the error-path PMOS, in one well on VBAT
    pitch = 6.5
    for n in range(2):
        x = 1.0 + pitch * n
        units = column(canvas, x, y0, [(4.0, 1.0)] * 8)
        left_tie(units, x, "n", "VBAT")
        right_trunk(units, x + 1.58 + 0.6, "VREG")
        gate_trunk(units, snap(x + 0.79), "PG")
        implant_over("psdm", units)
    x = 1.0 + pitch * 2
    stack = column(canvas, x, y0, [(2.0, 4.0), (4.0, 1.0), (2.0, 4.0)])
    xmpd, xmea, xmpu = stack
    left_tie(stack, x, "n", "VBAT")
    tie_gate(canvas, xmpd, "right")
    tie_gate(canvas, xmea, "right")
    right_trunk([xmpd], x + 4.58 + 0.6, "PD")
    right_trunk([xmea, xmpu], x + 4.58 + 1.4, "EA")
    gate_trunk([xmpu], snap(x + 0.29 + 2.0), "PD")
    implant_over("psdm", stack)
    well = canvas.box("nwell", 1.0 - 1.15 - 0.45, y0 - 0.75, x + 4.58 + 0.5, canvas.bbox("poly")[3] + 0.5)

    # upper diode in a well of its own on VREG
    x = snap(well[2] + 4.2)
    xmdp = column(canvas, x, y0, [(2.0, 4.0)])
    left_tie(xmdp, x, "n", "VREG")
    tie_gate(canvas, xmdp[0], "right")
    right_trunk(xmdp, x + 4.58 + 0.6, "N1")
    implant_over("psdm", xmdp)
    own = (x - 0.85 - 0.75, y0 - 0.75, x + 4.58 + 0.5, xmdp[0]["gate"][3] + 0.6)
    canvas.box("nwell", *own)

    # lower diode and the error-path NMOS, drawn like the bias units
    x = snap(own[2] + 3.5)
    xmref, xmsense, xmdn = column(canvas, x, y0, [(1.0, 14.0)] * 3)
    nmos = [xmref, xmsense, xmdn]
    left_tie(nmos, x, "p", "VSS")
    tie_gate(canvas, xmdn, "right")
    middle = snap(x + 0.29 + 7.0)
    gate_trunk([xmsense, xmdn], middle, "N1")
    via1(canvas, middle - 3.0, centre(xmref["gate"])[1])
    trunk("NBIAS", middle - 3.0, centre(xmref["gate"])[1])
    drain = x + 14.58
    right_trunk([xmref], drain + 0.6, "EA")
    right_trunk([xmsense], drain + 1.4, "PD")
    implant_over("nsdm", nmos)

    # output capacitor, with a substrate tap on each side
    x = snap(drain + 1.4 + 2.6)
    caps = column(canvas, x, y0, [(20.0, 20.0)] * 2)
    left_tie(caps, x, "p", "VSS")
    right_trunk(caps, x + 20.58 + 0.85, "VSS")
    top = max(unit["right"][3] for unit in caps)
    tap(canvas, x + 20.58 + 0.55, y0 - 0.3, x + 20.58 + 1.15, top, "p")
    middle = snap(x + 0.29 + 10.0)
    gate_trunk(caps, middle, "VREG")
    implant_over("nsdm", caps)

    # trunks rise into a channel of third-metal lines above every column
    area = canvas.bbox("diff", "tap", "nwell")
    canvas.box("hvi", *grow(area, 0.6))
    level = area[3] + 1.5
    for n, (net, ends) in enumerate(sorted(trunks.items())):
        y = level + 0.8 * n
        for x, start in ends:
            wire(canvas, "met2", x, start, x, y)
            via2(canvas, x, y)
        xs = [x for x, _ in ends]
        wire(canvas, "met3", min(xs), y, max(xs) + 0.5 * (len(xs) == 1), y)
        canvas.label("met3", net, xs[0], y)
    return canvas.cell


def main():
    out = Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_bias, draw_prereg, draw_divider):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(out / f"{cell.name}.gds"))
        print(f"wrote {out / cell.name}.gds")


if __name__ == "__main__":
    sys.exit(main())
