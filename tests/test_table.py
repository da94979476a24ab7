import numpy as np
import pytest

from basalt_arrival.liberty import LibertyError, Table

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
# not a plane: 1 + (2 - 1) + (3 - 1) = 4, yet the (2, 20) corner holds 5
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 5.0, 8.0],
    [4.0, 9.0, 15.0],
]


@pytest.fixture
def delay():
    return Table((SLEW, LOAD), (SLEWS, LOADS), VALUES)


@pytest.fixture
def load_first():
    return Table((LOAD, SLEW), (LOADS, SLEWS), np.array(VALUES).T)


def bilinear(low_low, low_high, high_low, high_high, slew_fraction, load_fraction):
    return (
        (1 - slew_fraction) * (1 - load_fraction) * low_low
        + (1 - slew_fraction) * load_fraction * low_high
        + slew_fraction * (1 - load_fraction) * high_low
        + slew_fraction * load_fraction * high_high
    )


# slew, load, value worked by hand
POINTS = [
    # inside the first cell
    (1.5, 14.0, bilinear(1, 2, 3, 5, 0.5, 0.4)),
    # inside the last cell of both axes
    (3.0, 35.0, bilinear(5, 8, 9, 15, 0.5, 0.5)),
    # past the last slew: rows at load 15 are 4 and 6.5, 6.5 + (5 - 4) * 2.5 / 2
    (5.0, 15.0, 7.75),
    # before the first slew: rows at load 15 are 1.5 and 4, 1.5 - (1 - 0) * 2.5
    (0.0, 15.0, -1.0),
    # past the last load: 8 + (60 - 50) * (8 - 5) / 30
    (2.0, 60.0, 9.0),
    # before the first load: 3 - (10 - 0) * (5 - 3) / 10
    (2.0, 0.0, 1.0),
    # past both: rows at load 60 are 9 and 17, 17 + (5 - 4) * 8 / 2
    (5.0, 60.0, 21.0),
    # on grid points
    (2.0, 20.0, 5.0),
    (4.0, 50.0, 15.0),
]


@pytest.mark.parametrize("slew, load, expected", POINTS)
def test_two_dimensional(delay, slew, load, expected):
    assert delay.at(**{SLEW: slew, LOAD: load}) == pytest.approx(expected)
    assert delay.lookup({SLEW: slew, LOAD: load}) == pytest.approx(expected)
    assert delay.delay_lookup(slew, load) == pytest.approx(expected)


def test_bilinear_differs_from_plane(delay):
    plane_through_three_corners = 1 + 0.5 * (3 - 1) + 0.5 * (2 - 1)
    assert delay.delay_lookup(1.5, 15.0) == pytest.approx(bilinear(1, 2, 3, 5, 0.5, 0.5))
    assert delay.delay_lookup(1.5, 15.0) != pytest.approx(plane_through_three_corners)


@pytest.mark.parametrize("slew, load, expected", POINTS)
def test_load_first_order(load_first, slew, load, expected):
    assert load_first.at(**{SLEW: slew, LOAD: load}) == pytest.approx(expected)
    assert load_first.delay_lookup(slew, load) == pytest.approx(expected)


def test_input_transition_time_name():
    table = Table(("input_transition_time", LOAD), (SLEWS, LOADS), VALUES)
    assert table.delay_lookup(3.0, 35.0) == pytest.approx(9.25)


def test_missing_variable(delay):
    with pytest.raises(LibertyError, match=LOAD):
        delay.at(**{SLEW: 1.0})
    constraint = Table(("related_pin_transition",), ([1.0, 2.0],), [0.1, 0.2])
    with pytest.raises(LibertyError, match="related_pin_transition"):
        constraint.delay_lookup(1.0, 10.0)


def test_one_dimensional():
    table = Table(("related_pin_transition",), ([1.0, 2.0, 4.0],), [10.0, 20.0, 25.0])
    assert table.at(related_pin_transition=3.0) == pytest.approx(22.5)
    # 25 + (5 - 4) * 5 / 2
    assert table.at(related_pin_transition=5.0) == pytest.approx(27.5)
    # 10 - (1 - 0) * 10
    assert table.at(related_pin_transition=0.0) == pytest.approx(0.0)


def test_scalar():
    table = Table.scalar(7.0)
    assert table.is_scalar
    assert table.values.shape == ()
    assert table.at() == 7.0
    assert table.delay_lookup(1.0, 2.0) == 7.0


def test_single_point_axis_is_constant():
    table = Table((SLEW, LOAD), ([1.0], [10.0, 20.0]), [[1.0, 3.0]])
    assert table.delay_lookup(99.0, 15.0) == pytest.approx(2.0)
    assert table.delay_lookup(-5.0, 30.0) == pytest.approx(5.0)


@pytest.mark.parametrize("index", [[1.0, 4.0, 2.0], [1.0, 1.0, 2.0]])
def test_non_monotonic_index(index):
    with pytest.raises(LibertyError, match="not strictly increasing"):
        Table((SLEW, LOAD), (index, LOADS), VALUES)


def test_ragged_rows():
    with pytest.raises(LibertyError, match="ragged"):
        Table((SLEW, LOAD), (SLEWS, LOADS), [[1.0, 2.0, 3.0], [4.0, 5.0], [6.0, 7.0, 8.0]])


def test_shape_mismatch():
    with pytest.raises(LibertyError, match=r"shape \(2, 3\)"):
        Table((SLEW, LOAD), (SLEWS, LOADS), VALUES[:2])


def test_values_are_read_only(delay):
    with pytest.raises(ValueError):
        delay.values[0, 0] = 0.0


# slews 1 to 4, loads 10 to 50
@pytest.mark.parametrize("slew, load, expected", [
    (4.0, 50.0, []),
    (1.0, 10.0, []),
    # just past the last slew and before the first load
    (4.001, 20.0, [(SLEW, 4.001, 1.0, 4.0)]),
    (2.0, 9.99, [(LOAD, 9.99, 10.0, 50.0)]),
    (0.5, 60.0, [(SLEW, 0.5, 1.0, 4.0), (LOAD, 60.0, 10.0, 50.0)]),
])
def test_outside_grid_names_each_axis_past_its_index(delay, slew, load, expected):
    assert delay.outside_grid({SLEW: slew, LOAD: load}) == expected
