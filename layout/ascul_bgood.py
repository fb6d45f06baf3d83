"""Layout of ascul_bgood."""

from primitives import Canvas, Nets, centre, chain, channel, column, grow, lowest, snap, stub, tap, via1, via2, wire

# Pin sides
# The NMOS columns sit on the left over a substrate rail on VSS, the PMOS
# columns in one well on VREG on the right. Every port is labelled on its
# third-metal line in the channel along the top, VSS also on the rail.

PITCH = 0.8
SUPPLY_COLUMNS = (15, 15, 15, 15)
HYSTERESIS_UNITS = 2

# SX and SA stay low, on third-metal lines across the columns, since trunks
# up to the channel tripled the capacitance on SX.
LOCAL = {"SX": 8.0, "SA": 11.0}


def draw(layout):
    canvas = Canvas(layout, "ascul_bgood")
    y0 = 0.0
    rail = y0 - 1.0
    link = y0 - 1.0
    nets = Nets(canvas)
    vias, reach, drain, gate, gate_trunk = nets.vias, nets.reach, nets.drain, nets.gate, nets.gate_trunk

    def tie(units, x, kind, side="left"):
        """Tap strip beside a column, joined to every diffusion on that side."""
        top = max(unit[side][3] for unit in units)
        strip = tap(canvas, x - 0.3, rail - 0.3 if kind == "p" else y0 - 0.3, x + 0.3, top, kind)
        for unit in units:
            to_tap(unit, side, x)
        return strip

    def ptap(x, top):
        """Substrate tap strip down to the rail."""
        return tap(canvas, x - 0.3, rail - 0.3, x + 0.3, top, "p")

    def ntap(x, bottom, top):
        strip = tap(canvas, x - 0.3, bottom, x + 0.3, top, "n")
        via1(canvas, x, strip[3] - 0.3)
        reach("VREG", x, strip[3] - 0.3)
        return strip

    def to_tap(unit, side, x):
        mid = centre(unit[side])
        wire(canvas, "met1", mid[0], mid[1], x, mid[1], 0.26)

    def implant_over(kind, units):
        boxes = [unit["diff"] for unit in units]
        area = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
        return canvas.box(kind, *grow(area, 0.125))

    def buses(unit, names):
        return dict(zip(names, [snap(unit["diff"][2] + 0.6 + PITCH * n) for n in range(len(names))]))

    # reference diodes, BG diode and decision device, sources on VSS
    ax = 0.0
    units = column(canvas, ax, y0, [(2.0, 8.0)] * 5 + [(8.0, 8.0)])
    xmrd, xmex, xmdec = units[:4], units[4], units[5]
    implant_over("nsdm", units)
    tie(units, ax - 0.85, "p")
    bus = buses(xmdec, ["REF", "BG", "DEC"])
    for unit in xmrd:
        drain(unit, bus["REF"], "REF")
        gate(unit, bus["REF"], "REF")
    drain(xmex, bus["BG"], "BG")
    gate(xmex, bus["BG"], "BG")
    drain(xmdec, bus["DEC"], "DEC")
    gate(xmdec, bus["BG"], "BG")
    edge = bus["DEC"]

    # sinks, pull-down of the decision's mirror and XMLIM, gates on REF
    # Series units join through the chains' jumpers; every left end runs to a
    # trunk or to the substrate tap further left.
    bx = snap(edge + 6.0)
    step = 2.0 + 0.67 + 1.2
    sink1, sides, _ = chain(canvas, bx, y0, 4, 2.0, 16.0)
    sink2, _, _ = chain(canvas, bx, y0 + 4 * step, 4, 2.0, 16.0)
    pull, _, _ = chain(canvas, bx, y0 + 8 * step, 2, 2.0, 16.0)
    (xmlim,) = column(canvas, bx, y0 + 10 * step, [(2.0, 16.0)])
    units = sink1 + sink2 + pull + [xmlim]
    implant_over("nsdm", units)
    gate_trunk(units, "REF")
    trunk = {"BG": bx - 1.3, "SW": bx - 2.0, "PULL": bx - 2.7, "DEC": bx - 3.4}
    drain(sink1[0], trunk["BG"], "BG", "left")
    drain(sink2[0], trunk["SW"], "SW", "left")
    drain(pull[0], trunk["PULL"], "PULL", "left")
    drain(xmlim, trunk["DEC"], "DEC", "left")
    left = bx - 4.2
    ptap(left, xmlim["gate"][3])
    for unit in (sink1[-1], sink2[-1], pull[-1]):
        to_tap(unit, "left", left)
    drain(xmlim, sides["right"] + 0.7, "BIASLOW")
    right = snap(sides["right"] + 1.6)
    ptap(right, pull[-1]["gate"][3])

    # supply check's NMOS, the inverters' and the joined hold's pull-downs
    cx = snap(right + 4.0)
    sizes = [(0.42, 8.0)] * 6 + [(0.42, 0.5)] * 5
    units = column(canvas, cx, y0, sizes + [(4.0, 8.0), (1.0, 1.0), (4.0, 4.0)])
    xmsn, xmsm, (xmxn, xmin, xmjn1, xmjn2, xmbn), xcbg, xmsw, xcbl = units[0], units[1:6], units[6:11], units[11], units[12], units[13]
    implant_over("nsdm", units)
    tie(units[:12], cx - 0.85, "p")
    # SA and SX run beside quiet nets, never beside each other
    bus = buses(xmsn, ["SA", "BG", "SX", "BGB", "SUPPLYOK", "SUPPLYLOW", "BIASLOW", "BGOK", "VREG"])
    drain(xmsn, bus["SA"], "SA")
    gate(xmsn, bus["SA"], "SA")
    for unit in xmsm:
        drain(unit, bus["SX"], "SX")
        gate(unit, bus["SA"], "SA")
    drain(xmxn, bus["SUPPLYOK"], "SUPPLYOK")
    gate(xmxn, bus["SX"], "SX")
    drain(xmin, bus["SUPPLYLOW"], "SUPPLYLOW")
    gate(xmin, bus["SUPPLYOK"], "SUPPLYOK")
    drain(xmjn1, bus["BGOK"], "BGOK")
    gate(xmjn1, bus["BIASLOW"], "BIASLOW")
    drain(xmjn2, bus["BGOK"], "BGOK")
    gate(xmjn2, bus["SUPPLYLOW"], "SUPPLYLOW")
    drain(xmbn, bus["BGB"], "BGB")
    gate(xmbn, bus["BGOK"], "BGOK")
    gate(xcbg, bus["BGOK"], "BGOK")
    drain(xmsw, bus["BG"], "BG")
    gate(xmsw, bus["BGB"], "BGB")
    drain(xmsw, cx - 1.6, "SW", "left")

    # MOS capacitors: both diffusions joined under the device, XCBG's on
    # the tap, XCBL's on BIASLOW
    for unit in (xcbg, xcbl):
        low = unit["diff"][1] - 0.6
        canvas.box("met1", unit["left"][0], low, unit["right"][2], low + 0.26)
        for strip in (unit["left"], unit["right"]):
            canvas.box("met1", strip[0], low, strip[2], strip[3])
    drain(xcbl, bus["BIASLOW"], "BIASLOW")
    gate(xcbl, bus["VREG"], "VREG")
    nmos_edge = bus["VREG"]

    # substrate rail under every NMOS column
    wire(canvas, "met1", ax - 0.85, rail, cx - 0.85, rail, 0.4)
    via1(canvas, ax - 0.85, rail)
    reach("VSS", ax - 0.85, rail)

    # PMOS with sources on VREG: the copy, the decision's mirror, XCSA, the
    # stack's diode, the inverters' pull-ups and the chain's bypass, with the
    # joined hold's pull-ups on top, XMJP1 then XMJP2 up from VREG through JOIN
    dx = snap(nmos_edge + 3.5 + 1.6)
    sizes = [(2.0, 16.0)] * 3 + [(2.0, 8.0)] + [(0.42, 16.0)] * 2 + [(0.42, 0.5)] * 3
    units = column(canvas, dx, y0, sizes)
    xmcopy, xmpd, xmpu, xcsa, xmsp1, xmsp2, xmip, xmbp, xmsb = units
    hold, sides, _ = chain(canvas, dx, xmsb["diff"][1] + 0.42 + 0.67 + 1.2, 2, 0.42, 16.0)
    implant_over("psdm", units + hold)
    strip = tie(units + hold[:1], dx - 0.85, "n")
    # the buses start one pitch out, clear of the hold's jumper
    bus = buses(xmcopy, ["JOIN", "PBIAS", "BG", "SA", "PULL", "BGB", "SUPPLYOK", "SUPPLYLOW", "BIASLOW", "BGOK", "CHAINTOP"])
    drain(xmcopy, bus["BG"], "BG")
    gate(xmcopy, bus["PBIAS"], "PBIAS")
    drain(xmpd, bus["PULL"], "PULL")
    gate(xmpd, bus["PULL"], "PULL")
    drain(xmpu, bus["BIASLOW"], "BIASLOW")
    gate(xmpu, bus["PULL"], "PULL")
    for unit in (xmsp1, xmsp2):
        drain(unit, bus["SA"], "SA")
        gate(unit, bus["SA"], "SA")
    gate(xcsa, bus["SA"], "SA")
    low = xcsa["diff"][1] - 0.6
    canvas.box("met1", xcsa["left"][0], low, xcsa["right"][2], low + 0.26)
    for side in ("left", "right"):
        canvas.box("met1", xcsa[side][0], low, xcsa[side][2], xcsa[side][3])
    drain(xmip, bus["SUPPLYLOW"], "SUPPLYLOW")
    gate(xmip, bus["SUPPLYOK"], "SUPPLYOK")
    drain(xmbp, bus["BGB"], "BGB")
    gate(xmbp, bus["BGOK"], "BGOK")
    drain(xmsb, bus["CHAINTOP"], "CHAINTOP")
    gate(xmsb, bus["SUPPLYOK"], "SUPPLYOK")
    drain(hold[1], dx - 0.6, "BGOK", "left")
    gate(hold[0], bus["SUPPLYLOW"], "SUPPLYLOW")
    gate(hold[1], bus["BIASLOW"], "BIASLOW")
    well_left = dx - 1.6
    shared = snap(bus["CHAINTOP"] + 1.0)

    # The tie's own trunk would run beside BGOK's, so it joins the next
    # well tap under the column instead.
    wire(canvas, "met1", dx - 0.85, rail, shared, rail, 0.4)
    for x in (dx - 0.85, shared):
        canvas.box("met1", x - 0.13, rail, x + 0.13, strip[1] + 0.2)

    # supply chain from SX up each column and on to the foot of the next one;
    # the last column ends on VREG through the hysteresis units, and CHAINTOP
    # is the jumper below them
    gx = snap(shared + 2.0)
    columns = []
    x = gx
    for n, count in enumerate(SUPPLY_COLUMNS):
        if n == 2:
            tapx = snap(x + 0.2)
            x = snap(x + 2.0)
        units, sides, end = chain(canvas, x, y0, count, 0.42, 4.0)
        if n == 2:
            ntap(tapx, y0 - 0.3, units[-1]["gate"][3])
        implant_over("psdm", units)
        gate_trunk(units, "VSS")
        columns.append((x, sides, units))
        x = snap(sides["right"] + 0.6 + 1.2 + 1.2)
    first = columns[0][2]
    drain(first[0], gx - 1.3, "SX", "left")

    # The SX inverter's pull-up sits on top of the first column, where its
    # gate reaches SX without crossing the well. SX is charged by a few nA
    # near the level: with the wiring on SX left out of the extraction, the
    # hold at ff, 85 C on a 9 V/ms fall came 100 mV higher.
    x, sides, units = columns[0]
    (xmxp,) = column(canvas, x, units[-1]["diff"][1] + 0.42 + 0.67 + 1.2, [(0.42, 4.0)])
    implant_over("psdm", [xmxp])
    to_tap(xmxp, "left", shared)
    ntap(shared, y0 - 0.3, xmxp["gate"][3] - 0.2)
    gate(xmxp, gx - 1.3, "SX")
    drain(xmxp, snap(sides["right"] + 0.6), "SUPPLYOK")
    for (x, sides, units), (nx, _, after) in zip(columns, columns[1:]):
        down = snap(sides["right"] + 0.6)
        up = snap(nx - 1.2)
        end_y = stub(canvas, units[-1]["right"], down)
        start_y = stub(canvas, after[0]["left"], up)
        wire(canvas, "met2", down, end_y, down, link)
        via1(canvas, down, link)
        wire(canvas, "met1", down, link, up, link, 0.26)
        via1(canvas, up, link)
        wire(canvas, "met2", up, link, up, start_y)
    x, sides, last = columns[-1]
    drain(last[-HYSTERESIS_UNITS], snap(sides["right"] + 0.6), "CHAINTOP")
    right = snap(sides["right"] + 1.4)
    to_tap(last[-1], "right", right)
    ntap(right, y0 - 0.3, last[-1]["gate"][3])

    # reference chain, twelve units from VREG down to REF, gates on VSS
    fx = snap(right + 2.0)
    reference, sides, end = chain(canvas, fx, y0, 12, 0.5, 20.0)
    implant_over("psdm", reference)
    gate_trunk(reference, "VSS")
    to_tap(reference[0], "left", right)
    drain(reference[-1], fx - 1.3, "REF", end)
    far = snap(sides["right"] + 0.8)
    ntap(far, y0 - 0.3, reference[-1]["gate"][3])
    pmos_top = max(unit["gate"][3] for unit in first + reference + hold + [xmxp])
    canvas.box("nwell", well_left, y0 - 0.75, far + 0.75, pmos_top + 0.75)
    area = canvas.bbox("diff", "tap", "nwell")
    canvas.box("hvi", *grow(area, 0.6))

    # SX and SA across the columns
    for net, y in LOCAL.items():
        columns = {}
        for x, start in vias[net]:
            low, high = columns.get(x, (start, start))
            columns[x] = (min(low, start, y), max(high, start, y))
        for x, (low, high) in columns.items():
            wire(canvas, "met2", x, low, x, high)
            via2(canvas, x, y)
        wire(canvas, "met3", min(columns), y, max(columns), y)

    # trunks rise into a channel of third-metal lines above every column
    ports = ["VREG", "VSS", "PBIAS", "BG", "BGOK", "BGB"]
    order = ports + ["REF", "DEC", "BIASLOW", "PULL", "SW", "SUPPLYOK", "SUPPLYLOW", "CHAINTOP"]
    rows = [(net, lowest(vias[net])) for net in order]
    heights = channel(canvas, rows, area[3] + 1.5, PITCH)
    for net, ends in rows:
        if net in ports:
            canvas.label("met3", net, ends[0][0], heights[net])
    canvas.label("met1", "VSS", ax - 0.85, rail)
    return canvas.cell
