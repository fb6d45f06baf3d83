"""Both quasi-static thresholds at the mid code at the slow rate, half of it and twice it."""

import sys

import uvlo
from model import divider

RATES = (2 * uvlo.SLOW_RATE, uvlo.SLOW_RATE, uvlo.SLOW_RATE / 2)


def main():
    temp = uvlo.temperature()
    coarse = uvlo.coarse_rise("coarse", divider.CODE_MID, temp)
    if coarse is None:
        raise uvlo.BenchError("no rising threshold on the coarse ramp")
    readings = {}
    for rate in RATES:
        rise, fall, _ = uvlo.windowed(f"rate_{rate:g}", divider.CODE_MID, temp,
                                      coarse - uvlo.COARSE_LAG_V, rate=rate)
        readings[rate] = (rise, fall)
        shown = ", ".join("none" if value is None else f"{value:.5f} V" for value in (rise, fall))
        print(f"note: {rate / 1e3:g} mV/us, rising and falling {shown}")
    if any(value is None for pair in readings.values() for value in pair):
        raise uvlo.BenchError("a window proved nothing")

    slow, half = readings[uvlo.SLOW_RATE], readings[uvlo.SLOW_RATE / 2]
    uvlo.report("halving_rise_mv", slow[0] - half[0], unit_scale=1e3)
    uvlo.report("halving_fall_mv", slow[1] - half[1], unit_scale=1e3)
    uvlo.report("rise_v", slow[0])
    uvlo.report("fall_v", slow[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
