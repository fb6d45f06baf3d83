"""Output edges and BGOK edges of the function triangle, counted with hysteresis."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

LOW_V = 0.5
HIGH_V = 1.5

# BGOK is counted as a fraction of VREG, and only while VREG is above 1 V:
# below that the pre-regulator has not started and BGOK floats.
HOLD_VREG_V = 1.0
HOLD_LOW = 0.3
HOLD_HIGH = 0.7

# Beside the counts, analog figures that move with mismatch: both thresholds
# of the triangle, and BG, the detector's labelled input, at the nominal cell.
SETTLED_V = 3.6

VECTORS = ["vbat", "supply", "out", "vreg", "trip", "hyst", "bg", "bgok"]
NODES = ["vbat", "out", "vreg", "trip", "hyst", "bg", "bgok"]

# Below about 0.9 V on the way down nothing conducts, so VREG and the trip
# stage keep their charge while VBAT falls the last 0.9 V in 100 us. The
# check remembers VBAT that long to avoid calling that a false solution.
MEMORY_S = 120e-6


def main():
    waves = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.txt", VECTORS)
    time = waves["time"]
    try:
        measure.check_solution(time, waves["vbat"], {name: waves[name] for name in NODES},
                               waves["supply"], memory_s=MEMORY_S)
    except measure.FalseSolution as error:
        print(f"note: {error}")
        return 1

    print(f"edges = {measure.count_edges(time, waves['out'], LOW_V, HIGH_V)}")
    powered = waves["vreg"] > HOLD_VREG_V
    share = waves["bgok"][powered] / waves["vreg"][powered]
    print(f"hold_edges = {measure.count_edges(time[powered], share, HOLD_LOW, HOLD_HIGH)}")
    rise, fall = measure.thresholds(time, waves["vbat"], waves["out"])
    print(f"rise_v = {rise if rise is not None else 0.0:.5g}")
    print(f"fall_v = {fall if fall is not None else 0.0:.5g}")
    settled = measure.crossing(time, waves["vbat"], SETTLED_V, "rise")
    if settled is None:
        print(f"note: VBAT never reached {SETTLED_V} V, so no BG reading")
        return 1
    print(f"bg_v = {measure.value_at(time, waves['bg'], settled):.5g}")

    return 0


if __name__ == "__main__":
    sys.exit(main())
