"""Nominal UVLO divider table, in resistor units."""

import numbers

TRIM_UNITS = (1, 2, 4, 8, 16)
TOP_UNITS = 41
BOTTOM_UNITS = 32
HYSTERESIS_UNITS = 6.5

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


def trim_units(code):
    code = check_code(code)
    return sum(units for bit, units in enumerate(TRIM_UNITS) if code >> bit & 1)


def rising_ratio(code):
    return (trim_units(code) + TOP_UNITS + BOTTOM_UNITS) / BOTTOM_UNITS


def falling_ratio(code):
    total = trim_units(code) + TOP_UNITS + BOTTOM_UNITS + HYSTERESIS_UNITS
    return total / (BOTTOM_UNITS + HYSTERESIS_UNITS)


def rising_threshold(code, vtrip=VTRIP_NOMINAL):
    return vtrip * rising_ratio(code)


def falling_threshold(code, vtrip=VTRIP_NOMINAL):
    return vtrip * falling_ratio(code)


def scaled_rising(code, measured_rise, measured_code=CODE_MID):
    return measured_rise * rising_ratio(code) / rising_ratio(measured_code)
