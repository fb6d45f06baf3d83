"""Assembly of the six drawn leaves into ascul_core, and the tops around it.

Floorplan, in um from the macro's lower left corner:

    y 267  VBAT strap (fifth metal), TRIM and SENSE pins (fourth metal) above
           +------------------------+ +-------------------------------+
           | ascul_bgood, turned    | |                               |
           | 270 deg, ports on its  |V|  ascul_divider                |
           | right  | ascul_startup |c|  (TRIM at the top, TRIP,      |
           |        | turned too    |h|   RANGE and HYST at the bottom)|
           +------------------------+a|                               |
           | ascul_prereg           |n|                               |
    y 56   +------------------------+ +-------------------------------+
           channel A: third-metal tracks of HYST, BGB, VREG, NBIAS, PBIAS, BGOK, RANGE
    y 6    | ascul_bias            |  | ascul_trip                | OUT
    y 0    VSS strap (fifth metal), OUT pin (fourth metal) at the bottom edge

The trip stage stands beside the bias core unrotated, so its trip NMOS and
mirror copy lie as the bias's diode units and PMOS mirror do, about 110 um to
their right. TRIP drops straight from the divider to the trip stage's left
edge in the gap between the two cells, and HYST runs in channel A's lowest
track, under every other track, so neither crosses a wire that swings to VBAT:
OUT leaves the trip stage downwards, and the trip stage's VBAT leaves to the
right under channel A and rises along the macro's right edge.

Wires between the leaves: third metal runs along the channels (horizontal in
channel A, vertical in channel V beside the divider), fourth metal rises from
each port to its channel over the cells, and the two never meet but through a
via. The leaves use no metal above the third.
"""

import klayout.db as db

import ascul_bgood
import ascul_bias
import ascul_divider
import ascul_prereg
import ascul_startup
import ascul_trip
from primitives import Canvas, via1, via2, via3, via4, wire

LEAVES = {
    "ascul_startup": ascul_startup, "ascul_bias": ascul_bias, "ascul_prereg": ascul_prereg,
    "ascul_divider": ascul_divider, "ascul_bgood": ascul_bgood, "ascul_trip": ascul_trip,
}

# leaf: (quarter turns anticlockwise, left edge, bottom edge)
PLACE = {
    "ascul_bias": (0, 2.0, 6.0),
    "ascul_trip": (0, 110.0, 6.0),
    "ascul_divider": (0, 101.0, 56.0),
    "ascul_prereg": (0, 2.0, 56.0),
    "ascul_bgood": (3, 2.0, 114.7),
    "ascul_startup": (3, 61.0, 114.7),
}

# the leaves' extent, with the left VSS wire 0.8 um in from the left edge,
# the right VBAT wire 1.5 um in from the right edge, and the straps
WIDTH = 226.0
HEIGHT = 268.0
# Fifth-metal straps 3 um wide: above the 1.6 um that the kit asks, with room
# for a 1.6 um via pad, and far from limiting the buffer's edge current
# (design notes, The tops as macros).
VSS_STRAP = (0.0, 3.0)
VBAT_STRAP = (264.5, 267.5)

# channel A: one third-metal track a net, HYST lowest so that no other track
# lies between the trip stage and it; a 1 um pitch leaves 0.65 um between a
# 0.4 um via pad and the next 0.3 um track, over the 0.3 um the kit asks
TRACK = {"HYST": 41.5, "BGB": 42.5, "VREG": 43.5, "NBIAS": 44.5, "PBIAS": 45.5, "BGOK": 46.5, "RANGE": 47.5}
# channel V: one third-metal trunk a net, at the same pitch, between
# ascul_startup (right edge 90.2 um) and ascul_divider (left edge 101 um)
TRUNK = {"EA": 91.5, "VBAT": 92.5, "VREG": 93.5, "NBIAS": 94.5, "PBIAS": 95.5, "BGOK": 96.5, "BGB": 97.5}
CHANNEL_V_FOOT = 56.0  # the foot of the left column and of the divider
# fourth-metal verticals of their own
VSS_LEFT = 0.8  # left of every leaf
VSS_GAP = 102.6  # 1 um clear of the divider's own via at the end of its VSS rail
TRIP_X = 103.94  # under the divider's TRIP port, in the gap beside the trip stage
HYST_X = 108.2  # in the same gap, 4.3 um from TRIP and 1.8 um from the trip stage
VBAT_RIGHT = 224.5  # 1.8 um right of the divider
LAYER_OF = {68: "met1", 69: "met2", 70: "met3"}


class Leaf:
    """A placed leaf: its transform and its labelled ports in the assembly's um."""

    def __init__(self, layout, name):
        self.cell = LEAVES[name].draw(layout)
        turns, left, bottom = PLACE[name]
        turn = db.DCplxTrans(1.0, 90.0 * turns, False, 0.0, 0.0)
        box = self.cell.dbbox().transformed(turn)
        self.trans = db.DCplxTrans(1.0, 0.0, False, left - box.left, bottom - box.bottom) * turn
        self.box = self.cell.dbbox().transformed(self.trans)
        self.ports = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 5:
                continue
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                point = self.trans * db.DPoint(shape.dtext.x, shape.dtext.y)
                self.ports.setdefault(shape.dtext.string, []).append((LAYER_OF[info.layer], round(point.x, 3), round(point.y, 3)))

    def port(self, net, layer=None):
        found = [p for p in self.ports[net] if layer is None or p[0] == layer]
        assert len(found) == 1, f"{self.cell.name}: {net} on {layer}: {found}"
        return found[0]


def up(canvas, layer, x, y):
    """A via stack from a port's metal to the fourth; a third-metal pad of its
    own is 0.5 um square, the least area the kit allows."""
    if layer == "met1":
        via1(canvas, x, y)
    if layer in ("met1", "met2"):
        via2(canvas, x, y)
        canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via3(canvas, x, y)


def path(canvas, layer, points, width=0.3):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(canvas, layer, x1, y1, x2, y2, width)


def assemble(layout):
    """ascul_core: the six leaves and the wires between them, no straps and no pins."""
    canvas = Canvas(layout, "ascul_core")
    leaf = {name: Leaf(layout, name) for name in PLACE}
    for item in leaf.values():
        canvas.cell.insert(db.DCellInstArray(item.cell.cell_index(), item.trans))
    startup, bias, prereg = leaf["ascul_startup"], leaf["ascul_bias"], leaf["ascul_prereg"]
    divider, bgood, trip = leaf["ascul_divider"], leaf["ascul_bgood"], leaf["ascul_trip"]

    def rise(item, net, layer=None):
        layer, x, y = item.port(net, layer)
        up(canvas, layer, x, y)
        return x, y

    # channel V: each left-column port runs right in fourth metal to its trunk
    reach = {net: [] for net in TRUNK}
    for item, nets in ((prereg, ["EA", "VBAT", "VREG", "NBIAS"]), (startup, ["EA", "VBAT", "VREG", "NBIAS", "PBIAS"]),
                       (bgood, ["VREG", "PBIAS", "BGOK", "BGB"])):
        for net in nets:
            x, y = rise(item, net)
            path(canvas, "met4", [(x, y), (TRUNK[net], y)])
            via3(canvas, TRUNK[net], y)
            reach[net].append(y)
    for net, ys in reach.items():
        low = CHANNEL_V_FOOT if net in TRACK else min(ys)
        high = VBAT_STRAP[0] + 1.5 if net == "VBAT" else max(ys)
        wire(canvas, "met3", TRUNK[net], low, TRUNK[net], high)
        if net in TRACK:
            # down through channel A in fourth metal, under the other tracks
            via3(canvas, TRUNK[net], CHANNEL_V_FOOT)
            path(canvas, "met4", [(TRUNK[net], CHANNEL_V_FOOT), (TRUNK[net], TRACK[net])])
            via3(canvas, TRUNK[net], TRACK[net])

    # channel A: the bias core's and the trip stage's ports rise to their tracks
    span = {net: [TRUNK[net]] for net in ("BGB", "VREG", "NBIAS", "PBIAS", "BGOK")}
    for item, nets in ((bias, ["VREG", "NBIAS", "PBIAS"]), (trip, ["NBIAS", "BGB", "VREG", "PBIAS", "BGOK"])):
        for net in nets:
            x, y = rise(item, net)
            path(canvas, "met4", [(x, y), (x, TRACK[net])])
            via3(canvas, x, TRACK[net])
            span[net].append(x)
    for net, xs in span.items():
        wire(canvas, "met3", min(xs), TRACK[net], max(xs), TRACK[net])

    # TRIP: the trip stage's first-metal port runs out into the gap, and one
    # fourth-metal wire joins it straight to the divider's tap
    _, x, y = trip.port("TRIP")
    wire(canvas, "met1", TRIP_X - 0.2, y, x, y, 0.3)
    up(canvas, "met1", TRIP_X, y)
    _, dx, dy = divider.port("TRIP")
    assert abs(dx - TRIP_X) < 0.01, dx
    via3(canvas, dx, dy)
    wire(canvas, "met4", TRIP_X, y, TRIP_X, dy)

    # HYST: out of the trip stage's left edge, along the lowest track, up to
    # the divider's switch gate
    _, x, y = trip.port("HYST")
    wire(canvas, "met3", HYST_X, y, x + 0.3, y)
    via3(canvas, HYST_X, y)
    path(canvas, "met4", [(HYST_X, y), (HYST_X, TRACK["HYST"])])
    via3(canvas, HYST_X, TRACK["HYST"])
    hx, hy = rise(divider, "HYST")
    path(canvas, "met4", [(hx, hy), (hx, TRACK["HYST"])])
    via3(canvas, hx, TRACK["HYST"])
    wire(canvas, "met3", HYST_X, TRACK["HYST"], hx, TRACK["HYST"])

    # RANGE: down to a stub on its track, where each top straps it
    rx, ry = rise(divider, "RANGE")
    path(canvas, "met4", [(rx, ry), (rx, TRACK["RANGE"])])
    via3(canvas, rx, TRACK["RANGE"])

    # VSS: a fourth-metal wire down the left edge takes the left column and
    # the bias core, one in the gap takes the divider, and the trip stage
    # drops straight to the strap. Supply wires and the pins' wires are
    # 0.6 um, twice the kit's least width, so that a pin's wire is as wide as
    # the pin and a supply wire carries the buffer's edge (design notes, The
    # tops as macros); signal wires are the kit's 0.3 um.
    for item, net_layer in ((prereg, "met3"), (bgood, "met3"), (startup, "met1")):
        x, y = rise(item, "VSS", net_layer)
        path(canvas, "met4", [(x, y), (VSS_LEFT, y)])
    _, x, y = bias.port("VSS")
    low = y + 3.0
    wire(canvas, "met1", VSS_LEFT - 0.2, low, x + 0.2, low, 0.4)
    up(canvas, "met1", VSS_LEFT, low)
    top = bgood.port("VSS", "met3")[2]
    wire(canvas, "met4", VSS_LEFT, sum(VSS_STRAP) / 2, VSS_LEFT, top, 0.6)
    _, x, y = divider.port("VSS")
    up(canvas, "met1", VSS_GAP, y)
    wire(canvas, "met4", VSS_GAP, sum(VSS_STRAP) / 2, VSS_GAP, y, 0.6)
    _, x, y = trip.port("VSS")
    up(canvas, "met1", x, y)
    wire(canvas, "met4", x, sum(VSS_STRAP) / 2, x, y, 0.6)
    feet = {"VSS": [VSS_LEFT, VSS_GAP, x]}

    # VBAT: the trip stage's leaves to the right under channel A and rises
    # along the right edge; the left column's trunk rises in channel V
    x, y = rise(trip, "VBAT")
    # 0.3 um where it passes OUT's port, 0.45 um above OUT's via pad
    wire(canvas, "met4", x, y, VBAT_RIGHT, y)
    wire(canvas, "met4", VBAT_RIGHT, y, VBAT_RIGHT, sum(VBAT_STRAP) / 2, 0.6)
    via3(canvas, TRUNK["VBAT"], sum(VBAT_STRAP) / 2)
    feet["VBAT"] = [TRUNK["VBAT"], VBAT_RIGHT]

    # OUT: straight down through the trip stage to the bottom edge
    x, y = rise(trip, "OUT")
    wire(canvas, "met4", x, 0.3, x, y, 0.6)
    feet["OUT"] = x

    # TRIM: straight up from the divider to the top edge
    feet["TRIM"] = {}
    for n in range(5):
        x, y = rise(divider, f"TRIM{n}")
        wire(canvas, "met4", x, y, x, HEIGHT - 0.3, 0.6)
        feet["TRIM"][n] = x

    canvas.feet = feet
    canvas.leaf = leaf
    return canvas


def strap(canvas, net, x):
    """A fifth-metal strap across the macro, taking the fourth-metal wires at x."""
    low, high = VSS_STRAP if net == "VSS" else VBAT_STRAP
    canvas.box("met5", 0.0, low, WIDTH, high)
    for at in x:
        via4(canvas, at, (low + high) / 2)
    canvas.label("met5", net, 1.0, (low + high) / 2)


def top(layout, name, cells):
    """ascul_uvlo (cells=1) or ascul_uvlo2 (cells=2): the core, its straps and its pins."""
    core = assemble(layout)
    canvas = Canvas(layout, name)
    canvas.cell.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans()))
    feet = core.feet
    divider, prereg = core.leaf["ascul_divider"], core.leaf["ascul_prereg"]

    # EA to PG, in both tops: the pass gate joins the error path's output
    _, px, py = prereg.port("PG")
    _, ex, ey = prereg.port("EA")
    up(canvas, "met3", px, py)
    path(canvas, "met4", [(px, py), (12.0, py), (12.0, ey), (ex, ey)])

    # SENSE and TOP: joined to VBAT in one-cell use; SENSE is a pin in two-cell use
    _, sx, _ = divider.port("SENSE")
    _, _, ty = divider.port("TOP")
    vbat = list(feet["VBAT"])
    if cells == 1:
        up(canvas, "met2", sx, ty)
        wire(canvas, "met4", sx, ty, sx, sum(VBAT_STRAP) / 2, 0.6)
        vbat.append(sx)
    else:
        y = ty + 0.8
        up(canvas, "met2", sx, y)
        wire(canvas, "met4", sx, y, sx, HEIGHT - 0.3, 0.6)
        pin(canvas, "SENSE", sx, HEIGHT)

    # RANGE: to VSS in one-cell use, to VBAT in two-cell use
    _, rx, _ = divider.port("RANGE")
    if cells == 1:
        wire(canvas, "met3", VSS_GAP, TRACK["RANGE"], rx, TRACK["RANGE"])
        via3(canvas, VSS_GAP, TRACK["RANGE"])
    else:
        # down onto the trip stage's VBAT wire, beside its port
        tx, ty = core.leaf["ascul_trip"].port("VBAT")[1:]
        joint = tx + 1.2
        wire(canvas, "met3", rx, TRACK["RANGE"], joint, TRACK["RANGE"])
        via3(canvas, joint, TRACK["RANGE"])
        wire(canvas, "met4", joint, TRACK["RANGE"], joint, ty)

    strap(canvas, "VSS", feet["VSS"])
    strap(canvas, "VBAT", vbat)
    pin(canvas, "OUT", feet["OUT"], 0.0)
    for n, x in feet["TRIM"].items():
        pin(canvas, f"TRIM{n}", x, HEIGHT)
    return canvas.cell


def pin(canvas, net, x, y):
    """A fourth-metal pin at the macro's edge, 0.6 um wide and 1 um deep."""
    inward = -1.0 if y >= HEIGHT else 1.0
    canvas.box("met4", x - 0.3, y, x + 0.3, y + inward)
    canvas.label("met4", net, x, y + inward / 2)
