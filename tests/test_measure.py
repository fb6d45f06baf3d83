import math
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import average, count_edges, crossing, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"

RAMP_TIME = np.linspace(0.0, 1.0, 11)
RAMP_UP = 2.0 * RAMP_TIME
RAMP_DOWN = 2.0 - 2.0 * RAMP_TIME
TRIANGLE_TIME = np.array([0.0, 1.0, 2.0])
TRIANGLE = np.array([0.0, 1.0, 0.0])


# reading wrdata

def test_read_ngspice_file():
    waves = read_wrdata(CASES / "wrdata_ramp.txt", ["a", "b"])
    assert sorted(waves) == ["a", "b", "time"]
    assert len(waves["time"]) == 6
    assert waves["time"][1] == pytest.approx(3e-7)
    assert np.allclose(waves["b"], waves["a"] / 2)
    assert crossing(waves["time"], waves["a"], 1e-3, "rise") == pytest.approx(1e-6)
    assert crossing(waves["time"], waves["b"], 1e-3, "rise") == pytest.approx(2e-6)


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"], [], ["a", "a"]])
def test_read_wrong_names(names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_ramp.txt", names)


def test_read_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_empty(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(empty, ["a"])


def test_read_truncated_row():
    with pytest.raises(ValueError, match=":4: 3 columns"):
        read_wrdata(CASES / "wrdata_truncated.txt", ["a", "b"])


def test_read_text_cell():
    with pytest.raises(ValueError, match=":3: not a number"):
        read_wrdata(CASES / "wrdata_text.txt", ["a", "b"])


# crossings

def test_ramp_crossings():
    assert crossing(RAMP_TIME, RAMP_UP, 0.7, "rise") == pytest.approx(0.35)
    assert crossing(RAMP_TIME, RAMP_DOWN, 0.7, "fall") == pytest.approx(0.65)
    assert crossing(RAMP_TIME, RAMP_UP, 0.7, "fall") is None
    assert crossing(RAMP_TIME, RAMP_DOWN, 0.7, "rise") is None
    assert crossing(RAMP_TIME, RAMP_UP, 2.5, "rise") is None


def test_crossing_after():
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "fall", after=0.6) == pytest.approx(1.5)
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "rise", after=0.6) is None
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "fall", after=1.6) is None


@pytest.mark.parametrize("time, values, direction", [
    (RAMP_TIME, RAMP_UP, "up"),
    (RAMP_TIME, RAMP_UP[:-1], "rise"),
    ([0.0], [1.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], "rise"),
])
def test_crossing_garbled(time, values, direction):
    with pytest.raises(ValueError):
        crossing(time, values, 0.5, direction)


# interpolation

def test_value_at():
    assert value_at(RAMP_TIME, RAMP_UP, 0.25) == pytest.approx(0.5)
    assert value_at(RAMP_TIME, RAMP_DOWN, 0.25) == pytest.approx(1.5)
    for outside in (-0.1, 1.1):
        with pytest.raises(ValueError):
            value_at(RAMP_TIME, RAMP_UP, outside)


# edges

def test_triangle_edges():
    assert count_edges(TRIANGLE_TIME, TRIANGLE, 0.2, 0.8) == 2
    assert count_edges(TRIANGLE_TIME, 1.0 - TRIANGLE, 0.2, 0.8) == 2


def test_edges_need_full_swing():
    assert count_edges(TRIANGLE_TIME, [0.5, 1.0, 0.0], 0.2, 0.8) == 1
    assert count_edges(TRIANGLE_TIME, [0.0, 0.7, 0.0], 0.2, 0.8) == 0
    with pytest.raises(ValueError):
        count_edges(TRIANGLE_TIME, TRIANGLE, 0.8, 0.2)


# averages

def test_sine_mean():
    time = np.linspace(0.0, 1.0, 2001)
    values = 1.0 + 0.5 * np.sin(2 * math.pi * time)
    assert average(time, values, 0.0, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert average(time, values, 0.0, 0.5) == pytest.approx(1.0 + 1.0 / math.pi, abs=1e-5)
    assert average(time, values, 0.5, 1.0) == pytest.approx(1.0 - 1.0 / math.pi, abs=1e-5)


def test_mean_off_samples():
    assert average(RAMP_TIME, RAMP_UP, 0.05, 0.45) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1), (0.5, 0.5), (0.6, 0.4)])
def test_mean_bad_window(start, stop):
    with pytest.raises(ValueError):
        average(RAMP_TIME, RAMP_UP, start, stop)


# peak on a rising supply

def _return_from_a_dip(pulse_at):
    """VBAT from 3 V down to 0, held, and back at 1 V/us; OUT is a 2 V pulse
    at pulse_at, and 0.5 V while VBAT is at the bottom."""
    time = np.linspace(0.0, 10.0, 10001)
    vbat = np.interp(time, [0.0, 1.0, 2.0, 3.0, 6.0, 10.0], [3.0, 3.0, 0.0, 0.0, 3.0, 3.0])
    out = np.where((time > 2.0) & (time < 3.0), 0.5, 0.0)
    out = out + np.where(np.abs(time - pulse_at) < 0.05, 2.0, 0.0)
    return time, vbat, out


@pytest.mark.parametrize("pulse_at, peak", [(2.5, 0.0), (4.0, 0.0), (4.7, 2.0), (5.5, 2.0), (6.0, 0.0)])
def test_peak_only_inside_the_window(pulse_at, peak):
    # the window runs from VBAT = 1.2 V at 4.2 us to 2.8 V at 5.8 us, so a
    # pulse before or after it is not seen, and the bottom's 0.5 V never is
    time, vbat, out = _return_from_a_dip(pulse_at)
    assert measure.peak_while_rising(time, vbat, out, 1.2, 2.8, after=2.5) == pytest.approx(peak, abs=1e-6)


def test_peak_reads_a_falling_supply_as_none():
    assert measure.peak_while_rising(RAMP_TIME, RAMP_DOWN, RAMP_UP, 0.3, 1.1) is None


def test_peak_of_a_ramp_at_its_ends():
    assert measure.peak_while_rising(RAMP_TIME, RAMP_UP, RAMP_UP / 2, 0.3, 1.1) == pytest.approx(0.55)
    assert measure.peak_while_rising(RAMP_TIME, RAMP_UP, RAMP_DOWN, 0.3, 1.1) == pytest.approx(1.7)


def test_peak_without_the_top_is_none():
    assert measure.peak_while_rising(RAMP_TIME, RAMP_UP, RAMP_UP, 1.2, 2.5) is None


@pytest.mark.parametrize("low, high", [(2.8, 1.2), (1.2, 1.2), (1.2, math.nan)])
def test_peak_needs_an_ordered_window(low, high):
    time, vbat, out = _return_from_a_dip(4.7)
    with pytest.raises(ValueError):
        measure.peak_while_rising(time, vbat, out, low, high)


def test_peak_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        measure.peak_while_rising(RAMP_TIME, RAMP_UP, RAMP_UP[:-1], 0.3, 1.1)


# thresholds of a triangle

def _triangle_with_hysteresis(rise_v=3.0, fall_v=2.7):
    time = np.linspace(0.0, 8.0, 80001)
    vbat = np.where(time < 4.0, time, 8.0 - time)
    out = np.zeros_like(time)
    high = False
    for index, volts in enumerate(vbat):
        if not high and volts >= rise_v and time[index] < 4.0:
            high = True
        elif high and volts <= fall_v:
            high = False
        out[index] = volts if high else 0.0
    return time, vbat, out


def test_thresholds_of_a_triangle():
    time, vbat, out = _triangle_with_hysteresis()
    rise, fall = measure.thresholds(time, vbat, out)
    assert rise == pytest.approx(3.0, abs=2e-3)
    assert fall == pytest.approx(2.7, abs=2e-3)


def test_thresholds_tell_the_edges_apart():
    time, vbat, out = _triangle_with_hysteresis(rise_v=3.3, fall_v=2.4)
    rise, fall = measure.thresholds(time, vbat, out)
    assert rise == pytest.approx(3.3, abs=2e-3)
    assert fall == pytest.approx(2.4, abs=2e-3)


def test_thresholds_without_a_crossing_are_none():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.thresholds(time, time * 4, np.zeros(11)) == (None, None)


def test_thresholds_after_the_only_rise_are_none():
    time, vbat, out = _triangle_with_hysteresis()
    assert measure.thresholds(time, vbat, out, after=3.5) == (None, None)


def test_thresholds_reject_unequal_lengths():
    with pytest.raises(ValueError):
        measure.thresholds([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.0, 1.0])


# trim range and steps

def _linear_rises(step=0.03):
    return {code: 2.5 + step * code for code in range(32)}


def test_trim_range_of_a_linear_trim():
    figures = measure.trim_range(_linear_rises(), 16)
    mid = 2.98
    assert figures["down_pct"] == pytest.approx(0.48 / mid * 100)
    assert figures["up_pct"] == pytest.approx(0.45 / mid * 100)
    assert figures["step_max_pct"] == pytest.approx(0.03 / mid * 100)
    assert figures["step_min_pct"] == pytest.approx(0.03 / mid * 100)


@pytest.mark.parametrize("wide", [2, 28])
def test_trim_range_picks_the_worst_step_wherever_it_is(wide):
    rises = _linear_rises()
    for code in range(wide + 1, 32):
        rises[code] += 0.02
    narrow = 30 - wide
    for code in range(narrow + 1, 32):
        rises[code] -= 0.05
    figures = measure.trim_range(rises, 16)
    mid = rises[16]
    assert figures["step_max_pct"] == pytest.approx(0.05 / mid * 100)
    assert figures["step_min_pct"] == pytest.approx(-0.02 / mid * 100)


def test_trim_range_sign_follows_the_trim_direction():
    rises = {code: 3.5 - 0.03 * code for code in range(32)}
    figures = measure.trim_range(rises, 16)
    assert figures["step_max_pct"] < 0
    assert figures["down_pct"] > 14 and figures["up_pct"] > 15


@pytest.mark.parametrize("broken", [
    {code: 3.0 for code in range(31)} | {32: 3.1},
    {code: 3.0 for code in range(16)},
    _linear_rises() | {5: float("nan")},
    _linear_rises() | {5: None},
])
def test_trim_range_rejects_missing_or_garbled_thresholds(broken):
    with pytest.raises((ValueError, TypeError)):
        measure.trim_range(broken, 16)
