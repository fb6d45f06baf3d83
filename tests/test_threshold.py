import math

import numpy as np
import pytest

from model import divider, threshold
from model.threshold import CurveError

VTRIP = 1.085
VREG = 2.2
GAIN = 2000.0
CODE = divider.CODE_MID


def trip_stage(gain=GAIN):
    """A steep inverter that switches at TRIP = VTRIP with HYST = VREG / 2."""
    hyst = np.linspace(0.0, VREG, 441)
    return hyst, VTRIP + (VREG / 2 - hyst) / gain


def divider_tap(code=CODE, turn_on=0.8, width=0.03):
    """The hysteresis switch turns on around HYST = turn_on and shorts the section."""
    hyst = np.linspace(0.0, 2.6, 521)
    off, on = 1 / divider.falling_ratio(code), 1 / divider.rising_ratio(code)
    return hyst, off + (on - off) / (1 + np.exp(-(hyst - turn_on) / width))


# divider with a known answer

@pytest.mark.parametrize("code", [0, 16, 31])
def test_steep_loop_gives_the_divider_thresholds(code):
    rise, _, trip, ratio = threshold.thresholds(trip_stage(), divider_tap(code), "rise", 0.8)
    fall, _, _, _ = threshold.thresholds(trip_stage(), divider_tap(code), "fall", 0.8)
    assert rise == pytest.approx(divider.rising_threshold(code, VTRIP), abs=1e-3)
    assert fall == pytest.approx(divider.falling_threshold(code, VTRIP), abs=1e-3)
    assert trip == pytest.approx(rise * ratio)


def test_softer_inverter_narrows_the_hysteresis():
    steep = [threshold.thresholds(trip_stage(), divider_tap(), edge, 0.8)[0] for edge in ("rise", "fall")]
    soft = [threshold.thresholds(trip_stage(gain=80), divider_tap(), edge, 0.8)[0] for edge in ("rise", "fall")]
    assert soft[0] - soft[1] < steep[0] - steep[1]


def test_loop_that_never_turns_fails():
    flat = (np.linspace(0.0, 2.6, 100), np.full(100, 1 / divider.rising_ratio(CODE)))
    with pytest.raises(CurveError, match="does not turn"):
        threshold.thresholds(trip_stage(), flat, "rise", 0.8)


# garbled block results

def test_curve_with_nan_fails():
    hyst, tap = divider_tap()
    tap[100] = math.nan
    with pytest.raises(CurveError, match="not finite"):
        threshold.thresholds(trip_stage(), (hyst, tap), "rise", 0.8)


def test_curves_of_unequal_length_fail():
    hyst, trip = trip_stage()
    with pytest.raises(CurveError):
        threshold.thresholds((hyst, trip[:-1]), divider_tap(), "rise", 0.8)


def test_text_in_a_curve_fails():
    hyst, trip = trip_stage()
    with pytest.raises(CurveError, match="not numbers"):
        threshold.thresholds((hyst, ["1.08"] * (len(hyst) - 1) + ["garbled"]), divider_tap(), "rise", 0.8)


def test_curves_that_barely_overlap_fail():
    hyst, trip = trip_stage()
    with pytest.raises(CurveError, match="share only"):
        threshold.thresholds((hyst + 2.3, trip), divider_tap(), "rise", 0.8)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        threshold.thresholds(trip_stage(), divider_tap(), "up", 0.8)


# lag taken to zero rate

@pytest.mark.parametrize("static, coefficient", [(3.0, 0.2), (2.69, -0.1)])
def test_square_root_pair_in_both_orders(static, coefficient):
    def reading(rate):
        return static + coefficient * math.sqrt(rate)

    slow, slower = 0.5e3, 0.25e3
    assert threshold.zero_rate(slow, reading(slow), slower, reading(slower)) == pytest.approx(static, abs=1e-9)
    assert threshold.zero_rate(slower, reading(slower), slow, reading(slow)) == pytest.approx(static, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (500, 3.0, 500, 3.1),
    (0, 3.0, 250, 3.0),
    (500, "garbled", 250, 3.0),
    (500, math.nan, 250, 3.0),
    (500, None, 250, 3.0),
    (True, 3.0, 250, 3.0),
])
def test_zero_rate_refuses_garbled_readings(arguments):
    with pytest.raises(CurveError):
        threshold.zero_rate(*arguments)
