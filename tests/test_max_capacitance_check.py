from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from basalt_arrival.characterise.checks import max_capacitance_rows
from basalt_arrival.errors import BasaltError
from basalt_arrival.liberty.reader import Cell, Pin, Timing
from basalt_arrival.liberty.table import Table

VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SLEWS = np.array([5e-12, 1.5e-9])
LOADS = np.array([1e-15, 200e-15])


def table(fast_at_max, slow_at_max=2e-9):
    return Table(VARIABLES, (SLEWS, LOADS), np.array([[10e-12, fast_at_max], [300e-12, slow_at_max]]))


def library(rise_at_max, fall_at_max, max_capacitance=100e-15):
    # far column chosen so that the fast row reads the given slew at max_capacitance
    def scaled(value):
        return 10e-12 + (value - 10e-12) * (LOADS[1] - LOADS[0]) / (max_capacitance - LOADS[0])
    timing = Timing("A", timing_sense="positive_unate",
                    rise_transition=table(scaled(rise_at_max)), fall_transition=table(scaled(fall_at_max)))
    output = Pin("X", direction="output", max_capacitance=max_capacitance, timings=[timing])
    cell = Cell("buffer", pins={"A": Pin("A", direction="input"), "X": output})
    return SimpleNamespace(path=Path("buffer.lib"), cells={"buffer": cell})


def only(rows):
    assert len(rows) == 1
    return rows[0]


def test_at_limit_passes():
    row = only(max_capacitance_rows(library(1.5e-9, 1.0e-9)))
    assert row.worst == pytest.approx(1.5e-9)
    assert row.passed


@pytest.mark.parametrize("worst", [1.5e-9 * 1.021, 1.5e-9 * 0.979])
def test_just_past_two_percent_fails(worst):
    assert not only(max_capacitance_rows(library(worst, 1.0e-9))).passed


@pytest.mark.parametrize("rise, fall", [(1.5e-9, 0.7e-9), (0.7e-9, 1.5e-9)])
def test_slower_edge_picked_in_both_orders(rise, fall):
    row = only(max_capacitance_rows(library(rise, fall)))
    assert row.worst == pytest.approx(1.5e-9)
    assert row.passed


def test_factor_of_two_in_max_capacitance_fails():
    lib = library(1.5e-9, 1.0e-9)
    lib.cells["buffer"].pins["X"].max_capacitance *= 2
    assert not only(max_capacitance_rows(lib)).passed


def test_missing_attribute_or_table_fails():
    lib = library(1.5e-9, 1.0e-9)
    lib.cells["buffer"].pins["X"].max_capacitance = None
    with pytest.raises(BasaltError, match=r"^buffer\.lib: .*max_capacitance"):
        max_capacitance_rows(lib)
    lib = library(1.5e-9, 1.0e-9)
    lib.cells["buffer"].pins["X"].timings = [Timing("A")]
    with pytest.raises(BasaltError, match=r"^buffer\.lib: .*transition"):
        max_capacitance_rows(lib)
