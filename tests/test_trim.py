import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import divider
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
