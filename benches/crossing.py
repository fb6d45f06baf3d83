"""Slow crossings of both thresholds with the radio's load step, and with ripple on the cell."""

import sys

import measure
import uvlo
from model import divider

# One cell: 0.4 V/ms through each threshold, a 50 mV drop of the cell while
# OUT is high, and 50 mV peak to peak of ripple at 100 kHz. The pack gets
# twice the levels, rate, drop and ripple.
CROSSING_RATE = 0.4e3
DROP_V = 0.050
RIPPLE_V = 0.050
RIPPLE_HZ = 100e3
PHASES_DEG = (0, 90, 180, 270)

# Each slow segment starts this far before the crossing the coarse ramp
# predicts and ends as far past it, so the drop stays inside the segment.
SLOW_SPAN_V = 0.100

LOW_V = 0.5
HIGH_V = 1.5


def profile(rise_v, fall_v):
    """PWL points and the slow segments: fast to each window, slow through it."""
    scale = uvlo.part.scale
    rate = CROSSING_RATE * scale
    span = SLOW_SPAN_V * scale
    points = uvlo.power_up()
    segments = []
    for start_v, end_v in ((rise_v - span, rise_v + span), (fall_v + span, fall_v - span)):
        time, volts = points[-1]
        time += abs(start_v - volts) / uvlo.part.fast_rate
        points.append((time, start_v))
        slow_start = time
        time += abs(end_v - start_v) / rate
        points.append((time, end_v))
        segments.append((slow_start, time))
    return points, segments


def count(name, points, segments, stimulus, step, temp):
    """Output edges of one run, whether every edge fell in a slow segment, and both thresholds."""
    stop = points[-1][0]
    analysis = f"tran {step / 10:.4g} {stop:.9g} 0 {step:.4g} uic\n@WRDATA@"
    text = uvlo.deck(f"slow crossing, {name}, {temp} C", stimulus, analysis, temp)
    wave = uvlo.run(name, text)
    time, out = wave["time"], wave["out"]
    edges = measure.count_edges(time, out, LOW_V, HIGH_V)
    rise, fall = measure.thresholds(time, wave["input"], out, after=points[2][0], rail=wave["vbat"])
    print(f"note: {name}: {edges} edges, rising at {rise or 0:.4f} V, falling at {fall or 0:.4f} V")
    times = [measure.crossing(time, out - wave["vbat"] / 2, 0.0, direction, after=points[2][0])
             for direction in ("rise", "fall")]
    inside = all(t is not None and any(a <= t <= b for a, b in segments) for t in times)
    if not inside:
        print(f"note: {name}: an output edge lies outside the slow segments, so the run proves nothing")
    return edges, inside, (rise, fall)


def worst(counts):
    """The count farthest from two, the higher one on a tie."""
    return max(counts, key=lambda edges: (abs(edges - 2), edges))


def main():
    uvlo.select()
    temp = uvlo.temperature()
    scale = uvlo.part.scale
    code = divider.CODE_MID

    coarse = uvlo.coarse_rise("coarse", code, temp)
    if coarse is None:
        print("note: no rising threshold on the coarse ramp")
        for figure in ("load_step_edges", "ripple_edges"):
            print(f"{figure} = 0")
        return 0
    rise_v = coarse - uvlo.part.coarse_lag_v
    fall_v = rise_v * divider.falling_ratio(code, uvlo.part.cells) / divider.rising_ratio(code, uvlo.part.cells)
    print(f"note: slow segments placed from {rise_v:.4f} V rising and {fall_v:.4f} V falling")
    points, segments = profile(rise_v, fall_v)
    pins = uvlo.pins(code)

    # The drop follows OUT through a source in series with the cell.
    drop = (f"VSUP VSUP VDROP {uvlo.pwl(points)}\n"
            f"BDROP VDROP 0 V=-{DROP_V * scale:g}*(0.5+0.5*tanh((v(out)-v(vbat)/2)/0.05))\n{pins}")
    # With a 1 us step one of 180 mismatch runs (tt, -40 C) jumped TRIP to a
    # false solution of the divider's res_xhigh_po bodies (design notes,
    # Failures and fixes).
    edges, inside, (rise, fall) = count("load_step", points, segments, drop, 0.5e-6, temp)
    print(f"load_step_edges = {edges if inside else 0}")
    uvlo.report("load_step_rise_v", rise, missing=0.0)
    uvlo.report("load_step_fall_v", fall, missing=0.0)

    counts = []
    for phase in PHASES_DEG:
        ripple = (f"VSUP VSUP VRIPPLE {uvlo.pwl(points)}\n"
                  f"VRIP VRIPPLE 0 SIN(0 {RIPPLE_V * scale / 2:g} {RIPPLE_HZ:g} 0 0 {phase})\n{pins}")
        edges, inside, _ = count(f"ripple_{phase}", points, segments, ripple, 0.2e-6, temp)
        counts.append(edges if inside else 0)
    print(f"note: ripple edges at {', '.join(f'{p} deg {n}' for p, n in zip(PHASES_DEG, counts))}")
    print(f"ripple_edges = {worst(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
