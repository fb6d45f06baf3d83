"""Quasi-static hysteresis at forced codes, beside the divider's own figure."""

import sys

import uvlo
from model import divider

CODES = (0, 16, 31)


def main():
    temp = uvlo.temperature()
    mid, _, _ = uvlo.untrimmed("mid", divider.CODE_MID, temp)
    if mid is None:
        raise uvlo.BenchError("no quasi-static threshold at the mid code")
    for code in CODES:
        rise, fall, _ = uvlo.windowed(f"code_{code}", code, temp, divider.scaled_rising(code, mid))
        if rise is None or fall is None:
            raise uvlo.BenchError(f"no quasi-static thresholds at code {code}")
        # the divider alone, at the measured rising threshold
        expected = rise * (1 - divider.falling_ratio(code) / divider.rising_ratio(code))
        print(f"note: code {code} rising {rise:.4f} V, falling {fall:.4f} V")
        uvlo.report(f"code{code}_hysteresis_v", rise - fall)
        uvlo.report(f"code{code}_divider_v", expected)
        uvlo.report(f"code{code}_gap_mv", rise - fall - expected, unit_scale=1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
