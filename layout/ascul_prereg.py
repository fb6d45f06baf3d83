"""Layout of ascul_prereg."""

from primitives import Canvas, centre, channel, column, grow, snap, stub, tap, tie_gate, via1, wire


def draw(layout):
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
    rows = sorted(trunks.items())
    heights = channel(canvas, rows, area[3] + 1.5)
    for net, ends in rows:
        canvas.label("met3", net, ends[0][0], heights[net])
    return canvas.cell
