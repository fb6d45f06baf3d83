from pathlib import Path

import numpy as np
import pytest

import measure
from measure import FalseSolution, WindowError, check_solution, window_threshold

CASES = Path(__file__).parent / "cases"
VECTORS = ["vbat", "supply", "out", "vreg", "trip", "hyst"]
NODES = ["vbat", "out", "vreg", "trip", "hyst"]

# A rising window: 10 mV/us from 2.0 V to 2.85 V, then 0.5 mV/us to 3.10 V
FAST_START, SLOW_START = 0.0, 85e-6
SLOW_END = SLOW_START + 0.25 / 0.5e3
VREG = 2.1


def ramp(time):
    return np.where(time <= SLOW_START, 2.0 + 10e3 * time,
                    2.85 + 0.5e3 * (time - SLOW_START))


def part(threshold, direction="rise", points=20001):
    """A part whose output and HYST switch exactly at threshold."""
    time = np.linspace(FAST_START, SLOW_END, points)
    if direction == "rise":
        vbat = ramp(time)
        high = vbat >= threshold
    else:
        vbat = 5.85 - ramp(time)
        high = vbat > threshold
    out = np.where(high, vbat, 0.0)
    hyst = np.where(high, 0.0, VREG)
    return time, vbat, out, hyst, np.full_like(time, VREG)


def read(threshold, direction="rise", **options):
    return window_threshold(*part(threshold, direction), FAST_START, SLOW_START, SLOW_END,
                            direction, **options)


# window proof

@pytest.mark.parametrize("threshold", [2.95, 3.0123, 3.07])
def test_known_crossing_in_window(threshold):
    assert read(threshold) == pytest.approx(threshold, abs=0.5e-3)


@pytest.mark.parametrize("threshold", [2.93, 2.8123])
def test_known_falling_crossing(threshold):
    assert read(threshold, "fall") == pytest.approx(threshold, abs=0.5e-3)


def test_edge_in_fast_segment_fails():
    with pytest.raises(WindowError, match="not low"):
        read(2.60)


def test_edge_in_fast_segment_that_came_back_fails():
    time, vbat, out, hyst, vreg = part(3.0)
    glitch = (vbat > 2.5) & (vbat < 2.6)
    out = np.where(glitch, vbat, out)
    with pytest.raises(WindowError, match="fast segment"):
        window_threshold(time, vbat, out, hyst, vreg, FAST_START, SLOW_START, SLOW_END, "rise")


def test_hyst_low_at_start_fails():
    time, vbat, out, hyst, vreg = part(3.0)
    with pytest.raises(WindowError, match="HYST"):
        window_threshold(time, vbat, out, np.zeros_like(hyst), vreg, FAST_START, SLOW_START,
                         SLOW_END, "rise")


@pytest.mark.parametrize("threshold", [2.851, 2.899])
def test_crossing_too_close_to_start_fails(threshold):
    with pytest.raises(WindowError, match="under 50 mV"):
        read(threshold)


def test_crossing_just_proves_window():
    assert read(2.902) == pytest.approx(2.902, abs=0.5e-3)


def test_no_crossing_fails():
    with pytest.raises(WindowError, match="no output edge"):
        read(3.5)


def test_segment_outside_record():
    with pytest.raises(ValueError, match="not inside"):
        window_threshold(*part(3.0), FAST_START, SLOW_START, SLOW_END * 2, "rise")


def test_bad_direction():
    with pytest.raises(ValueError, match="direction"):
        read(3.0, "up")


# false solutions

def recorded(name):
    waves = measure.read_wrdata(CASES / f"solution_{name}.txt", VECTORS)
    return waves["time"], waves["vbat"], {node: waves[node] for node in NODES}, waves["supply"]


def test_recorded_clean_run_passes():
    check_solution(*recorded("clean"))


def test_recorded_supply_draw_fires():
    with pytest.raises(FalseSolution, match="VBAT draws 1.0"):
        check_solution(*recorded("supply_draw"))


# two-cell part: the triangle at code 31 with the tap 0.2 V below half of
# SENSE, where TOP rises more than 0.3 V above the tap, and the same run with
# OUT planted 0.5 V above SENSE (scripts/record_solution_cases.py --two-cell). The
# memory is the triangle bench's.
VECTORS_2CELL = VECTORS + ["sense", "sense_supply", "top"]
TRIANGLE_MEMORY_S = 120e-6


def recorded_2cell(name):
    waves = measure.read_wrdata(CASES / f"solution_{name}.txt", VECTORS_2CELL)
    nodes = {node: waves[node] for node in NODES + ["top"]}
    return waves, (waves["time"], waves["vbat"], nodes, waves["supply"])


def test_recorded_2cell_run_passes():
    waves, arguments = recorded_2cell("2cell_clean")
    assert np.max(waves["top"] - waves["vbat"]) > 0.3
    check_solution(*arguments, sense=waves["sense"], sense_current=waves["sense_supply"],
                   memory_s=TRIANGLE_MEMORY_S)


def test_recorded_2cell_run_fails_against_the_tap_alone():
    _, arguments = recorded_2cell("2cell_clean")
    with pytest.raises(FalseSolution, match="top = .* is above the rails"):
        check_solution(*arguments, memory_s=TRIANGLE_MEMORY_S)


def test_recorded_2cell_node_above_sense_fires():
    waves, arguments = recorded_2cell("2cell_above_sense")
    with pytest.raises(FalseSolution, match="out = .* is above the rails"):
        check_solution(*arguments, sense=waves["sense"], sense_current=waves["sense_supply"],
                       memory_s=TRIANGLE_MEMORY_S)


def test_sense_current_counts():
    time = np.linspace(0, 100e-6, 1001)
    vbat = np.minimum(time / 20e-6, 1.0) * 3.0
    sense = 2 * vbat
    tap_current = np.full_like(time, 0.6e-3)
    sense_current = np.full_like(time, -0.6e-3)
    check_solution(time, vbat, {"top": vbat}, tap_current)
    with pytest.raises(FalseSolution, match="VBAT and SENSE draw 1.2 mA"):
        check_solution(time, vbat, {"top": vbat}, tap_current, sense=sense, sense_current=sense_current)


def test_sense_needs_its_current():
    time = np.linspace(0, 100e-6, 11)
    vbat = np.full_like(time, 3.0)
    with pytest.raises(ValueError, match="SENSE"):
        check_solution(time, vbat, {"top": vbat}, np.zeros_like(time), sense=2 * vbat)


def synthetic():
    time = np.linspace(0, 100e-6, 1001)
    vbat = np.minimum(time / 20e-6, 1.0) * 3.0
    return time, vbat, {"trip": vbat / 3}, np.full_like(time, -3e-6)


def test_synthetic_clean():
    check_solution(*synthetic())


@pytest.mark.parametrize("value, where", [(-2000.0, "below"), (-0.31, "below"), (3.31, "above")])
def test_node_off_the_rails(value, where):
    time, vbat, nodes, supply = synthetic()
    trip = nodes["trip"].copy()
    trip[600] = value
    with pytest.raises(FalseSolution, match=f"trip = .* is {where} the rails"):
        check_solution(time, vbat, {"trip": trip}, supply)


def test_node_may_keep_charge_after_vbat_falls():
    time, vbat, nodes, supply = synthetic()
    vbat = np.where(time > 70e-6, 2.0, vbat)
    kept = (time > 70e-6) & (time < 89e-6)
    check_solution(time, vbat, {"out": np.where(kept, 2.9, vbat)}, supply)
    with pytest.raises(FalseSolution, match="above"):
        check_solution(time, vbat, {"out": np.where(time > 95e-6, 2.9, vbat)}, supply)


@pytest.mark.parametrize("current", [1.2e-3, -1.2e-3])
def test_supply_current_either_sign(current):
    time, vbat, nodes, supply = synthetic()
    supply = supply.copy()
    supply[500] = current
    with pytest.raises(FalseSolution, match="VBAT draws 1.2 mA"):
        check_solution(time, vbat, nodes, supply)


def test_no_nodes():
    time, vbat, _, supply = synthetic()
    with pytest.raises(ValueError):
        check_solution(time, vbat, {}, supply)
