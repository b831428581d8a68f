import re
from collections import Counter
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "hold_array.tcl"
CAPACITORS = [f"{side}{cell}" for side in "pn" for cell in range(4)]


def placement(name):
    match = re.search(rf"^set {name} \{{([^}}]*)\}}", SCRIPT.read_text(), re.MULTILINE)
    if match is None:
        raise AssertionError(f"{name} not found in {SCRIPT.name}")
    return match.group(1).split()


@pytest.fixture(scope="module")
def rows():
    return placement("row_one"), placement("row_two")


def relation(first, second):
    # neighbour kind as seen from the first unit: same side or not, cell distance
    return (first[0] == second[0], (int(second[1]) - int(first[1])) % 4)


def test_units_per_row(rows):
    for row in rows:
        assert len(row) == 17 and row[8] == "d"
        assert Counter(unit for unit in row if unit != "d") == {c: 2 for c in CAPACITORS}


def test_common_centroid(rows):
    centre = (len(rows[0]) - 1) / 2
    for capacitor in CAPACITORS:
        columns = [j for row in rows for j, unit in enumerate(row) if unit == capacitor]
        assert sum(columns) / len(columns) == centre


def test_columns_hold_one_cell(rows):
    for upper, lower in zip(*rows):
        if upper == "d":
            assert lower == "d"
            continue
        assert upper[1] == lower[1] and upper[0] != lower[0]


def test_one_unit_beside_a_dummy(rows):
    ends = Counter()
    for row in rows:
        padded = ["d"] + row + ["d"]
        for j in range(1, len(padded) - 1):
            if padded[j] != "d":
                ends[padded[j]] += (padded[j - 1] == "d") + (padded[j + 1] == "d")
    assert ends == {c: 1 for c in CAPACITORS}


def test_neighbour_kinds(rows):
    counts = Counter()
    for row in rows:
        for left, right in zip(row, row[1:]):
            if "d" in (left, right):
                continue
            assert left[1] != right[1], "a unit beside its own cell's other side"
            for first, second in ((left, right), (right, left)):
                counts[int(first[1]), relation(first, second)] += 1
    assert [counts[cell, (False, 2)] for cell in range(4)] == [8] * 4
    assert [counts[cell, (False, 1)] for cell in range(4)] == [2, 4, 2, 4]
    assert [counts[cell, (False, 3)] for cell in range(4)] == [4, 2, 4, 2]
    assert {kind for _, kind in counts} == {(False, 1), (False, 2), (False, 3)}


def test_twisted_row(rows):
    one, two = rows
    moved = [unit if unit == "d" else f"{unit[0]}{(int(unit[1]) + 2) % 4}" for unit in reversed(one)]
    assert moved == two
