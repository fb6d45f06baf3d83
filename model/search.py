"""Trim search on the production tester: its levels, its outcome and the logic bench's table."""

import math
import numbers

from model import divider

# One-cell range
TARGET_V = 3.00
HALF_STEP_V = 0.017
RESET_V = 2.50
COMPARE_V = TARGET_V + HALF_STEP_V
CHECK_V = TARGET_V - HALF_STEP_V
LEVELS_V = (RESET_V, COMPARE_V, CHECK_V)

# Two-cell range. Within the search's reach, code 31 falls above 5.36 V,
# so the 5.20 V reset still forces OUT low.
TARGET_TWO_CELL_V = 6.00
RESET_TWO_CELL_V = 5.20

CODES = range(divider.CODE_MIN, divider.CODE_MAX + 1)

# Bench plan, by cells in series
PLAN_V = {
    1: {
        "sweep": (2.550, 3.450),
        "reach": (2.553, 2.552, 3.678, 3.679),
        "busy_start": (2.90, 3.65),
        "reset_midway": (3.10,),
        "late_out": (2.57, 2.75),
        "slow_slew": (2.70,),
        "reset_high": (),
    },
    2: {
        "sweep": (5.520, 6.590),
        "reach": (5.521, 5.520, 6.607, 6.608),
        "busy_start": (5.80, 6.58),
        "reset_midway": (6.20,),
        "late_out": (5.54, 5.80),
        "slow_slew": (5.70,),
        "reset_high": (5.30,),
    },
}
SWEEP_STEP_MV = 1


def target(cells=1):
    return TARGET_V if divider.check_cells(cells) == 1 else TARGET_TWO_CELL_V


def levels(cells=1):
    """Tester levels (reset, compare, check) in volts."""
    if divider.check_cells(cells) == 1:
        return LEVELS_V
    return (RESET_TWO_CELL_V, TARGET_TWO_CELL_V + HALF_STEP_V, TARGET_TWO_CELL_V - HALF_STEP_V)


def rise_norm(code, cells=1):
    return divider.rising_ratio(code, cells) / divider.rising_ratio(divider.CODE_MID, cells)


def fall_norm(code, cells=1):
    return divider.falling_ratio(code, cells) / divider.rising_ratio(divider.CODE_MID, cells)


def _volts(value):
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, str)):
        raise ValueError(f"untrimmed threshold is not a number: {value!r}")
    try:
        volts = float(value)
    except ValueError:
        raise ValueError(f"untrimmed threshold is not a number: {value!r}") from None
    if not math.isfinite(volts) or volts <= 0.0:
        raise ValueError(f"untrimmed threshold must be a positive finite voltage, got {value!r}")
    return volts


def outcome(v16, cells=1):
    """(trim, fail) at the end of a search on a part whose code-16 rising threshold is v16.

    A failed search leaves the mid code on the pins.
    """
    reset_v, compare_v, check_v = levels(cells)
    v16 = _volts(v16)
    rise = [v16 * rise_norm(code, cells) for code in CODES]

    # OUT must fall at code 31 at the reset level
    if v16 * fall_norm(divider.CODE_MAX, cells) < reset_v:
        return divider.CODE_MID, True

    passing = [code for code in CODES if rise[code] <= compare_v]
    if not passing:
        return divider.CODE_MID, True
    code = max(passing)
    if code == divider.CODE_MAX and rise[code] <= check_v:
        return divider.CODE_MID, True
    return code, False


def plan(cells=1):
    """Rows (kind, v16) of the logic bench, in the order it runs them."""
    cases = PLAN_V[divider.check_cells(cells)]
    start, stop = (round(volts * 1000) for volts in cases["sweep"])
    up = [millivolts / 1000 for millivolts in range(start, stop + 1, SWEEP_STEP_MV)]
    rows = [("sweep", v16) for v16 in up + up[::-1]]
    for kind in ("reach", "busy_start", "reset_midway", "late_out", "slow_slew", "reset_high"):
        rows += [(kind, v16) for v16 in cases[kind]]
    return rows


def expected(kind, v16, cells=1):
    # The slow slew does not fit the reset count, so the search must give up.
    if kind == "slow_slew":
        return divider.CODE_MID, True
    return outcome(v16, cells)


def write_table(path, cells=1):
    """Write the table that the logic bench reads for one range and return the number of cases."""
    rows = plan(cells)
    lines = [f"ratio {code} {rise_norm(code, cells)!r} {fall_norm(code, cells)!r}" for code in CODES]
    lines += [f"level {index} {volts!r}" for index, volts in enumerate(levels(cells))]
    lines.append(f"cells {cells}")
    for kind, v16 in rows:
        code, fail = expected(kind, v16, cells)
        lines.append(f"case {kind} {v16!r} {code} {int(fail)}")
    with open(path, "w") as table:
        table.write("\n".join(lines) + "\n")
    return len(rows)
