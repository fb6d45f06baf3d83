"""Production trim code from one untrimmed rising threshold."""

import argparse
import math
import sys

from model import divider


# A reading must come from a slow window that it proves (see the benches'
# window rule), and lie where the trim can still reach the target inside the
# untrimmed row.
WINDOW_PROOF_V = 0.050
READING_MIN_V = 2.57
READING_MAX_V = 3.45

# targets by cells in series
TARGET_V = {1: 3.00, 2: 6.00}
BAND_STEPS_PER_V = 10000


class TrimError(ValueError):
    pass


def _voltage(value, label):
    if isinstance(value, bool):
        raise TrimError(f"{label} is not a number: {value!r}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise TrimError(f"{label} is not finite: {value!r}")
    if volts <= 0.0:
        raise TrimError(f"{label} must be positive, got {volts} V")
    return volts


def _cells(cells):
    try:
        return divider.check_cells(cells)
    except ValueError as error:
        raise TrimError(str(error)) from None


def target(cells=1):
    return TARGET_V[_cells(cells)]


def reading_band(cells=1):
    """Accepted code-16 readings (low, high) in volts."""
    if _cells(cells) == 1:
        return READING_MIN_V, READING_MAX_V

    # The two-cell band is the trim's own reach, rounded inward to 0.1 mV:
    # code 31 lands on the target at the low end and code 0 at the high end.
    mid = divider.rising_ratio(divider.CODE_MID, cells)
    low = TARGET_V[cells] * mid / divider.rising_ratio(divider.CODE_MAX, cells)
    high = TARGET_V[cells] * mid / divider.rising_ratio(divider.CODE_MIN, cells)
    return (math.ceil(low * BAND_STEPS_PER_V) / BAND_STEPS_PER_V,
            math.floor(high * BAND_STEPS_PER_V) / BAND_STEPS_PER_V)


def choose_code(rise_v, window_start_v, target_v=None, measured_code=divider.CODE_MID, cells=1):
    cells = _cells(cells)
    rise = _voltage(rise_v, "measured rising threshold")
    start = _voltage(window_start_v, "start of the reading's slow window")
    goal = _voltage(target(cells) if target_v is None else target_v, "target threshold")
    if rise - start < WINDOW_PROOF_V - 1e-9:
        raise TrimError(f"reading {rise:.4f} V lies within {WINDOW_PROOF_V * 1e3:g} mV of its "
                        f"window's start {start:.4f} V, so it proves no crossing")
    low, high = reading_band(cells)
    if not low <= rise <= high:
        band = f"{low:.2f}..{high:.2f}" if cells == 1 else f"{low:.4f}..{high:.4f}"
        raise TrimError(f"reading {rise:.4f} V is outside {band} V")
    try:
        measured_code = divider.check_code(measured_code)
    except ValueError as error:
        raise TrimError(str(error)) from None

    codes = range(divider.CODE_MIN, divider.CODE_MAX + 1)
    nominal = [divider.scaled_rising(code, rise, measured_code, cells) for code in codes]
    step = nominal[1] - nominal[0]

    # reach check
    lowest = nominal[0] - step / 2
    highest = nominal[-1] + step / 2
    if not lowest <= goal <= highest:
        raise TrimError(
            f"measured {rise:.4f} V at code {measured_code} puts the trim range at "
            f"{nominal[0]:.4f}..{nominal[-1]:.4f} V, which cannot reach {goal:.4f} V"
        )

    # Distances are rounded in steps so that a tie blurred by float error still goes to the lower code.
    return min(codes, key=lambda code: (round(abs(nominal[code] - goal) / step, 9), code))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim",
                                     description="Pick the UVLO trim code.")
    parser.add_argument("rise", help="untrimmed quasi-static rising threshold in volts")
    parser.add_argument("--window-start", required=True,
                        help="VBAT at the start of the reading's slow window, in volts")
    parser.add_argument("--target", default=None,
                        help="target rising threshold in volts (3.00 V for one cell, 6.00 V for two)")
    parser.add_argument("--code", type=int, default=divider.CODE_MID,
                        help="code at which the threshold was measured")
    parser.add_argument("--cells", type=int, choices=divider.RANGES, default=1,
                        help="cells in series that the part is set for")
    args = parser.parse_args(argv)
    try:
        code = choose_code(args.rise, args.window_start, args.target, args.code, args.cells)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
