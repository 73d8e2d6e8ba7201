from collections import Counter

import pytest

from agatesizer.layout.array import PatternError, centroid_offsets, pattern

BANK = [("m8", 2), ("m7", 6), ("m5", 16)]
MIXES = [
    BANK,
    [("a", 2), ("b", 2)],
    [("a", 4), ("b", 8)],
    [("a", 2), ("b", 10), ("c", 4)],
    [("a", 2), ("b", 4), ("c", 6), ("d", 8)],
    [("a", 6)],
]


def _counts(grid):
    return Counter(name for row in grid for name in row if name is not None)


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
@pytest.mark.parametrize("counts", MIXES, ids=lambda counts: "-".join(f"{n}{u}" for n, u in counts))
def test_every_centroid_on_the_centre(counts, rows):
    grid = pattern(counts, rows)

    assert len(grid) == rows
    assert set(centroid_offsets(grid).values()) == {(0.0, 0.0)}


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
@pytest.mark.parametrize("counts", MIXES, ids=lambda counts: "-".join(f"{n}{u}" for n, u in counts))
def test_cells_hold_each_group_its_count(counts, rows):
    grid = pattern(counts, rows)
    names = {name for name, _ in counts}

    assert len({len(row) for row in grid}) == 1
    assert all(cell is None or cell in names for row in grid for cell in row)
    assert _counts(grid) == dict(counts)


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_unequal_groups_in_either_order(rows):
    forward = pattern(BANK, rows)
    backward = pattern(BANK[::-1], rows)

    assert set(centroid_offsets(forward).values()) == {(0.0, 0.0)}
    assert set(centroid_offsets(backward).values()) == {(0.0, 0.0)}
    assert sorted(_counts(forward).values()) == sorted(_counts(backward).values()) == [2, 6, 16]


def test_odd_count_names_the_group():
    with pytest.raises(PatternError, match="m7"):
        pattern([("m8", 2), ("m7", 5)], 1)


@pytest.mark.parametrize("counts", [
    [("m8", 2), ("m7", 0)],
    [("m8", 2), ("m8", 4)],
])
def test_zero_count_or_repeated_name_refused(counts):
    with pytest.raises(PatternError):
        pattern(counts, 1)


@pytest.mark.parametrize("counts", [[("a", 8), ("b", 8)], [("b", 4), ("a", 4)], [("a", 2), ("b", 2)]])
def test_equal_groups_alternate_along_every_row(counts):
    grid = pattern(counts, 2)

    for row in grid:
        assert all(left != right for left, right in zip(row, row[1:])), grid
