"""Layout of ascul_divider and the placement of its units."""

import math

from primitives import Canvas, centre, grow, mos, resistor, resistor_marks, snap, tap, via1, via2, wire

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


def draw(layout):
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
    # n+ implant a device (both switches and the capacitor), its diffusion grown by the enclosure of nsd.5a
    for unit in placed.values():
        canvas.box("nsdm", *grow(unit["diff"], 0.125))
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
