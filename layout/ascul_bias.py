"""Layout of ascul_bias."""

from primitives import Canvas, centre, column, grow, implant, resistor, resistor_marks, snap, stub, tap, tie_gate, via1, via2, wire

# width and drawn length of one res_high_po strip
BIAS_STRIP = (0.35, 91.0)


def draw(layout):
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
