# ============================================================================
# test_pattern.py   common-centroid and chain patterns
# ============================================================================

import pytest

from truebias.layout import pattern


def _centre(grid):
    return ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)


@pytest.mark.parametrize("counts, rows", [
    ({"m1": 1, "m2": 4, "m1c": 2, "m2c": 2}, 3),
    ({"m2c": 2, "m1c": 2, "m2": 4, "m1": 1}, 3),
    ({"m1": 2, "m2": 14}, 2),
    ({"m2": 14, "m1": 2}, 2),
    ({"a": 6, "b": 2, "c": 2, "d": 4, "e": 2, "f": 2}, 2),
])
def test_unequal_groups_share_one_centroid(counts, rows):
    grid = pattern.common_centroid(counts, rows)
    centre = _centre(grid)
    placed = pattern.centroids(grid)
    for group, count in counts.items():
        assert sum(line.count(group) for line in grid) == count
        assert placed[group] == pytest.approx(centre)


def test_orders_give_equal_counts():
    first = pattern.common_centroid({"x": 2, "y": 6}, 2)
    second = pattern.common_centroid({"y": 6, "x": 2}, 2)
    for group in ("x", "y"):
        assert sum(line.count(group) for line in first) == sum(line.count(group) for line in second)


def test_odd_group_takes_the_centre():
    grid = pattern.common_centroid({"m1": 1, "m2": 4, "m1c": 2, "m2c": 2}, 3)
    assert grid[1][1] == "m1"


@pytest.mark.parametrize("counts, rows, words", [
    ({"a": 1, "b": 3}, 3, "both have odd counts"),
    ({"a": 3, "b": 3, "c": 2}, 1, "both have odd counts"),
    ({"a": 1, "b": 2}, 2, "even number of rows"),
    ({"a": 0, "b": 2}, 1, "at least 1"),
    ({"a": 2.0, "b": 2}, 1, "whole count"),
    ({"a": 2}, 0, "rows must be at least 1"),
    ({"dummy": 2}, 1, "reserved"),
])
def test_impossible_counts_fail(counts, rows, words):
    with pytest.raises(pattern.PatternError, match=words):
        pattern.common_centroid(counts, rows)


def test_border_is_all_dummies():
    grid = pattern.with_border(pattern.common_centroid({"a": 2, "b": 4}, 2))
    assert set(grid[0]) == set(grid[-1]) == {pattern.DUMMY}
    assert {line[0] for line in grid} == {line[-1] for line in grid} == {pattern.DUMMY}


def test_chain_keeps_stages_in_order():
    grid, reverse = pattern.chains({"m5": 4, "m6": 14}, 3)
    walk = []
    for line, back in zip(grid, reverse):
        walk += line[::-1] if back[0] else line
    assert walk[:18] == ["m5"] * 4 + ["m6"] * 14
    assert walk[18:] == []
    assert len(grid) == 3 and all(len(line) == 6 for line in grid)


def test_dummy_count_counts_border_and_spares():
    # 7 units on 3 x 3 leave 2 spare sites, and the border adds 16
    assert pattern.dummy_count("centroid", {"a": 1, "b": 2, "c": 2, "d": 2}, 3) == 18
    with pytest.raises(pattern.PatternError, match="unknown array style"):
        pattern.dummy_count("spiral", {"a": 2}, 1)
