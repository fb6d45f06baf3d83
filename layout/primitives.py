"""Drawing primitives shared by the cell scripts, in um."""

try:
    import klayout.db as db
except ImportError:  # the divider's placement needs no klayout, so tests can import it anyway
    db = None

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABEL_PURPOSE = 5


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


def via(canvas, x, y, cut, pads):
    """A square cut of half-size cut[1] on layer cut[0], with a square pad of
    its own half-size on each metal of pads."""
    layer, half = cut
    canvas.box(layer, x - half, y - half, x + half, y + half)
    for metal, pad in pads:
        canvas.box(metal, x - pad, y - pad, x + pad, y + pad)


def via1(canvas, x, y):
    via(canvas, x, y, ("via1", 0.075), [("met1", 0.16), ("met2", 0.16)])


def via2(canvas, x, y):
    via(canvas, x, y, ("via2", 0.1), [("met2", 0.185), ("met3", 0.185)])


def via3(canvas, x, y):
    """Third to fourth metal, with 0.4 um pads that sit on the wires either side."""
    via(canvas, x, y, ("via3", 0.1), [("met3", 0.2), ("met4", 0.2)])


def via4(canvas, x, y):
    """Fourth to fifth metal."""
    via(canvas, x, y, ("via4", 0.4), [("met4", 0.6), ("met5", 0.8)])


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


def chain(canvas, x, y, count, w, l):
    """Equal transistors in series, stacked upwards from (x, y).

    Each unit shares its lower node with the next through a second-metal
    jumper beside the column, on alternate sides, so no wire crosses a gate.
    The chain starts at the first unit's left diffusion. Returns the units,
    the jumper x of each side and the side of the last unit's free diffusion.
    """
    units = column(canvas, x, y, [(w, l)] * count)
    sides = {"left": x - 0.6, "right": x + l + 0.58 + 0.6}
    for k in range(count - 1):
        side = "right" if k % 2 == 0 else "left"
        first = stub(canvas, units[k][side], sides[side])
        second = stub(canvas, units[k + 1][side], sides[side])
        wire(canvas, "met2", sides[side], first, sides[side], second)
    return units, sides, "left" if count % 2 == 0 else "right"


class Nets:
    """Via sites gathered by net while a cell draws its devices, for the trunks drawn after them."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.vias = {}

    def reach(self, net, x, y):
        self.vias.setdefault(net, []).append((x, y))

    def drain(self, unit, x, net, side="right"):
        self.reach(net, x, stub(self.canvas, unit[side], x))

    def gate(self, unit, x, net):
        """Gate contact widened in first metal to a trunk beside the column."""
        strip = unit["gate"]
        y = centre(strip)[1]
        self.canvas.box("met1", strip[0], strip[1], x, strip[3])
        via1(self.canvas, x, y)
        self.reach(net, x, y)

    def gate_trunk(self, units, net):
        x = centre(units[0]["gate"])[0]
        for unit in units:
            via1(self.canvas, x, centre(unit["gate"])[1])
            self.reach(net, x, centre(unit["gate"])[1])


def channel(canvas, rows, level, pitch=0.8):
    """Third-metal lines above a cell's columns, one a net at pitch from level.
    Each row is (net, ends): a second-metal riser goes from every (x, start)
    up to the line, an end whose start is None only stretches the line, and a
    line with one end runs 0.5 um on. Returns the height of each net's line."""
    heights = {}
    for n, (net, ends) in enumerate(rows):
        y = level + pitch * n
        for x, start in ends:
            if start is not None:
                wire(canvas, "met2", x, start, x, y)
                via2(canvas, x, y)
        xs = [x for x, _ in ends]
        wire(canvas, "met3", min(xs), y, max(xs) + 0.5 * (len(xs) == 1), y)
        heights[net] = y
    return heights


def lowest(ends):
    """The lowest start of each x among (x, start) via sites, by x."""
    columns = {}
    for x, start in ends:
        columns[x] = min(start, columns.get(x, start))
    return sorted(columns.items())
