"""Layout of ascul_trip."""

from primitives import Canvas, Nets, centre, chain, channel, column, grow, lowest, mos, snap, tap, tie_gate, via1, wire

# Orientation and pin sides
# XM2 and XM1 lie as the diode units and the PMOS mirror of ascul_bias do:
# channel along x, source on the left, gate contact above. Place the cell
# beside ascul_bias unrotated and unmirrored. TRIP (met1) and HYST (met3)
# leave on the left edge, the divider's side; LA, LB, DRV and OUT stay in the
# right half, and OUT leaves at the right. VSS is the met1 rail along the
# bottom, and the other ports are labelled on their met3 lines on top.


def draw(layout):
    canvas = Canvas(layout, "ascul_trip")
    y0 = 0.0
    rail = y0 - 1.0
    nets = Nets(canvas)
    vias, reach, drain, gate, gate_trunk = nets.vias, nets.reach, nets.drain, nets.gate, nets.gate_trunk

    def tie(units, x, kind, net):
        """Tap strip left of a column, joined to every left diffusion."""
        top = max(unit["left"][3] for unit in units)
        bottom = rail - 0.3 if kind == "p" else y0 - 0.3
        strip = tap(canvas, x - 0.3, bottom, x + 0.3, top, kind)
        for unit in units:
            left = centre(unit["left"])
            wire(canvas, "met1", left[0], left[1], x, left[1], 0.26)
        canvas.box("met1", strip[0], strip[1], strip[2], max(strip[3], left[1] + 0.13))
        if kind == "n":
            via1(canvas, x, left[1])
            reach(net, x, left[1])
        return strip

    def beside(unit, w, l):
        """A series switch right of a unit, its left diffusion joined to the unit's right one."""
        x = unit["diff"][2] + 0.6
        switch = mos(canvas, x, unit["diff"][1], w, l)
        ours, theirs = unit["right"], switch["left"]
        canvas.box("met1", ours[0], max(ours[1], theirs[1]), theirs[2], min(ours[3], theirs[3]))
        return switch

    def tie_through(unit):
        """Right diffusion of a MOS capacitor to its left one, under the diffusion."""
        left, right = unit["left"], unit["right"]
        low = unit["diff"][1] - 0.6
        canvas.box("met1", left[0], low, right[2], low + 0.26)
        for strip in (left, right):
            canvas.box("met1", strip[0], low, strip[2], strip[3])

    def implant_over(kind, units):
        boxes = [unit["diff"] for unit in units]
        area = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
        return canvas.box(kind, *grow(area, 0.125))

    # trip NMOS, the NMOS half of both starved inverters, the X2 hold and the
    # brown-out reset's clears of X2 and HYST
    ax = 0.0
    xm43, xm42, xm8, xm6, xm33, xm2 = column(canvas, ax, y0, [(0.42, 0.5)] * 3 + [(1.0, 14.0)] * 3)
    xm5 = beside(xm6, 0.42, 0.5)
    xm32 = beside(xm33, 0.42, 0.5)
    implant_over("nsdm", [xm43, xm42, xm8, xm6, xm33, xm2, xm5, xm32])
    tie([xm43, xm42, xm8, xm6, xm33, xm2], ax - 0.85, "p", "VSS")
    gate_trunk([xm6, xm33], "NBIAS")
    bus = dict(zip(["X1", "BGB", "X2", "HYST"], [snap(xm5["diff"][2] + 0.6 + 0.8 * n) for n in range(4)]))
    drain(xm2, bus["X1"], "X1")
    gate(xm5, bus["X1"], "X1")
    drain(xm5, bus["X2"], "X2")
    drain(xm8, bus["X2"], "X2")
    gate(xm32, bus["X2"], "X2")
    drain(xm32, bus["HYST"], "HYST")
    gate(xm8, bus["BGB"], "BGB")
    drain(xm42, bus["X2"], "X2")
    drain(xm43, bus["HYST"], "HYST")
    for unit in (xm42, xm43):
        gate(unit, snap(bus["HYST"] + 0.8), "RESET")

    # TRIP leaves to the left over the tap, in first metal
    strip = xm2["gate"]
    edge = ax - 3.0
    canvas.box("met1", edge, strip[1], strip[2], strip[3])
    canvas.label("met1", "TRIP", edge + 0.2, centre(strip)[1])

    # a second substrate tap beyond the switches and RESET's riser keeps every
    # n-diffusion within 15 um of one
    far = max(bus.values()) + 1.8
    tap(canvas, far - 0.3, rail - 0.3, far + 0.3, xm33["gate"][3], "p")

    # PMOS half of both starved inverters, the mirror copy and the VREG-domain holds, in a well on VREG
    bx = snap(far + 0.3 + 3.0 + 1.6)
    xm3, xm30, xm1, xm7, xm34 = column(canvas, bx, y0, [(2.0, 4.0)] * 3 + [(0.42, 0.5)] * 2)
    xm4 = beside(xm3, 0.42, 0.5)
    xm31 = beside(xm30, 0.42, 0.5)
    pmos = [xm3, xm30, xm1, xm7, xm34, xm4, xm31]
    implant_over("psdm", pmos)
    tie([xm3, xm30, xm1, xm7, xm34], bx - 0.85, "n", "VREG")
    gate_trunk([xm3, xm30, xm1], "PBIAS")
    bus = dict(zip(["X1", "BGOK", "X2", "HYST"], [snap(xm4["diff"][2] + 0.6 + 0.8 * n) for n in range(4)]))
    drain(xm1, bus["X1"], "X1")
    drain(xm7, bus["X1"], "X1")
    gate(xm4, bus["X1"], "X1")
    drain(xm4, bus["X2"], "X2")
    gate(xm31, bus["X2"], "X2")
    drain(xm31, bus["HYST"], "HYST")
    drain(xm34, bus["HYST"], "HYST")
    gate(xm7, bus["BGOK"], "BGOK")
    gate(xm34, bus["BGOK"], "BGOK")
    top = max(unit["gate"][3] for unit in pmos)
    well = canvas.box("nwell", bx - 1.6, y0 - 0.75, xm4["diff"][2] + 0.5, top + 0.5)

    # level shifter and buffer NMOS, the VBAT-domain holds, with XM9 on top
    # XM9's gate rises straight to the HYST line, so HYST meets no wire of LA, LB, DRV or OUT.
    cx = snap(max(well[2] + 3.5, max(bus.values()) + 2.5))
    sizes = [(0.42, 0.5), (0.42, 0.5), (1.0, 0.5), (0.42, 0.5), (2.0, 2.0), (1.0, 0.5), (1.0, 0.5), (1.0, 0.5)]
    xm29, xm18, xm17, xm15, xcla, xm13, xm10, xm9 = column(canvas, cx, y0, sizes)
    nmos = [xm29, xm18, xm17, xm15, xcla, xm13, xm10, xm9]
    implant_over("nsdm", nmos)
    tie(nmos, cx - 0.85, "p", "VSS")
    tie_through(xcla)
    gate_trunk([xm9], "HYST")
    bus = dict(zip(["X2", "LA", "LB", "HOLD", "DRV", "OUT", "BGOK"], [snap(xcla["diff"][2] + 0.6 + 0.8 * n) for n in range(7)]))
    gate(xm10, bus["X2"], "X2")
    drain(xm10, bus["LB"], "LB")
    drain(xm9, bus["LA"], "LA")
    drain(xm13, bus["LA"], "LA")
    gate(xm13, bus["HOLD"], "HOLD")
    gate(xcla, bus["LA"], "LA")
    drain(xm15, bus["DRV"], "DRV")
    gate(xm15, bus["LA"], "LA")
    drain(xm17, bus["OUT"], "OUT")
    gate(xm17, bus["DRV"], "DRV")
    drain(xm18, bus["OUT"], "OUT")
    gate(xm18, bus["HOLD"], "HOLD")
    drain(xm29, bus["HOLD"], "HOLD")
    gate(xm29, bus["BGOK"], "BGOK")

    # latch PMOS, its capacitor and the buffer PMOS in a well on VBAT
    dx = snap(bus["BGOK"] + 3.5 + 1.6)
    xm16, xm14, xclb, xm12, xm11 = column(canvas, dx, y0, [(2.0, 0.5), (1.0, 0.5), (2.0, 2.0), (0.42, 2.0), (0.42, 4.0)])
    latch = [xm16, xm14, xclb, xm12, xm11]
    tie(latch, dx - 0.85, "n", "VBAT")
    tie_through(xclb)
    bus = dict(zip(["LA", "LB", "DRV", "OUT"], [snap(xm11["diff"][2] + 0.6 + 0.8 * n) for n in range(4)]))
    drain(xm11, bus["LA"], "LA")
    gate(xm11, bus["LB"], "LB")
    drain(xm12, bus["LB"], "LB")
    gate(xm12, bus["LA"], "LA")
    gate(xclb, bus["LB"], "LB")
    drain(xm14, bus["DRV"], "DRV")
    gate(xm14, bus["LA"], "LA")
    drain(xm16, bus["OUT"], "OUT")
    gate(xm16, bus["DRV"], "DRV")

    # VBAT-domain hold pull-up, XM26 to XM28, beside the latch in the same well
    ex = snap(bus["OUT"] + 1.0 + 1.6 + 0.6)
    pullup, sides, end = chain(canvas, ex, y0, 3, 0.42, 20.0)
    drain(pullup[-1], sides[end], "HOLD", end)
    gate_trunk(pullup, "BGOK")
    start = centre(pullup[0]["left"])
    ties = [tap(canvas, x - 0.3, y0 - 0.3, x + 0.3, pullup[-1]["gate"][3], "n") for x in (sides["left"] - 1.0, sides["right"] + 1.0)]
    wire(canvas, "met1", start[0], start[1], sides["left"] - 1.0, start[1], 0.26)
    for strip in ties:
        via1(canvas, centre(strip)[0], strip[3] - 0.3)
        reach("VBAT", centre(strip)[0], strip[3] - 0.3)
    implant_over("psdm", latch)
    implant_over("psdm", pullup)
    top = max(unit["gate"][3] for unit in latch + pullup)
    well = canvas.box("nwell", dx - 1.6, y0 - 0.75, sides["right"] + 1.75, top + 0.5)
    latch_out = bus["OUT"]

    # brown-out reset: the clears of LA, OUT and BGOK, with the release stack on top
    # The stack is a two-unit chain whose jumper is on the right, so XM37's
    # free diffusion, RESET, is on the left and rises straight to its line.
    fx = snap(well[2] + 3.5)
    xm39, xm40, xm41 = column(canvas, fx, y0, [(0.42, 0.5)] * 3)
    stack, stack_sides, _ = chain(canvas, fx, xm41["diff"][3] + 0.67 + 1.2, 2, 0.42, 4.0)
    xm38, xm37 = stack
    clears = [xm39, xm40, xm41]
    implant_over("nsdm", clears + stack)
    tie(clears + [xm38], fx - 0.85, "p", "VSS")
    bus = dict(zip(["RESET", "LA", "OUT", "BGOK", "VBAT"],
                   [snap(stack_sides["right"] + 0.8 * (n + 1)) for n in range(5)]))
    for unit, net in zip(clears, ["LA", "OUT", "BGOK"]):
        drain(unit, bus[net], net)
        gate(unit, bus["RESET"], "RESET")
    gate_trunk([xm38], "VREG")
    gate(xm37, bus["VBAT"], "VBAT")
    rise_x = centre(xm37["left"])[0]
    via1(canvas, rise_x, centre(xm37["left"])[1])
    reach("RESET", rise_x, centre(xm37["left"])[1])

    # PEAK's capacitor, diode and detector in a well of their own on PEAK
    gx = snap(bus["VBAT"] + 0.5 + 1.6)
    xcpk, xm36, xm35 = column(canvas, gx, y0, [(8.0, 4.0), (0.42, 4.0), (0.42, 4.0)])
    peak = [xcpk, xm36, xm35]
    tie(peak, gx - 0.85, "n", "PEAK")
    tie_through(xcpk)
    tie_gate(canvas, xm35, "left")
    bus = dict(zip(["RESET", "VBAT", "VSS"], [snap(xcpk["diff"][2] + 0.6 + 0.8 * n) for n in range(3)]))
    drain(xm36, bus["RESET"], "RESET")
    gate(xm36, bus["VBAT"], "VBAT")
    drain(xm35, bus["VBAT"], "VBAT")
    # the capacitor's gate drops to the substrate rail
    gate(xcpk, bus["VSS"], "VSS")
    wire(canvas, "met2", bus["VSS"], centre(xcpk["gate"])[1], bus["VSS"], rail)
    via1(canvas, bus["VSS"], rail)
    implant_over("psdm", peak)
    canvas.box("nwell", gx - 1.6, y0 - 0.75, bus["VSS"] + 0.5, max(unit["gate"][3] for unit in peak) + 0.5)

    # substrate rail under the NMOS columns
    wire(canvas, "met1", ax - 0.85, rail, bus["VSS"], rail, 0.4)
    canvas.label("met1", "VSS", ax - 0.85, rail)

    # trunks rise into a channel of third-metal lines above every column
    # HYST takes the lowest line and ends at XM9, so no trunk of the VBAT
    # domain crosses it, and it runs out to the left edge as the port. X1
    # never runs beside X2 or HYST, here or in the trunks: coupling across the
    # second inverter is Miller load on the slow node X1, and HYST's full
    # swing through 3.8 fF kicked X1 so hard that a transient at fs landed on
    # a false solution of the divider.
    area = canvas.bbox("diff", "tap", "nwell")
    canvas.box("hvi", *grow(area, 0.6))
    order = ["HYST", "NBIAS", "X1", "PBIAS", "X2", "VREG", "BGB", "BGOK", "HOLD", "LA", "LB", "DRV", "OUT", "VBAT"]
    rows = [(net, [(edge, None)] * (net == "HYST") + lowest(vias[net])) for net in order]
    heights = channel(canvas, rows, area[3] + 1.5)
    # RESET starts right of the NBIAS trunk, so it shares NBIAS's height
    channel(canvas, [("RESET", lowest(vias["RESET"]))], heights["NBIAS"])
    for net, ends in rows:
        if net == "HYST":
            canvas.label("met3", net, edge + 0.2, heights[net])
        elif net == "OUT":
            # the port stays over the buffer, where the macro's OUT pin drops from it
            canvas.label("met3", net, latch_out, heights[net])
        elif net not in ("X1", "X2", "LA", "LB", "DRV", "HOLD"):
            canvas.label("met3", net, ends[0][0], heights[net])
    return canvas.cell
