import math

import numpy as np
import pytest

from model import budget
from model.budget import Block, BudgetError, Contribution

NOMINAL = Block(vtrip=1.0, ratio=3.0)


def contribution(name, high, low):
    return Contribution(name, from_vtrip=max(high, -low), from_ratio=0.0, high=high, low=low)


# known sums

def test_worst_case_and_rss_of_known_contributions():
    table = budget.budget(NOMINAL, [contribution("a", 0.003, -0.003), contribution("b", 0.004, -0.002)])
    assert table.worst == pytest.approx(0.007)
    assert table.rss == pytest.approx(0.005)
    assert table.low == pytest.approx(3.0 - 0.005)
    assert table.high == pytest.approx(3.0 + 0.007)


def test_subset_of_a_budget():
    table = budget.budget(NOMINAL, [contribution("a", 0.003, -0.003), contribution("b", 0.004, -0.004)])
    assert table.only(["b"]).worst == pytest.approx(0.004)
    with pytest.raises(BudgetError):
        table.only(["c"])


def test_error_splits_into_vtrip_and_ratio_parts():
    moved = Block(vtrip=1.01, ratio=3.003)
    from_vtrip, from_ratio = budget.error(NOMINAL, moved)
    assert from_vtrip == pytest.approx(3.0 * 0.01)
    assert from_ratio == pytest.approx(1.0 * 0.003)


def test_moved_source_keeps_both_signs():
    item = budget.moved("vt", NOMINAL, Block(1.02, 3.0), Block(0.99, 3.0))
    assert item.high == pytest.approx(0.06)
    assert item.low == pytest.approx(-0.03)
    assert item.size == pytest.approx(0.06)


def test_source_that_raises_the_threshold_both_ways():
    item = budget.moved("bow", NOMINAL, Block(1.01, 3.0), Block(1.02, 3.0))
    assert item.low == 0.0
    assert item.high == pytest.approx(0.06)


def test_mismatch_adds_its_parts_in_quadrature():
    vtrips = [0.99, 1.01, 0.99, 1.01]
    ratios = [3.0, 3.0, 3.0, 3.0]
    item, spread = budget.mismatch("mismatch", NOMINAL, vtrips, ratios, sigmas=3)
    sigma_vtrip = np.std(vtrips, ddof=1)
    assert spread.sigma == pytest.approx(3.0 * sigma_vtrip)
    assert item.high == pytest.approx(9.0 * sigma_vtrip)
    assert item.low == pytest.approx(-9.0 * sigma_vtrip)

    _, both = budget.mismatch("mismatch", NOMINAL, vtrips, [2.99, 3.01, 3.01, 2.99])
    assert both.sigma == pytest.approx(math.hypot(3.0 * sigma_vtrip, 1.0 * np.std([2.99, 3.01, 3.01, 2.99],
                                                                                ddof=1)))


# garbled block results

@pytest.mark.parametrize("reading", [
    {"vtrip": 1.08},
    {"ratio": 2.78},
    {"vtrip": "1.08x", "ratio": 2.78},
    {"vtrip": None, "ratio": 2.78},
    {"vtrip": float("nan"), "ratio": 2.78},
    {"vtrip": 1.08, "ratio": float("inf")},
    {"vtrip": True, "ratio": 2.78},
    {"vtrip": -1.08, "ratio": 2.78},
    {"vtrip": 1.08, "ratio": 0.5},
    "vtrip = 1.08",
    None,
])
def test_garbled_block_result_raises(reading):
    with pytest.raises(BudgetError):
        Block.read(reading)


def test_block_reads_numbers_as_text():
    block = Block.read({"vtrip": "1.0823", "ratio": "2.7806"})
    assert block.threshold == pytest.approx(1.0823 * 2.7806)


@pytest.mark.parametrize("vtrips, ratios", [
    ([1.0], [3.0]),
    ([1.0, "x"], [3.0, 3.0]),
    ([1.0, 1.01], [3.0, None]),
    ([1.0, float("nan")], [3.0, 3.0]),
])
def test_garbled_mismatch_samples_raise(vtrips, ratios):
    with pytest.raises(BudgetError):
        budget.mismatch_sigma(NOMINAL, vtrips, ratios)


def test_garbled_contribution_raises():
    with pytest.raises(BudgetError):
        budget.budget(NOMINAL, [contribution("a", float("nan"), -0.001)])
    with pytest.raises(BudgetError):
        budget.budget(NOMINAL, [contribution("a", 0.001, -0.001), contribution("a", 0.002, -0.002)])
    with pytest.raises(BudgetError):
        budget.budget(NOMINAL, [])


# instance names for the mobility moves

def test_devices_below_the_top_instances():
    import budget as bench

    netlist = """\
.subckt inner A B
XM1 A B 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1
+ L=14
XM2 A B 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
.ends inner
.subckt outer A B
XIN A B inner
XM3 A A 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends outer
"""
    top = "XTOP N1 N2 outer\nXLONE N1 N2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\nR1 N1 0 1k"
    found = bench.devices(netlist, top, "sky130_fd_pr__nfet_g5v0d10v5")
    assert sorted(found) == ["m.xlone.msky130_fd_pr__nfet_g5v0d10v5",
                             "m.xtop.xin.xm1.msky130_fd_pr__nfet_g5v0d10v5",
                             "m.xtop.xm3.msky130_fd_pr__nfet_g5v0d10v5"]
