import math

import pytest

from model import search


def test_levels():
    assert search.LEVELS_V == pytest.approx((2.50, 3.017, 2.983))


# At 2.80 V, code 22 has 95 units (2.80 * 95 / 89 = 2.9888 V) and code 23
# has 96 (3.0202 V), which is past the compare level.
@pytest.mark.parametrize("v16, code", [
    (3.00, 16),
    (2.80, 22),
    ("2.80", 22),
])
def test_known_code(v16, code):
    assert search.outcome(v16) == (code, False)


# code 31 must not trip at 2.983 V, code 0 must trip at 3.017 V
@pytest.mark.parametrize("v16, result", [
    (2.553, (31, False)),
    (2.552, (16, True)),
    (3.678, (0, False)),
    (3.679, (16, True)),
])
def test_reach_ends(v16, result):
    assert search.outcome(v16) == result


def test_slow_slew_fails():
    assert search.expected("slow_slew", 2.70) == (16, True)


@pytest.mark.parametrize("v16", ["abc", None, True, math.nan, -3.0, 0])
def test_bad_input(v16):
    with pytest.raises(ValueError):
        search.outcome(v16)


def test_table(tmp_path):
    path = tmp_path / "table.txt"
    count = search.write_table(path)
    rows = [line.split() for line in path.read_text().splitlines()]
    cases = [row for row in rows if row[0] == "case"]
    assert count == len(cases) == len(search.plan())
    assert ["ratio", "16", "1.0"] == rows[16][:3]
    assert cases[0] == ["case", "sweep", "2.55", "16", "1"]


# two cells

def test_two_cell_levels():
    assert search.levels(2) == pytest.approx((5.20, 6.017, 5.983))
    assert search.levels(1) == search.LEVELS_V
    assert search.target(2) == 6.00


# Code 16 has 179 units. At 5.80 V, code 22 has 185 (5.80 * 185 / 179 =
# 5.9944 V) and code 23 has 186 (6.0268 V), which is past the compare level.
@pytest.mark.parametrize("v16, code", [
    (6.00, 16),
    (5.80, 22),
    ("5.80", 22),
])
def test_two_cell_known_code(v16, code):
    assert search.outcome(v16, cells=2) == (code, False)


# Code 31 (194 units) must not trip at 5.983 V, so V16 > 5.983 * 179 / 194 =
# 5.5204 V. Code 0 (163 units) must trip at 6.017 V, so V16 <= 6.6076 V.
@pytest.mark.parametrize("v16, result", [
    (5.521, (31, False)),
    (5.520, (16, True)),
    (6.607, (0, False)),
    (6.608, (16, True)),
])
def test_two_cell_reach_ends(v16, result):
    assert search.outcome(v16, cells=2) == result


# Code 31 falls at V16 * 198.5 / 36.5 / (179 / 32), which is 5.3676 V at the
# low end of the reach and 5.1531 V at V16 = 5.30 V, below the reset level.
def test_two_cell_reset():
    reset_v = search.levels(2)[0]
    assert 5.521 * search.fall_norm(31, cells=2) == pytest.approx(5.3676, abs=1e-4)
    assert 5.521 * search.fall_norm(31, cells=2) > reset_v
    assert 5.30 * search.fall_norm(31, cells=2) < reset_v
    assert search.outcome(5.30, cells=2) == (16, True)


def test_two_cell_slow_slew_fails():
    assert search.expected("slow_slew", 5.70, cells=2) == (16, True)


@pytest.mark.parametrize("cells", [3, 0, "2", None, True])
def test_bad_range(cells):
    with pytest.raises(ValueError):
        search.outcome(6.00, cells=cells)
    with pytest.raises(ValueError):
        search.levels(cells)


def test_two_cell_table(tmp_path):
    path = tmp_path / "table.txt"
    count = search.write_table(path, cells=2)
    rows = [line.split() for line in path.read_text().splitlines()]
    cases = [row for row in rows if row[0] == "case"]
    assert count == len(cases) == len(search.plan(2))
    assert ["ratio", "16", "1.0"] == rows[16][:3]
    assert ["level", "0", "5.2"] == rows[32]
    assert ["cells", "2"] in rows
    assert cases[0] == ["case", "sweep", "5.52", "16", "1"]
    assert {row[1] for row in cases} == {"sweep", "reach", "busy_start", "reset_midway",
                                         "late_out", "slow_slew", "reset_high"}
