"""Nominal UVLO divider table, in resistor units."""

import numbers

TRIM_UNITS = (1, 2, 4, 8, 16)
TOP_UNITS = 41
BOTTOM_UNITS = 32
HYSTERESIS_UNITS = 6.5

# two-cell range: the pre-divider on top, the range section of the
# hysteresis shorted
PRE_UNITS = 90
RANGE_UNITS = 2
RANGES = (1, 2)

CODE_MIN = 0
CODE_MAX = sum(TRIM_UNITS)
CODE_MID = 16
VTRIP_NOMINAL = 1.085


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an integer {CODE_MIN}..{CODE_MAX}, got {code!r}")
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code must be {CODE_MIN}..{CODE_MAX}, got {code}")
    return int(code)


def check_cells(cells):
    if isinstance(cells, bool) or cells not in RANGES:
        raise ValueError(f"range must be one of {RANGES} cells, got {cells!r}")
    return int(cells)


def pre_units(cells):
    return PRE_UNITS if check_cells(cells) == 2 else 0


def hysteresis_units(cells):
    return HYSTERESIS_UNITS - (RANGE_UNITS if check_cells(cells) == 2 else 0)


def trim_units(code):
    code = check_code(code)
    return sum(units for bit, units in enumerate(TRIM_UNITS) if code >> bit & 1)


def rising_ratio(code, cells=1):
    return (pre_units(cells) + trim_units(code) + TOP_UNITS + BOTTOM_UNITS) / BOTTOM_UNITS


def falling_ratio(code, cells=1):
    bottom = BOTTOM_UNITS + hysteresis_units(cells)
    return (pre_units(cells) + trim_units(code) + TOP_UNITS + bottom) / bottom


def rising_threshold(code, vtrip=VTRIP_NOMINAL, cells=1):
    return vtrip * rising_ratio(code, cells)


def falling_threshold(code, vtrip=VTRIP_NOMINAL, cells=1):
    return vtrip * falling_ratio(code, cells)


def scaled_rising(code, measured_rise, measured_code=CODE_MID, cells=1):
    return measured_rise * rising_ratio(code, cells) / rising_ratio(measured_code, cells)
