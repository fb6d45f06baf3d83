"""Quasi-static thresholds of the UVLO from the transfer curves of its trip stage and divider."""

import math

import numpy as np


class CurveError(ValueError):
    pass


def monotonic(x, y, name):
    """x and y as float arrays sorted by x, with repeated x values averaged.

    Raises CurveError for a curve that is empty, not finite or of unequal lengths.
    """
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise CurveError(f"{name}: not numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise CurveError(f"{name}: {x.shape} against {y.shape} values")
    if x.size < 3:
        raise CurveError(f"{name}: {x.size} points, too few for a curve")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{name}: a value is not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    unique, index, counts = np.unique(x, return_inverse=True, return_counts=True)
    return unique, np.bincount(index, weights=y) / counts


# Trip stage and divider
#
# The first inverter gives HYST = f(TRIP), and the divider, whose hysteresis
# switch is driven by HYST, gives TRIP = VBAT k(HYST). The loop stands still at
# HYST = h when VBAT = f^-1(h) / k(h). Raising VBAT past the highest of these
# values on the branch where HYST is high leaves no solution there, so the
# output trips: that maximum is the rising threshold. The falling threshold is
# the minimum on the branch where HYST is low.

def loop_voltages(trip_of_hyst, tap_of_hyst, grid_points=4000):
    """VBAT(h) = TRIP(h) / k(h) on a common grid of HYST levels h.

    trip_of_hyst: (hyst levels, TRIP), the trip stage's curve read backwards.
    tap_of_hyst: (hyst levels, TRIP / VBAT) of the divider.
    """
    hyst_a, trip = monotonic(*trip_of_hyst, "trip stage")
    hyst_b, tap = monotonic(*tap_of_hyst, "divider")
    low, high = max(hyst_a[0], hyst_b[0]), min(hyst_a[-1], hyst_b[-1])
    if high - low < 0.5:
        raise CurveError(f"the two curves share only {low:.3f} to {high:.3f} V of HYST")
    if np.any(tap <= 0):
        raise CurveError("divider: a tap fraction is not positive")
    levels = np.linspace(low, high, grid_points)
    return levels, np.interp(levels, hyst_a, trip) / np.interp(levels, hyst_b, tap)


def fold(levels, vbat, edge, switch_level):
    """The rising threshold (highest VBAT above switch_level) or the falling one (lowest below it).

    switch_level is a HYST level inside the hysteresis switch's turn-on, so
    that each branch holds one turning point. Returns (VBAT, HYST at the fold).
    Raises CurveError when the extreme sits at the end of its branch, where
    the curves stopped before the loop turned.
    """
    if edge == "rise":
        branch = levels >= switch_level
        pick = np.argmax
    elif edge == "fall":
        branch = levels <= switch_level
        pick = np.argmin
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    index = np.flatnonzero(branch)
    if index.size < 3:
        raise CurveError(f"{edge}: no {edge} branch on the curves")
    best = index[pick(vbat[index])]
    if best in (index[0], index[-1]):
        raise CurveError(f"{edge}: the loop does not turn between HYST = "
                         f"{levels[index[0]]:.3f} and {levels[index[-1]]:.3f} V")
    return float(vbat[best]), float(levels[best])


def thresholds(trip_of_hyst, tap_of_hyst, edge, switch_level):
    """One edge's threshold and the loop's operating point there: (VBAT, HYST, TRIP, k)."""
    levels, vbat = loop_voltages(trip_of_hyst, tap_of_hyst)
    threshold, hyst = fold(levels, vbat, edge, switch_level)
    hyst_b, tap = monotonic(*tap_of_hyst, "divider")
    ratio = float(np.interp(hyst, hyst_b, tap))
    return threshold, hyst, threshold * ratio, ratio


# Residual lag
#
# A slow ramp still reads the rising threshold high and the falling one low,
# by a lag that grows as the square root of the rate. Two rates give the
# static value.

def zero_rate(rate_a, value_a, rate_b, value_b):
    """Threshold at zero ramp rate from readings at two rates, with lag = c sqrt(rate)."""
    numbers = []
    for name, value in (("rate", rate_a), ("threshold", value_a), ("rate", rate_b), ("threshold", value_b)):
        if isinstance(value, bool):
            raise CurveError(f"{name} is not a number: {value!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise CurveError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise CurveError(f"{name} is not finite: {value!r}")
        numbers.append(number)
    rate_a, value_a, rate_b, value_b = numbers
    if rate_a <= 0 or rate_b <= 0:
        raise CurveError("ramp rates must be positive")
    if rate_a == rate_b:
        raise CurveError("two different rates are needed")
    root_a, root_b = math.sqrt(rate_a), math.sqrt(rate_b)
    lag_slope = (value_a - value_b) / (root_a - root_b)
    return value_a - lag_slope * root_a
