"""Divider placement in the layout script, checked without drawing."""

import importlib.util
import sys
from pathlib import Path

import pytest

# the cell scripts import their shared primitives by name
LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("ascul_divider", LAYOUT / "ascul_divider.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def placement():
    groups = layout.divider_groups()
    rows, columns, grid = layout.divider_placement(groups)
    return groups, rows, columns, grid


def test_every_unit_is_placed_once():
    groups, rows, columns, grid = placement()
    assert len(grid) == rows * columns
    for k, group in enumerate(groups):
        assert sum(owner == k for owner in grid.values()) == group[3]


@pytest.mark.parametrize("section", [name for name, *_ in layout.SECTIONS])
def test_section_centroid_within_half_a_pitch(section):
    groups, rows, columns, grid = placement()
    mine = [place for place, k in grid.items() if k is not None and groups[k][0] == section]
    row = sum(r for r, _ in mine) / len(mine)
    column = sum(c for _, c in mine) / len(mine)

    # pitches are one unit along each axis of the grid
    assert abs(row - (rows - 1) / 2) < 0.5
    assert abs(column - (columns - 1) / 2) < 0.5


def test_well_rows_hold_their_section_alone():
    groups, rows, columns, grid = placement()
    for name, (_, own) in layout.WELL_SECTIONS.items():
        for (r, c), k in grid.items():
            if k is not None:
                assert (groups[k][0] == name) == (r in own), (r, c)


def test_tracks_fit_half_a_body():
    # the dummy track and one per group in each half, with the two halves a pitch apart
    groups, rows, columns, grid = placement()
    _, body = layout.DIVIDER_UNIT
    first, pitch = layout.DIVIDER_TRACKS
    for r, present in enumerate(layout.row_groups(grid, rows)):
        assert 2 * (first + pitch * len(present)) + pitch <= body, r


def test_chains_visit_every_unit():
    groups, rows, columns, grid = placement()
    chains = layout.section_chains(grid, groups)
    for k, (_, runs) in enumerate(chains):
        visited = [(r, c) for r, order, _ in runs for c in order]
        assert sorted(visited) == sorted(place for place, owner in grid.items() if owner == k)
