import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import divider, trim
from model.trim import TrimError, choose_code

ROOT = Path(__file__).resolve().parents[1]


def code_for(rise, **options):
    """Trim code of a reading whose slow window started 200 mV below it."""
    return choose_code(rise, float(rise) - 0.2, **options)


# divider table

def test_mid_code_ratios():
    assert divider.rising_ratio(16) == pytest.approx(89 / 32)
    assert divider.falling_ratio(16) == pytest.approx(95.5 / 38.5)
    assert divider.rising_ratio(0) == pytest.approx(73 / 32)
    assert divider.rising_ratio(31) == pytest.approx(104 / 32)


def test_scaled_rising_from_other_code():
    assert divider.scaled_rising(31, 3.00, 16) == pytest.approx(3.00 * 104 / 89)
    assert divider.scaled_rising(16, 3.00, 16) == pytest.approx(3.00)


@pytest.mark.parametrize("code", [-1, 32, 1.5, "16", None, True])
def test_bad_code(code):
    with pytest.raises(ValueError):
        divider.rising_ratio(code)


# known offsets

@pytest.mark.parametrize("rise, code", [
    (3.00, 16),
    (3.09, 13),
    (2.91, 19),
    ("3.09", 13),
    (3.12, 13),
])
def test_known_offset(rise, code):
    assert code_for(rise) == code


def test_other_target_and_measured_code():
    assert code_for(3.00, target_v=3.10) == 19
    assert code_for(2.95, measured_code=10) == 11
    # a reading at the top code that still needs a higher threshold
    with pytest.raises(TrimError, match="cannot reach"):
        code_for(2.80, measured_code=31)


def test_tie_goes_low():
    assert code_for(267 / 88.5) == 15


# range ends

@pytest.mark.parametrize("rise, code", [
    (2.57, 31),
    (2.60, 30),
    (3.45, 4),
])
def test_range_ends(rise, code):
    assert code_for(rise) == code


@pytest.mark.parametrize("readings, codes", [
    ([2.57, 3.45], [31, 4]),
    ([3.45, 2.57], [4, 31]),
])
def test_range_ends_in_both_orders(readings, codes):
    assert [code_for(rise) for rise in readings] == codes


@pytest.mark.parametrize("rise", [2.5699, 3.4501, 1.0, 9.0])
def test_outside_the_untrimmed_row(rise):
    with pytest.raises(TrimError, match="outside"):
        code_for(rise)


# window proof

def test_reading_at_window_start():
    with pytest.raises(TrimError, match="window"):
        choose_code(3.00, 3.00)
    with pytest.raises(TrimError, match="window"):
        choose_code(3.00, 2.96)
    with pytest.raises(TrimError, match="window"):
        choose_code(2.95, 3.10)


def test_reading_just_proves_window():
    assert choose_code(3.00, 2.95) == 16


# garbled measurements

@pytest.mark.parametrize("rise, reason", [
    (None, "not a number"),
    ("abc", "not a number"),
    (math.nan, "not finite"),
    (math.inf, "not finite"),
    (-3.0, "positive"),
    (0, "positive"),
])
def test_garbled(rise, reason):
    with pytest.raises(TrimError, match=reason):
        choose_code(rise, 2.8)


@pytest.mark.parametrize("start", [None, "abc", math.nan])
def test_garbled_window_start(start):
    with pytest.raises(TrimError):
        choose_code(3.0, start)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# two cells

def test_two_cell_ratios():
    assert divider.rising_ratio(16, cells=2) == pytest.approx(179 / 32)
    assert divider.falling_ratio(16, cells=2) == pytest.approx(183.5 / 36.5)


# Code 16 has 90 + 73 + 16 = 179 units. At 5.88 V, 183 units (code 20) give
# 5.88 * 183 / 179 = 6.0114 V and 182 units give 5.9786 V.
@pytest.mark.parametrize("rise, code", [
    (6.00, 16),
    (5.88, 20),
    ("5.88", 20),
])
def test_two_cell_known_offset(rise, code):
    assert code_for(rise, cells=2) == code


def test_two_cell_target_by_default():
    assert code_for(5.88, cells=2, target_v=6.00) == code_for(5.88, cells=2)


# 6.00 V lies midway between 178 and 179 units at 6 * 179 / 178.5 V.
def test_two_cell_tie_goes_low():
    assert code_for(6 * 179 / 178.5, cells=2) == 15


# The two-cell band is 6.00 * 179 / 194 = 5.53608 V, where code 31 gives
# 6.00 V, up to 6.00 * 179 / 163 = 6.58896 V, where code 0 does, rounded
# inward to 0.1 mV.
def test_two_cell_band():
    assert trim.reading_band(2) == (5.5361, 6.5889)
    assert trim.reading_band(1) == (2.57, 3.45)


@pytest.mark.parametrize("readings, codes", [
    ([5.5361, 6.5889], [31, 0]),
    ([6.5889, 5.5361], [0, 31]),
])
def test_two_cell_ends_in_both_orders(readings, codes):
    assert [code_for(rise, cells=2) for rise in readings] == codes


# 0.1 mV and one code beyond either end, then wild readings
@pytest.mark.parametrize("rise", [5.5360, 6.5890, 5.5361 * 179 / 180, 6.5889 * 180 / 179, 3.00, 9.0])
def test_two_cell_outside_reach(rise):
    with pytest.raises(TrimError, match="outside"):
        code_for(rise, cells=2)


def test_two_cell_reading_at_window_start():
    with pytest.raises(TrimError, match="window"):
        choose_code(6.00, 6.00, cells=2)
    with pytest.raises(TrimError, match="window"):
        choose_code(6.00, 5.96, cells=2)
    assert choose_code(6.00, 5.95, cells=2) == 16


@pytest.mark.parametrize("rise, reason", [
    (None, "not a number"),
    ("abc", "not a number"),
    (math.nan, "not finite"),
    (-6.0, "positive"),
])
def test_two_cell_garbled(rise, reason):
    with pytest.raises(TrimError, match=reason):
        choose_code(rise, 5.8, cells=2)


@pytest.mark.parametrize("cells", [3, 0, "2", None, True, 1.5])
def test_bad_range(cells):
    with pytest.raises(TrimError, match="range"):
        choose_code(3.00, 2.8, cells=cells)


# command line

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.trim", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_code():
    result = run_cli("3.12", "--window-start", "2.93")
    assert result.returncode == 0
    assert result.stdout.strip() == "13"


def test_cli_garbled():
    result = run_cli("abc", "--window-start", "2.93")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_cli_two_cells():
    result = run_cli("5.88", "--window-start", "5.68", "--cells", "2")
    assert result.returncode == 0
    assert result.stdout.strip() == "20"


def test_cli_bad_range():
    result = run_cli("3.12", "--window-start", "2.93", "--cells", "3")
    assert result.returncode != 0
    assert result.stdout == ""
