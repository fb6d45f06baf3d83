"""Falling response of a trimmed part: 3.2 to 2.5 V in 1 us into 2 pF, or 6.4 to 5.0 V for two cells."""

import sys

import uvlo
import measure
from model import divider

# from and to, by the number of cells
LEVELS_V = {1: (3.2, 2.5), 2: (6.4, 5.0)}
SETTLE_S = 150e-6
EDGE_S = 1e-6
WATCH_S = 40e-6


def main():
    part = uvlo.select()
    high_v, low_v = LEVELS_V[part.cells]
    code, untrimmed = uvlo.trimmed_code()
    if code is None:
        uvlo.report("delay_us", None, missing=1000.0)
        return 0
    temp = uvlo.temperature()
    expected = divider.scaled_rising(code, untrimmed, cells=part.cells)
    _, falling, _ = uvlo.windowed("falling_threshold", code, temp, expected)
    if falling is None:
        uvlo.report("delay_us", None, missing=1000.0)
        return 0

    start = SETTLE_S
    stop = start + EDGE_S + WATCH_S
    stimulus = (f"VSUP VSUP 0 PWL(0 0 20u {high_v} {start:.9g} {high_v} "
                f"{start + EDGE_S:.9g} {low_v} {stop:.9g} {low_v})\n{uvlo.pins(code)}")
    analysis = f"tran 0.02u {stop:.9g} 0 0.2u uic\n@WRDATA@"
    waves = uvlo.run("fall", uvlo.deck(f"falling response at code {code}", stimulus, analysis, temp))
    time, level, out = waves["time"], waves["input"], waves["out"]

    # the output swings to the tap in the two-cell part
    if measure.value_at(time, out, start) < measure.value_at(time, waves["vbat"], start) - 0.3:
        print("note: output was not high before the fall")
        uvlo.report("delay_us", None, missing=1000.0)
        return 0
    crossed = measure.crossing(time, level, falling, "fall", after=start)
    low = measure.crossing(time, out, 0.3, "fall", after=start)
    delay = None if crossed is None or low is None else low - crossed
    uvlo.report("delay_us", delay, unit_scale=1e6, missing=1000.0)
    print(f"note: falling threshold {falling:.4f} V at code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
