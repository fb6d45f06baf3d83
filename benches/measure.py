"""Measurements on ngspice wrdata waveforms."""

from pathlib import Path

import numpy as np

DIRECTIONS = ("rise", "fall")


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique and not 'time': {names}")

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")

    rows = []
    width = 2 * len(names)
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            cells = line.split()
            if not cells:
                continue
            if len(cells) != width:
                raise ValueError(f"{path}:{number}: {len(cells)} columns, expected {width} "
                                 f"for {len(names)} vectors")
            try:
                row = [float(cell) for cell in cells]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not np.all(np.isfinite(row)):
                raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    time = table[:, 0]
    # Every vector carries its own time column, and they must agree or the pairs were mixed up.
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {names[index]} differs from {names[0]}")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if len(time) != len(values):
        raise ValueError(f"time has {len(time)} points but values has {len(values)}")
    if len(time) < 2:
        raise ValueError(f"need at least two points, got {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time or values hold a non-finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, values


def _number(value, label):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{label} must be finite, got {value!r}")
    return number


def crossing(time, values, level, direction, after=None):
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    time, values = _series(time, values)
    level = _number(level, "level")

    before, later = values[:-1], values[1:]
    if direction == "rise":
        hits = np.flatnonzero((before < level) & (later >= level))
    else:
        hits = np.flatnonzero((before > level) & (later <= level))

    start, stop = time[hits], time[hits + 1]
    times = start + (level - before[hits]) * (stop - start) / (later[hits] - before[hits])
    if after is not None:
        times = times[times > _number(after, "after")]
    if len(times) == 0:
        return None
    return float(times[0])


def value_at(time, values, t):
    time, values = _series(time, values)
    t = _number(t, "t")
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"t = {t:g} is outside the record {time[0]:g}..{time[-1]:g}")
    return float(np.interp(t, time, values))


def count_edges(time, values, low, high):
    time, values = _series(time, values)
    low, high = _number(low, "low"), _number(high, "high")
    if not low < high:
        raise ValueError(f"low ({low:g}) must be below high ({high:g})")

    state = None
    edges = 0
    for value in values:
        if value < low:
            if state == "high":
                edges += 1
            state = "low"
        elif value > high:
            if state == "low":
                edges += 1
            state = "high"
    return edges


def average(time, values, t_start, t_stop):
    time, values = _series(time, values)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start:g}..{t_stop:g}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} is outside the record "
                         f"{time[0]:g}..{time[-1]:g}")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (t_stop - t_start))


def peak_while_rising(time, level, values, low, high, after=None):
    """Highest of values while level climbs from low to high.

    The window opens where level first rises through low after the time
    after, and closes where it next rises through high; both ends are
    interpolated. Returns None when level never crosses one of them.
    """
    time, level = _series(time, level)
    time, values = _series(time, values)
    low, high = _number(low, "low"), _number(high, "high")
    if not low < high:
        raise ValueError(f"low ({low:g}) must be below high ({high:g})")
    start = crossing(time, level, low, "rise", after=after)
    if start is None:
        return None
    stop = crossing(time, level, high, "rise", after=start)
    if stop is None:
        return None
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(max(np.max(values[inside], initial=-np.inf), *ends))


def thresholds(time, vbat, out, after=None, rail=None):
    """Rising and falling thresholds: VBAT where OUT passes half of its rail.

    The rail is VBAT itself unless given (the tap, when VBAT stands for the
    pack top of the two-cell part). The falling threshold is the first one
    after the rise. A crossing that never happens is returned as None.
    """
    time, vbat = _series(time, vbat)
    time, out = _series(time, out)
    time, rail = _series(time, vbat if rail is None else rail)
    # Below 0.5 V of the rail the output counts as low, so that both at 0 V is no edge.
    difference = np.where(rail > 0.5, out - rail / 2, -0.25)
    rise_time = crossing(time, difference, 0.0, "rise", after=after)
    if rise_time is None:
        return None, None
    fall_time = crossing(time, difference, 0.0, "fall", after=rise_time)
    rise = value_at(time, vbat, rise_time)
    fall = None if fall_time is None else value_at(time, vbat, fall_time)
    return rise, fall


def trim_range(rises, mid_code):
    """Range and steps of the rising threshold over the trim codes.

    rises maps every code from 0 up to its highest to a threshold in volts.
    All four figures are in percent of the threshold at mid_code, and steps are
    signed in the trim direction (a higher code should raise the threshold).
    """
    codes = sorted(rises)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise ValueError(f"need thresholds at codes 0..N without gaps, got {codes}")
    if mid_code not in rises:
        raise ValueError(f"no threshold at the mid code {mid_code}")
    volts = [_number(rises[code], f"threshold at code {code}") for code in codes]
    mid = volts[mid_code]
    if mid <= 0:
        raise ValueError(f"mid-code threshold must be positive, got {mid}")
    steps = [(upper - lower) / mid * 100 for lower, upper in zip(volts, volts[1:])]
    return {
        "down_pct": (mid - min(volts)) / mid * 100,
        "up_pct": (max(volts) - mid) / mid * 100,
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
    }


# false solutions

class FalseSolution(RuntimeError):
    pass


def check_solution(time, vbat, nodes, supply_current, margin_v=0.3, limit_a=1e-3, memory_s=20e-6,
                   sense=None, sense_current=None):
    """Raise FalseSolution where the run left the physical range.

    Every saved node must stay within -margin_v and the highest supply of the
    last memory_s plus margin_v, because a node can only be above the supply
    by the charge it kept while the supply was higher. The supply is VBAT, or
    the higher of VBAT and SENSE for the two-cell part. VBAT and SENSE
    together must never draw more than limit_a.
    """
    time, vbat = _series(time, vbat)
    time, supply_current = _series(time, supply_current)
    if not nodes:
        raise ValueError("no nodes to check")
    if (sense is None) != (sense_current is None):
        raise ValueError("SENSE needs both its voltage and its current")
    highest = vbat
    drawn = np.abs(supply_current)
    if sense is not None:
        time, sense = _series(time, sense)
        time, sense_current = _series(time, sense_current)
        highest = np.maximum(vbat, sense)
        drawn = drawn + np.abs(sense_current)

    # highest supply over the trailing window, at every point
    ceiling = np.empty_like(highest)
    first = 0
    for index, now in enumerate(time):
        while time[first] < now - memory_s:
            first += 1
        ceiling[index] = np.max(highest[first:index + 1])
    ceiling += margin_v

    for name, values in nodes.items():
        time, values = _series(time, values)
        for label, bad in (("above", values > ceiling), ("below", values < -margin_v)):
            if np.any(bad):
                index = int(np.flatnonzero(bad)[0])
                supplies = f"VBAT {vbat[index]:.4g} V"
                if sense is not None:
                    supplies += f", SENSE {sense[index]:.4g} V"
                raise FalseSolution(
                    f"false solution: {name} = {values[index]:.4g} V at {time[index] * 1e6:.3f} us "
                    f"is {label} the rails ({supplies})")
    heavy = drawn > limit_a
    if np.any(heavy):
        index = int(np.flatnonzero(heavy)[0])
        source = "VBAT draws" if sense is None else "VBAT and SENSE draw"
        raise FalseSolution(
            f"false solution: {source} {drawn[index] * 1e3:.4g} mA at "
            f"{time[index] * 1e6:.3f} us, over {limit_a * 1e3:g} mA")


# quasi-static thresholds

class WindowError(ValueError):
    pass


def window_threshold(time, vbat, out, hyst, vreg, fast_start, slow_start, slow_end, direction,
                     proof_v=0.05, rail=None):
    """VBAT where OUT passes half of its rail inside the slow segment of a threshold ramp.

    The rail is VBAT unless given, as for thresholds().

    The reading proves its own window: OUT and HYST are in the state before
    the edge when the slow segment starts, the output made no edge in the fast
    segment before it, and the crossing comes at least proof_v of slow ramp
    after the segment's start. Anything else raises WindowError.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    time, vbat = _series(time, vbat)
    for values in (out, hyst, vreg):
        _series(time, values)
    fast_start, slow_start, slow_end = (_number(value, "segment time")
                                        for value in (fast_start, slow_start, slow_end))
    # the simulator's last point may fall short of the ramp's end by rounding
    if 0 < slow_end - time[-1] <= 1e-6 * (time[-1] - time[0]):
        slow_end = time[-1]
    if not time[0] <= fast_start < slow_start < slow_end <= time[-1]:
        raise ValueError(f"segment {fast_start:g}, {slow_start:g}, {slow_end:g} is not inside "
                         f"the record {time[0]:g}..{time[-1]:g}")

    _, rail = _series(time, vbat if rail is None else rail)
    out_margin = np.asarray(out, dtype=float) - rail / 2
    hyst_margin = np.asarray(hyst, dtype=float) - np.asarray(vreg, dtype=float) / 2
    before = "rise" if direction == "rise" else "fall"

    # state at the slow segment's start
    out_start = value_at(time, out_margin, slow_start)
    hyst_start = value_at(time, hyst_margin, slow_start)
    if direction == "rise" and not (out_start < 0 and hyst_start > 0):
        raise WindowError(f"output not low or HYST not high at the slow start "
                          f"({value_at(time, vbat, slow_start):.4f} V)")
    if direction == "fall" and not (out_start > 0 and hyst_start < 0):
        raise WindowError(f"output not high or HYST not low at the slow start "
                          f"({value_at(time, vbat, slow_start):.4f} V)")

    early = crossing(time, out_margin, 0.0, before, after=fast_start)
    if early is not None and early <= slow_start:
        raise WindowError(f"output edge in the fast segment at {value_at(time, vbat, early):.4f} V")

    edge = crossing(time, out_margin, 0.0, before, after=slow_start)
    if edge is None or edge > slow_end:
        raise WindowError("no output edge inside the slow segment")
    threshold = value_at(time, vbat, edge)
    travel = abs(threshold - value_at(time, vbat, slow_start))
    if travel < proof_v:
        raise WindowError(f"crossing {threshold:.4f} V only {travel * 1e3:.1f} mV into the slow "
                          f"segment, under {proof_v * 1e3:g} mV")
    return threshold
