import numpy as np
import pytest

from trawlib.liberty import lookup, lookup_1d

# corners 1, 7, 5, 30 all differ; no cell is a plane
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 3.0, 7.0],
    [2.0, 6.0, 15.0],
    [5.0, 11.0, 30.0],
]


def test_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i][j]


def test_inside_first_cell():
    # t = 0.25, u = 0.75 between 1, 2 (rows) and 3, 6
    value = lookup(INDEX_1, INDEX_2, VALUES, 1.25, 17.5)
    assert value == pytest.approx(0.75 * 0.25 * 1 + 0.25 * 0.25 * 2 + 0.75 * 0.75 * 3 + 0.25 * 0.75 * 6)
    assert value == pytest.approx(3.125)
    # plane through three corners of the cell
    assert value != pytest.approx(1 + 0.25 * 1 + 0.75 * 2)


def test_last_interval_of_both_axes():
    # t = 0.75, u = 0.25 between 6, 11 and 15, 30
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.5, 25.0) == pytest.approx(13.875)


@pytest.mark.parametrize(
    "x, y, expected",
    [
        (0.5, 15.0, 1.0),
        (6.0, 10.0, 8.0),
        (2.0, 0.0, -2.0),
        (4.0, 60.0, 49.0),
        (5.0, 50.0, 49.5),
    ],
)
def test_outside_the_grid(x, y, expected):
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_1d():
    index = [1.0, 2.0, 4.0]
    values = [1.0, 3.0, 8.0]
    for x, value in zip(index, values):
        assert lookup_1d(index, values, x) == value
    assert lookup_1d(index, values, 1.5) == pytest.approx(2.0)
    assert lookup_1d(index, values, 3.0) == pytest.approx(5.5)
    assert lookup_1d(index, values, 0.0) == pytest.approx(-1.0)
    assert lookup_1d(index, values, 6.0) == pytest.approx(13.0)


def test_single_entry_axes():
    assert lookup_1d([0.5], [7.0], 3.0) == 7.0
    assert lookup([0.5], [1.0, 2.0], [[3.0, 5.0]], 9.0, 1.5) == pytest.approx(4.0)


def test_numpy_inputs():
    value = lookup(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), np.float64(1.25), 17.5)
    assert isinstance(value, float)
    assert value == pytest.approx(3.125)


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        (INDEX_1, INDEX_2, [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]),
        (INDEX_1, INDEX_2, [1.0, 2.0, 3.0]),
        ([1.0, 1.0, 2.0], INDEX_2, VALUES),
        (INDEX_1, [40.0, 20.0, 10.0], VALUES),
        ([], [], []),
        ([[1.0, 2.0, 4.0]], INDEX_2, VALUES),
    ],
)
def test_2d_bad_inputs(index_1, index_2, values):
    with pytest.raises(ValueError):
        lookup(index_1, index_2, values, 1.0, 10.0)


@pytest.mark.parametrize(
    "index_1, values",
    [
        ([1.0, 2.0, 4.0], [1.0, 2.0]),
        ([1.0, 2.0, 4.0], VALUES),
        ([2.0, 1.0], [1.0, 2.0]),
        ([1.0, float("nan")], [1.0, 2.0]),
    ],
)
def test_1d_bad_inputs(index_1, values):
    with pytest.raises(ValueError):
        lookup_1d(index_1, values, 1.0)


LARGEST = 1.7976931348623157e308


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
@pytest.mark.parametrize("where", ["index_1", "index_2", "values", "x", "y"])
def test_2d_refuses_numbers_that_are_not_finite(where, bad):
    inputs = {"index_1": list(INDEX_1), "index_2": list(INDEX_2), "values": [list(row) for row in VALUES],
              "x": 1.25, "y": 17.5}
    if where == "values":
        inputs["values"][1][2] = bad
    elif where in ("x", "y"):
        inputs[where] = bad
    else:
        inputs[where][-1] = bad
    with pytest.raises(ValueError, match="not finite"):
        lookup(inputs["index_1"], inputs["index_2"], inputs["values"], inputs["x"], inputs["y"])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_1d_refuses_numbers_that_are_not_finite(bad):
    with pytest.raises(ValueError, match="values holds a number that is not finite"):
        lookup_1d([1.0, 2.0], [1.0, bad], 1.5)
    with pytest.raises(ValueError, match="x holds a number that is not finite"):
        lookup_1d([1.0, 2.0], [1.0, 2.0], bad)


def test_largest_double_is_read_and_an_overflowing_result_refused():
    assert lookup_1d([1.0, 2.0], [0.0, LARGEST], 2.0) == LARGEST
    assert lookup([1.0, 2.0], [1.0, 2.0], [[0.0, 0.0], [0.0, -LARGEST]], 2.0, 2.0) == -LARGEST
    # one interval past the grid doubles the last value
    with pytest.raises(ValueError, match="the table at 3 gives inf, which is not finite"):
        lookup_1d([1.0, 2.0], [0.0, LARGEST], 3.0)
    with pytest.raises(ValueError, match="the table at 3, 2 gives -inf, which is not finite"):
        lookup([1.0, 2.0], [1.0, 2.0], [[0.0, 0.0], [0.0, -LARGEST]], 3.0, 2.0)
