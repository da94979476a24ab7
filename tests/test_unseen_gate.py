import json
from pathlib import Path

import pytest

from basalt_arrival.characterise import unseen
from basalt_arrival.characterise.unseen import TableWorst, UnseenError, judge, load_points, worst_of

LIBRARY = Path(__file__).parent / "cases" / "unseen_gate" / "one_cell.lib"
CELL = "test_inv"
# (slew s, load F) strictly inside the grid, clear of its lines
POINTS = [(0.04e-9, 0.004e-12), (0.07e-9, 0.007e-12)]


def bilinear(corners, slew, load):
    (v00, v01), (v10, v11) = corners
    u = (slew - 0.01e-9) / 0.09e-9
    w = (load - 0.001e-12) / 0.009e-12
    return (v00 * (1 - u) * (1 - w) + v01 * (1 - u) * w + v10 * u * (1 - w) + v11 * u * w) * 1e-9


CELL_RISE = ((0.100, 0.200), (0.150, 0.400))
RISE_TRANSITION = ((0.050, 0.250), (0.080, 0.300))
CELL_FALL = ((0.090, 0.190), (0.140, 0.380))
FALL_TRANSITION = ((0.040, 0.240), (0.070, 0.290))


def write_case(tmp_path, shift=None, points=POINTS):
    """Points file and results file; `shift` moves one simulated value."""
    point_file = tmp_path / "points.json"
    point_file.write_text(json.dumps({"per_table": len(points), "cells": {
        CELL: {"A/fall": [list(p) for p in points], "A/rise": [list(p) for p in points]}}}))
    results = {"A/fall": [], "A/rise": []}
    for slew, load in points:
        results["A/fall"].append({"slew": slew, "load": load, "delay": bilinear(CELL_RISE, slew, load),
                                  "transition": bilinear(RISE_TRANSITION, slew, load)})
        results["A/rise"].append({"slew": slew, "load": load, "delay": bilinear(CELL_FALL, slew, load),
                                  "transition": bilinear(FALL_TRANSITION, slew, load)})
    if shift:
        key, index, field, delta = shift
        results[key][index][field] += delta
    result_file = tmp_path / "results.json"
    result_file.write_text(json.dumps({CELL: results}))
    return point_file, result_file


def by_table(rows):
    return {row.table: row for row in rows}


def test_exact_tables_pass(tmp_path):
    rows = judge(LIBRARY, *write_case(tmp_path))
    assert len(rows) == 4
    assert all(row.passed and row.error < 1e-15 for row in rows)


def test_just_past_relative_bound_fails(tmp_path):
    # the bound is 5% of the simulated value, which the shift raises
    slew, load = POINTS[0]
    limit = 0.05 * bilinear(CELL_RISE, slew, load) / 0.95
    rows = by_table(judge(LIBRARY, *write_case(tmp_path, ("A/fall", 0, "delay", limit * 1.01))))
    assert not rows["cell_rise"].passed
    rows = by_table(judge(LIBRARY, *write_case(tmp_path, ("A/fall", 0, "delay", limit * 0.99))))
    assert rows["cell_rise"].passed


def test_absolute_bound_for_small_values():
    row = TableWorst("c", "cell_rise", "A", 1e-11, 1e-15, library=20e-12 + 2.01e-12, simulated=20e-12)
    assert not row.passed
    row = TableWorst("c", "cell_rise", "A", 1e-11, 1e-15, library=20e-12 + 1.99e-12, simulated=20e-12)
    assert row.passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picked_in_both_orders(tmp_path, order):
    small = TableWorst("c", "t", "A", 1e-11, 1e-15, library=101e-12, simulated=100e-12)
    large = TableWorst("c", "t", "A", 2e-11, 2e-15, library=104e-12, simulated=100e-12)
    rows = [small, large]
    assert worst_of([rows[order[0]], rows[order[1]]]) is large


@pytest.mark.parametrize("index", [0, 1])
def test_worst_point_in_judge_either_position(tmp_path, index):
    rows = by_table(judge(LIBRARY, *write_case(tmp_path, ("A/rise", index, "transition", 30e-12))))
    worst = rows["fall_transition"]
    assert (worst.slew, worst.load) == POINTS[index]
    assert not worst.passed


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(UnseenError, match="missing"):
        load_points(tmp_path / "absent.json")


def test_garbled_point_file_fails(tmp_path):
    path = tmp_path / "points.json"
    path.write_text('{"per_table": 2, "cells": {"test_inv": {"A/rise": [[1e-11, "x"]]}}}')
    with pytest.raises(UnseenError, match="garbled"):
        load_points(path)
    path.write_text("not json")
    with pytest.raises(UnseenError, match="garbled"):
        load_points(path)


def test_point_on_grid_line_fails(tmp_path):
    with pytest.raises(UnseenError, match="on or outside"):
        judge(LIBRARY, *write_case(tmp_path, points=[(0.01e-9, 0.004e-12), (0.07e-9, 0.007e-12)]))


def test_point_not_simulated_fails(tmp_path):
    points, results = write_case(tmp_path)
    data = json.loads(results.read_text())
    data[CELL]["A/rise"].pop()
    results.write_text(json.dumps(data))
    with pytest.raises(UnseenError, match="not simulated"):
        judge(LIBRARY, points, results)


def test_missing_results_fail(tmp_path):
    points, _ = write_case(tmp_path)
    with pytest.raises(UnseenError, match="missing"):
        judge(LIBRARY, points, tmp_path / "none.json")


def test_generator_stays_clear_of_lines():
    data = unseen.generate(LIBRARY, seed=7, count=30)
    for key, points in data["cells"][CELL].items():
        assert len(points) == 30
        for slew, load in points:
            assert 0.01e-9 < slew < 0.1e-9 and 0.001e-12 < load < 0.01e-12
