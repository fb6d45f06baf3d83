"""Trimmed thresholds: trim at 27 C, then both quasi-static thresholds at the row's temperature."""

import sys

import uvlo
from model import divider


def main():
    part = uvlo.select()
    code, untrimmed = uvlo.trimmed_code()
    if code is None:
        uvlo.report("rise_v", None, missing=0.0)
        uvlo.report("hysteresis_v", None, missing=0.0)
        return 0
    expected = divider.scaled_rising(code, untrimmed, cells=part.cells)
    rise, fall, _ = uvlo.windowed("trimmed", code, uvlo.temperature(), expected)
    print(f"note: untrimmed rising threshold {untrimmed:.4f} V at code 16, trim code {code}")
    if fall is not None:
        print(f"note: falling threshold {fall:.4f} V")
    uvlo.report("rise_v", rise, missing=0.0)
    hysteresis = None if rise is None or fall is None else rise - fall
    uvlo.report("hysteresis_v", hysteresis, missing=0.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
