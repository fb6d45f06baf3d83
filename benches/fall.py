"""Falling response of a trimmed part: 3.2 to 2.5 V in 1 us into 2 pF."""

import sys

import uvlo
import measure
from model import divider

HIGH_V = 3.2
LOW_V = 2.5
SETTLE_S = 150e-6
EDGE_S = 1e-6
WATCH_S = 40e-6


def main():
    code, untrimmed = uvlo.trimmed_code()
    if code is None:
        uvlo.report("delay_us", None, missing=1000.0)
        return 0
    temp = uvlo.temperature()
    expected = divider.scaled_rising(code, untrimmed)
    _, falling, _ = uvlo.windowed("falling_threshold", code, temp, expected)
    if falling is None:
        uvlo.report("delay_us", None, missing=1000.0)
        return 0

    start = SETTLE_S
    stop = start + EDGE_S + WATCH_S
    stimulus = (f"VSUP VSUP 0 PWL(0 0 20u {HIGH_V} {start:.9g} {HIGH_V} "
                f"{start + EDGE_S:.9g} {LOW_V} {stop:.9g} {LOW_V})\n{uvlo.pins(code)}")
    analysis = f"tran 0.02u {stop:.9g} 0 0.2u uic\n@WRDATA@"
    waves = uvlo.run("fall", uvlo.deck(f"falling response at code {code}", stimulus, analysis, temp))
    time, vbat, out = waves["time"], waves["vbat"], waves["out"]

    if measure.value_at(time, out, start) < HIGH_V - 0.3:
        print("note: output was not high before the fall")
        uvlo.report("delay_us", None, missing=1000.0)
        return 0
    crossed = measure.crossing(time, vbat, falling, "fall", after=start)
    low = measure.crossing(time, out, 0.3, "fall", after=start)
    delay = None if crossed is None or low is None else low - crossed
    uvlo.report("delay_us", delay, unit_scale=1e6, missing=1000.0)
    print(f"note: falling threshold {falling:.4f} V at code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
