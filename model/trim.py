"""Production trim code from one untrimmed rising threshold."""

import argparse
import math
import sys

from model import divider


# A reading must come from a slow window that it proves (see the benches'
# window rule), and lie where the trim can still reach 3.00 V inside the
# untrimmed row.
WINDOW_PROOF_V = 0.050
READING_MIN_V = 2.57
READING_MAX_V = 3.45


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


def choose_code(rise_v, window_start_v, target_v=3.00, measured_code=divider.CODE_MID):
    rise = _voltage(rise_v, "measured rising threshold")
    start = _voltage(window_start_v, "start of the reading's slow window")
    target = _voltage(target_v, "target threshold")
    if rise - start < WINDOW_PROOF_V - 1e-9:
        raise TrimError(f"reading {rise:.4f} V lies within {WINDOW_PROOF_V * 1e3:g} mV of its "
                        f"window's start {start:.4f} V, so it proves no crossing")
    if not READING_MIN_V <= rise <= READING_MAX_V:
        raise TrimError(f"reading {rise:.4f} V is outside {READING_MIN_V:.2f}..{READING_MAX_V:.2f} V")
    try:
        measured_code = divider.check_code(measured_code)
    except ValueError as error:
        raise TrimError(str(error)) from None

    codes = range(divider.CODE_MIN, divider.CODE_MAX + 1)
    nominal = [divider.scaled_rising(code, rise, measured_code) for code in codes]
    step = nominal[1] - nominal[0]

    # reach check
    lowest = nominal[0] - step / 2
    highest = nominal[-1] + step / 2
    if not lowest <= target <= highest:
        raise TrimError(
            f"measured {rise:.4f} V at code {measured_code} puts the trim range at "
            f"{nominal[0]:.4f}..{nominal[-1]:.4f} V, which cannot reach {target:.4f} V"
        )

    # Distances are rounded in steps so that a tie blurred by float error still goes to the lower code.
    return min(codes, key=lambda code: (round(abs(nominal[code] - target) / step, 9), code))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim",
                                     description="Pick the UVLO trim code.")
    parser.add_argument("rise", help="untrimmed quasi-static rising threshold in volts")
    parser.add_argument("--window-start", required=True,
                        help="VBAT at the start of the reading's slow window, in volts")
    parser.add_argument("--target", default=3.00, help="target rising threshold in volts")
    parser.add_argument("--code", type=int, default=divider.CODE_MID,
                        help="code at which the threshold was measured")
    args = parser.parse_args(argv)
    try:
        code = choose_code(args.rise, args.window_start, args.target, args.code)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
