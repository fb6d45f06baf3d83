"""Layout of ascul_startup."""

from primitives import Canvas, centre, chain, channel, column, grow, snap, stub, tap, via1, wire


def draw(layout):
    canvas = Canvas(layout, "ascul_startup")
    y0 = 0.0
    trunks = {}

    def trunk(net, x, y):
        trunks.setdefault(net, []).append((x, y))

    def implant_over(kind, units):
        boxes = [unit["diff"] for unit in units]
        area = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
        return canvas.box(kind, *grow(area, 0.125))

    # pull-up chain XMPU1 to XMPU10, one column in a well on VBAT
    pullup, sides, end = chain(canvas, 0.0, y0, 10, 0.42, 20.0)
    implant_over("psdm", pullup)
    left, right = sides["left"], sides["right"]
    trunk("KICK", sides[end], stub(canvas, pullup[-1][end], sides[end]))
    xg = centre(pullup[0]["gate"])[0]
    for unit in pullup:
        via1(canvas, xg, centre(unit["gate"])[1])
    trunk("VREG", xg, centre(pullup[0]["gate"])[1])

    # well ties on both sides keep the long diffusions near a tap
    top = pullup[-1]["gate"][3]
    for x in (left - 1.0, right + 1.0):
        tap(canvas, x - 0.3, y0 - 0.3, x + 0.3, top, "n")
        via1(canvas, x, top - 0.3)
        trunk("VBAT", x, top - 0.3)
    start = centre(pullup[0]["left"])
    wire(canvas, "met1", start[0], start[1], left - 1.0, start[1], 0.26)
    well = canvas.box("nwell", left - 1.75, y0 - 0.75, right + 1.75, top + 0.5)

    # release and kick devices, sources on a substrate tap at the left
    nx = snap(well[2] + 3.5)
    xmoff, xmkick, xmkea = column(canvas, nx, y0, [(1.0, 14.0), (0.42, 2.0), (0.42, 2.0)])
    nmos = [xmoff, xmkick, xmkea]
    implant_over("nsdm", nmos)
    tie = nx - 0.85
    column_top = xmkea["gate"][3]
    ptap = tap(canvas, tie - 0.3, y0 - 0.9, tie + 0.3, column_top, "p")
    for unit in nmos:
        wire(canvas, "met1", centre(unit["left"])[0], centre(unit["left"])[1], tie, centre(unit["left"])[1], 0.26)

    # a second substrate tap beyond the release drain keeps every n-diffusion within 15 um of one
    drain = nx + 14.58 + 0.6
    far = drain + 1.0
    tap(canvas, far - 0.3, y0 - 0.9, far + 0.3, xmoff["gate"][3], "p")
    wire(canvas, "met1", tie, y0 - 0.6, far, y0 - 0.6, 0.4)

    via1(canvas, *centre(xmoff["gate"]))
    trunk("NBIAS", *centre(xmoff["gate"]))
    trunk("KICK", drain, stub(canvas, xmoff["right"], drain))
    x = xmkick["diff"][2] + 0.6
    trunk("PBIAS", x, stub(canvas, xmkick["right"], x))
    trunk("EA", x + 0.8, stub(canvas, xmkea["right"], x + 0.8))

    # kick gates on KICK
    x = centre(xmkick["gate"])[0]
    for unit in (xmkick, xmkea):
        via1(canvas, x, centre(unit["gate"])[1])
    trunk("KICK", x, centre(xmkick["gate"])[1])

    # trunks rise into a channel of third-metal lines above both columns
    area = canvas.bbox("diff", "tap", "nwell")
    canvas.box("hvi", *grow(area, 0.6))
    rows = sorted(trunks.items())
    heights = channel(canvas, rows, area[3] + 1.5)
    for net, ends in rows:
        if net != "KICK":
            canvas.label("met3", net, ends[0][0], heights[net])
    canvas.label("met1", "VSS", *centre(ptap))
    return canvas.cell
