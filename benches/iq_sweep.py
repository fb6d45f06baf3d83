"""VBAT current on a staircase up to 4.5 V and back, at the mid code."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

import uvlo
import measure
from model import divider

STEP_V = 0.05
TOP_V = 4.5
# Below about 0.6 V on the way down VREG and HYST keep their charge and sit
# above VBAT, which the false-solution check reads as leaving the rails, so
# the way down stops here.
BOTTOM_V = 0.5
EDGE_S = 10e-6
HOLD_S = 100e-6
AVERAGE_S = 40e-6
MAX_STEP_S = 0.5e-6
SETTLED_A = 10e-9
RIPPLE_A = 0.1e-6
OUT_HIGH = 0.9
OUT_LOW = 0.1
# figures (name, volts, direction)
FIGURES = (("iq_at_2v0_ua", 2.0, "up"),
           ("iq_at_2v85_low_ua", 2.85, "up"),
           ("iq_at_2v85_high_ua", 2.85, "down"),
           ("iq_at_3v6_ua", 3.6, "up"),
           ("iq_at_4v5_ua", 4.5, "up"))


def levels():
    """The staircase as (volts, direction), up from 0 V and back down to BOTTOM_V."""
    count = round(TOP_V / STEP_V)
    bottom = round(BOTTOM_V / STEP_V)
    up = [(round(index * STEP_V, 6), "up") for index in range(count + 1)]
    down = [(round(index * STEP_V, 6), "down") for index in range(count - 1, bottom - 1, -1)]
    return up + down


def staircase(steps):
    """PWL points and the end time of each level."""
    points = [(0.0, 0.0)]
    ends = []
    time = 0.0
    for index, (volts, _) in enumerate(steps):
        if index:
            time += EDGE_S
            points.append((time, volts))
        time += HOLD_S
        points.append((time, volts))
        ends.append(time)
    return points, ends


def state(out_ratio):
    if out_ratio > OUT_HIGH:
        return "high"
    if out_ratio < OUT_LOW:
        return "low"
    return "between"


def level_row(wave, volts, direction, end):
    time, current = wave["time"], -wave["supply"]
    start = end - AVERAGE_S
    iq = measure.average(time, current, start, end)
    before = measure.average(time, current, start - AVERAGE_S, start)
    inside = (time >= start) & (time <= end)
    ripple = float(np.ptp(current[inside]))
    vbat = measure.average(time, wave["vbat"], start, end)
    out = measure.average(time, wave["out"], start, end)
    return {"direction": direction, "level_v": volts, "vbat_v": vbat, "iq_ua": iq * 1e6,
            "ripple_ua": ripple * 1e6, "settled": "yes" if abs(iq - before) <= SETTLED_A else "no",
            "out_v": out, "out_state": state(out / vbat if vbat > 0.1 else 0.0)}


def main():
    temp = uvlo.temperature()
    code = divider.CODE_MID
    steps = levels()
    points, ends = staircase(steps)
    stop = points[-1][0]
    stimulus = f"VSUP VSUP 0 {uvlo.pwl(points)}\n{uvlo.pins(code)}"
    analysis = f"tran {MAX_STEP_S / 20:.4g} {stop:.9g} 0 {MAX_STEP_S:.4g} uic\n@WRDATA@"
    title = f"VBAT current on a 0 to {TOP_V} to {BOTTOM_V} V staircase at code {code}, {temp} C"
    wave = uvlo.run("iq_sweep", uvlo.deck(title, stimulus, analysis, temp))
    rows = [level_row(wave, volts, direction, end) for (volts, direction), end in zip(steps, ends)]

    table = Path(os.environ["SIGNOFF_DIR"]) / "iq_levels.csv"
    with table.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    print(f"note: {len(rows)} levels written to {table.name}")

    for direction in ("up", "down"):
        leg = [row for row in rows if row["direction"] == direction]
        for before, after in zip(leg, leg[1:]):
            if before["out_state"] != after["out_state"]:
                print(f"note: {direction}, output {before['out_state']} at {before['level_v']:.2f} V "
                      f"and {after['out_state']} at {after['level_v']:.2f} V")
    for row in rows:
        where = f"at {row['level_v']:.2f} V {row['direction']}"
        if row["settled"] == "no":
            print(f"note: current not settled {where}, {row['iq_ua']:.3f} uA")
        if row["ripple_ua"] > RIPPLE_A * 1e6:
            print(f"note: current swings by {row['ripple_ua']:.3f} uA {where}, "
                  f"average {row['iq_ua']:.3f} uA")
        if row["out_state"] == "between" and row["level_v"] >= 1.0:
            print(f"note: output at {row['out_v']:.3f} V, neither high nor low, {where}")

    by_level = {(row["level_v"], row["direction"]): row for row in rows}
    for name, volts, direction in FIGURES:
        row = by_level[(round(volts, 6), direction)]
        print(f"note: {name} with the output {row['out_state']}")
        uvlo.report(name, row["iq_ua"] * 1e-6, unit_scale=1e6)
    uvlo.report("iq_max_ua", max(row["iq_ua"] for row in rows) * 1e-6, unit_scale=1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
