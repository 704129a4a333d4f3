"""Table lookup as OpenSTA's table_lookup: literal expected values on a table whose corners all differ.

    index_1 = 0, 1, 3        index_2 = 0, 2, 4
    values  = [[1,  2,  4],
               [3,  5,  6],
               [7, 11, 10]]

Expected values below are literals that follow from v = (1-a)(1-b) v00 + a (1-b) v10 + a b v11 + (1-a) b v01,
with the arithmetic beside each.
The same lookup is checked against OpenSTA itself in the writer tests.
"""

import math

import pytest

from lucidflop.liberty.interp import axis_interval, interp1, interp2
from lucidflop.liberty.model import Table
from lucidflop.liberty.parse import LibertyError

I1 = [0.0, 1.0, 3.0]
I2 = [0.0, 2.0, 4.0]
V = [[1.0, 2.0, 4.0], [3.0, 5.0, 6.0], [7.0, 11.0, 10.0]]
T = Table(I1, I2, V)


def test_exact_at_every_grid_point():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert interp2(T, x, y) == V[i][j]


def test_off_grid_first_interval_both_orders():
    # x=0.25: a=0.25 in [0,1]; y=1.5: b=0.75 in [0,2]
    # 0.75*0.25*1 + 0.25*0.25*3 + 0.25*0.75*5 + 0.75*0.75*2 = 0.1875+0.1875+0.9375+1.125
    assert interp2(T, 0.25, 1.5) == pytest.approx(2.4375, abs=1e-12)
    # swapped: x=1.5: a=0.25 in [1,3]; y=0.25: b=0.125 in [0,2]
    # 0.75*0.875*3 + 0.25*0.875*7 + 0.25*0.125*11 + 0.75*0.125*5
    assert interp2(T, 1.5, 0.25) == pytest.approx(4.3125, abs=1e-12)


def test_last_interval_of_both_axes():
    # x=2.5: a=0.75 in [1,3]; y=2.5: b=0.25 in [2,4]; corners 5, 11, 10, 6
    # 0.1875*5 + 0.5625*11 + 0.1875*10 + 0.0625*6 = 0.9375+6.1875+1.875+0.375
    assert interp2(T, 2.5, 2.5) == pytest.approx(9.375, abs=1e-12)
    # x=2.5: a=0.75; y=3.5: b=0.75: 0.0625*5 + 0.1875*11 + 0.5625*10 + 0.1875*6
    assert interp2(T, 2.5, 3.5) == pytest.approx(9.125, abs=1e-12)
    # x=1.5: a=0.25; y=2.5: b=0.25: 0.5625*5 + 0.1875*11 + 0.0625*10 + 0.1875*6
    assert interp2(T, 1.5, 2.5) == pytest.approx(6.625, abs=1e-12)


def test_outside_extrapolates_linearly():
    # above both: a=(4-1)/2=1.5, b=(5-2)/2=1.5 on the last intervals
    # 0.25*5 - 0.75*11 + 2.25*10 - 0.75*6
    assert interp2(T, 4.0, 5.0) == pytest.approx(11.0, abs=1e-12)
    # below both: a=-1, b=-1 on the first intervals: 4*1 - 2*3 + 1*5 - 2*2
    assert interp2(T, -1.0, -2.0) == pytest.approx(-1.0, abs=1e-12)
    # along one axis it is the straight line through the end interval
    # y=0 column 1, 3, 7 at x=0, 1, 3: slope 2 beyond x=3, so 7 + 2*2 at x=5
    assert interp2(T, 5.0, 0.0) == pytest.approx(11.0, abs=1e-12)


def test_interp1():
    assert interp1(I1, [1.0, 3.0, 7.0], 2.0) == 5.0
    assert interp1(I1, [1.0, 3.0, 7.0], 4.0) == 9.0  # slope 2 of the last interval
    assert interp1(I1, [1.0, 3.0, 7.0], -1.0) == -1.0  # slope 2 of the first interval
    assert interp1(I1, [1.0, 3.0, 7.0], 3.0) == 7.0
    assert interp1([0.5], [4.0], 9.0) == 4.0  # one point: constant


def test_one_point_axes():
    row = Table([0.5], [0.0, 2.0, 4.0], [[1.0, 2.0, 4.0]])
    assert interp2(row, 99.0, 3.0) == 3.0
    col = Table([0.0, 1.0, 3.0], [7.0], [[1.0], [3.0], [7.0]])
    assert interp2(col, 2.0, -99.0) == 5.0
    one = Table([0.5], [7.0], [[4.0]])
    assert interp2(one, 0.0, 0.0) == 4.0


def test_axis_interval_edges():
    assert axis_interval(I1, -5.0) == 0
    assert axis_interval(I1, 0.0) == 0
    assert axis_interval(I1, 1.0) == 1
    assert axis_interval(I1, 2.999) == 1
    assert axis_interval(I1, 3.0) == 1  # the last point uses the last interval
    assert axis_interval(I1, 30.0) == 1


@pytest.mark.parametrize(
    "table, match",
    [
        (Table([0.0, 1.0], None, [1.0, 2.0]), "no index_2"),
        (Table([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0]]), "values are not 2x2"),
        (Table([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0], [3.0]]), "values are not 2x2"),
        (Table([0.0, 0.0], [0.0, 1.0], [[1.0, 2.0], [3.0, 4.0]]), "not strictly increasing"),
        (Table([1.0, 0.0], [0.0, 1.0], [[1.0, 2.0], [3.0, 4.0]]), "not strictly increasing"),
        (Table([], [0.0, 1.0], []), "empty index"),
        (Table([0.0, math.nan], [0.0, 1.0], [[1.0, 2.0], [3.0, 4.0]]), "index holds nan"),
    ],
)
def test_bad_tables_fail(table, match):
    with pytest.raises(LibertyError, match=match):
        interp2(table, 0.5, 0.5)


def test_bad_points_fail():
    with pytest.raises(LibertyError, match="not finite"):
        interp2(T, math.nan, 1.0)
    with pytest.raises(LibertyError, match="not finite"):
        interp2(T, 1.0, math.inf)
    with pytest.raises(LibertyError, match="not finite"):
        interp1(I1, [1.0, 3.0, 7.0], math.nan)
    with pytest.raises(LibertyError, match="2 values for 3 index points"):
        interp1(I1, [1.0, 3.0], 1.0)
