"""Quasi-static rising threshold at every trim code, and the range and steps it gives."""

import sys

import uvlo
import measure
from model import divider


def main():
    temp = uvlo.temperature()
    mid, _, _ = uvlo.untrimmed("mid", divider.CODE_MID, temp)
    codes = list(range(divider.CODE_MIN, divider.CODE_MAX + 1))
    rises = {code: None for code in codes}
    if mid is None:
        print("note: no quasi-static threshold at the mid code, so no window can be placed")
    else:
        # each code's window comes from the divider's ratio to the mid code
        expected = {code: divider.scaled_rising(code, mid) for code in codes}
        rises = uvlo.rising_at_codes("codes", codes, temp, expected)
    for code in codes:
        shown = "none" if rises[code] is None else f"{rises[code]:.4f} V"
        print(f"note: code {code} rising threshold {shown}")

    missing = [code for code in codes if rises[code] is None]
    if missing:
        print(f"note: no rising threshold at codes {missing}")
        for name, stand_in in (("down_pct", 0.0), ("up_pct", 0.0),
                               ("step_max_pct", 99.0), ("step_min_pct", -99.0)):
            uvlo.report(name, None, missing=stand_in)
        return 0

    for name, value in measure.trim_range(rises, divider.CODE_MID).items():
        uvlo.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
