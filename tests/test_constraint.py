import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from basalt_arrival.characterise import constraint, grid
from basalt_arrival.characterise.constraint import (
    HOLD, KINDS, PULSE, SETUP, Bisected, ConstraintError, ConstraintResult, ConstraintSweep, ConstraintWorst,
    PulseSweep, UnseenError, judge_unseen, key, load_points, rule, second_definition_rows, short_of, table_key,
    works, worst_of)
from basalt_arrival.characterise.library import latch_group, library_header
from basalt_arrival.config import Corner
from basalt_arrival.liberty.reader import read_liberty

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD = 1.8
RELATED = [5e-12, 100e-12, 1.5e-9]
CONSTRAINED = [5e-12, 200e-12, 1.5e-9]
PULSE_SLEWS = [5e-12, 300e-12, 1.5e-9]


# Q's progress at the deadline for a straight Q edge of `edge` seconds that crosses 50% at `delay`

def progress_at(time, delay, edge=20e-12):
    return min(max(0.5 + (time - delay) / edge, 0.0), 1.0)


def late_for(delay_share, reference=100e-12):
    """Progress at the deadline, 1.1 references after D, for a delay of `delay_share` references."""
    return progress_at(1.1 * reference, delay_share * reference)


# delays just past 10% longer and 10% shorter than the reference, and Q just inside and outside 10% of the rail
CASES = [
    # kind, late, settled, peak, works
    (SETUP, late_for(1.0999), 1.0, 1.0, True),
    (SETUP, late_for(1.1001), 1.0, 1.0, False),
    (SETUP, late_for(0.8999), 1.0, 1.0, True),
    (SETUP, late_for(1.0), 0.9001, 0.9001, True),
    (SETUP, late_for(1.0), 0.8999, 0.95, False),
    (PULSE, late_for(1.0999), 0.95, 0.95, True),
    (PULSE, late_for(1.1001), 0.95, 0.95, False),
    (PULSE, late_for(1.0), 0.8999, 0.95, False),
    (HOLD, 0.0, 0.0, 0.0999, True),
    (HOLD, 0.0, 0.0, 0.1001, False),
    (HOLD, 0.0, 0.0999, 0.0999, True),
    (HOLD, 0.0, 0.95, 0.95, False),
]


def test_progress_by_hand():
    assert late_for(1.0999) == pytest.approx(0.5005)
    assert late_for(1.1001) == pytest.approx(0.4995)


@pytest.mark.parametrize("kind, late, settled, peak, expected", CASES)
def test_decision_rule_in_python(kind, late, settled, peak, expected):
    assert works(kind, late, settled, peak) is expected


def test_decision_rule_in_ngspice(tmp_path):
    # the rule the bisection decks run, on the same made-up values
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    lines = ["* decision rule on made-up values", "v1 a 0 1", "r1 a 0 1k", ".control"]
    for index, (kind, late, settled, peak, _) in enumerate(CASES):
        lines += [f"let late = {late!r}", f"let settled = {settled!r}", f"let peak = {peak!r}",
                  f"let ok = {rule(kind)}", f'echo "case{index} = $&ok"']
    lines += ["quit", ".endc", ".end"]
    (tmp_path / "rule.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    verdicts = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("case"):
            verdicts[int(name[4:])] = float(value) != 0
    assert len(verdicts) == len(CASES), result.stdout + result.stderr
    assert [verdicts[i] for i in range(len(CASES))] == [case[-1] for case in CASES]


def test_progress_of_a_falling_q():
    run = constraint.DirectRun(SETUP, "fall", 1e-11, 1e-11, 0.0, 0.0, 1e-10, "found", 0.0,
                               {"direct_late": 0.9, "direct_settled": 0.1799, "direct_peak": 0.0})
    assert run.progress("direct_late", VDD) == pytest.approx(0.5)
    assert run.progress("direct_settled", VDD) > 1 - constraint.RAIL_SHARE
    assert run.progress("direct_peak", VDD) == pytest.approx(1.0)


def test_unknown_kind_has_no_rule():
    with pytest.raises(ConstraintError):
        rule("recovery_rising")
    with pytest.raises(ConstraintError):
        works("recovery_rising", 1, 1, 1)


def test_fixed_count_and_resolution():
    assert constraint.STEPS == 14
    assert constraint.SPAN == (-2e-9, 2e-9)
    assert constraint.RESOLUTION == pytest.approx(4e-9 / 2 ** 14)
    assert constraint.RESOLUTION <= 0.25e-12
    assert constraint.PULSE_RESOLUTION <= 0.25e-12


@pytest.mark.parametrize("value, short", [(20e-12, 14e-12), (-20e-12, -26e-12), (0.0, 0.0), (1e-12, 0.7e-12)])
def test_short_of_gives_less_time_whatever_the_sign(value, short):
    assert short_of(value) == pytest.approx(short, abs=1e-18)


def test_time_step_limits():
    assert constraint.time_step(8e-12) == constraint.STEP_LIMIT
    assert constraint.time_step(2.5e-9, 1e-9) == constraint.COARSE_STEP
    assert constraint.time_step(100e-12, 2.5e-9) == pytest.approx(10e-12 / 3)


# refinement

def sweep_of(function, kind=SETUP, edge="rise"):
    start = grid.log_grid(grid.SLEW_MIN, grid.SLEW_MAX, 4)
    sweep = ConstraintSweep(kind, edge, list(start), list(start), open_related=[0, 1, 2], open_constrained=[0, 1, 2])
    fill(sweep, sweep.grid_points(), function)
    return sweep


def fill(sweep, points, function):
    for r, c in sweep.missing(points):
        sweep.values[(key(r), key(c))] = Bisected(function(r, c), function(r, c) - constraint.RESOLUTION, 1e-10)


def one_round(sweep, function):
    fill(sweep, sweep.candidates(), function)
    return sweep.refine()


def test_bilinear_surface_never_splits():
    def plane(related, constrained):
        return 10e-12 - 0.2 * related + 0.3 * constrained + 1e8 * related * constrained
    sweep = sweep_of(plane)
    assert not one_round(sweep, plane)
    assert (len(sweep.related), len(sweep.constrained)) == (4, 4)
    assert sweep.open_related == [] and sweep.open_constrained == []


def test_curved_constrained_axis_splits_only_that_axis():
    def curved(related, constrained):
        return -0.1 * related + 6e-6 * math.sqrt(constrained)
    sweep = sweep_of(curved)
    assert one_round(sweep, curved)
    assert len(sweep.related) == 4 and len(sweep.constrained) > 4
    fill(sweep, sweep.candidates(), curved)
    assert not sweep.missing(sweep.grid_points())


def test_crossings_of_two_splits_are_simulated_before_judging():
    def bowl(related, constrained):
        return 2e-6 * math.sqrt(related) + 6e-6 * math.sqrt(constrained)
    sweep = sweep_of(bowl)
    assert one_round(sweep, bowl)
    assert len(sweep.related) > 4 and len(sweep.constrained) > 4
    crossings = sweep.missing(sweep.grid_points())
    assert crossings
    assert set(map(tuple, crossings)) <= {(r, c) for r, c in sweep.candidates()}


def test_pulse_sweep_takes_the_wider_level_and_splits_a_bend():
    sweep = PulseSweep([5e-12, 300e-12, 1.5e-9], open_slews=[0, 1])
    for slew in sweep.slews + sweep.candidates():
        sweep.values[(1, key(slew))] = Bisected(100e-12 + 0.1 * slew, 0.0, 1e-10)
        sweep.values[(0, key(slew))] = Bisected(50e-12, 0.0, 1e-10)
    assert sweep.value(300e-12) == pytest.approx(130e-12)
    sweep.values[(0, key(152.5e-12))] = Bisected(400e-12, 0.0, 1e-10)
    assert sweep.refine()
    assert len(sweep.slews) == 4 and sweep.open_slews == [0, 1]


# Liberty, read by our reader and OpenSTA

def surface(kind, edge):
    slope = {SETUP: 1.0, HOLD: -1.0}[kind] * (1.0 if edge == "rise" else 1.3)
    return lambda r, c: slope * (20e-12 + 0.05 * c - 0.1 * r + 1e8 * r * c)


def made_up_result() -> ConstraintResult:
    sweeps = []
    for kind in KINDS:
        for edge in constraint.EDGES:
            function = surface(kind, edge)
            sweep = ConstraintSweep(kind, edge, list(RELATED), list(CONSTRAINED))
            fill(sweep, sweep.grid_points(), function)
            sweeps.append(sweep)
    pulse = PulseSweep(list(PULSE_SLEWS))
    for slew in PULSE_SLEWS:
        pulse.values[(1, key(slew))] = Bisected(100e-12 + 0.1 * slew, 0.0, 2e-10)
        pulse.values[(0, key(slew))] = Bisected(150e-12 + 0.05 * slew, 0.0, 2e-10)
    return ConstraintResult(CELL, "tt_025C_1v80", VDD, sweeps, pulse, {}, [])


def probe_library(result: ConstraintResult) -> str:
    """A small library holding the latch with its constraint groups, as the kit structures the cell."""
    library = library_header("basalt_constraint_probe", Corner("tt_025C_1v80", "tt", VDD, 25.0))
    templates = constraint.constraint_templates(library, result)
    cell = library.group("cell", CELL)
    cell.attribute("area", 13.7632)
    latch_group(cell, "D", "SLEEP_B")
    for pin, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        group = cell.group("pg_pin", pin)
        group.attribute("pg_type", kind)
        group.attribute("voltage_name", pin, quote=True)
    pins = {}
    for pin in ("D", "SLEEP_B"):
        group = cell.group("pin", pin)
        group.attribute("direction", "input")
        group.attribute("capacitance", 0.0017)
        if pin == "SLEEP_B":
            group.attribute("clock", True)
        group.attribute("related_power_pin", "VPWR", quote=True)
        group.attribute("related_ground_pin", "VGND", quote=True)
        pins[pin] = group
    output = cell.group("pin", "Q")
    output.attribute("direction", "output")
    output.attribute("function", "IQ", quote=True)
    output.attribute("related_power_pin", "VPWR", quote=True)
    output.attribute("related_ground_pin", "VGND", quote=True)
    constraint.write_constraints(pins, result, templates)
    return "\n".join(library.lines()) + "\n"


def test_written_tables_read_back(tmp_path):
    result = made_up_result()
    path = tmp_path / "probe.lib"
    path.write_text(probe_library(result))
    tables = constraint.library_tables(read_liberty(path), CELL)
    assert sorted(tables) == sorted([table_key(k, e) for k in KINDS for e in constraint.EDGES]
                                    + [table_key(PULSE, "rise")])
    for sweep in result.tables:
        table = tables[sweep.name]
        assert table.variables == constraint.VARIABLES
        assert np.allclose(table.index("related_pin_transition"), RELATED)
        assert np.allclose(table.index("constrained_pin_transition"), CONSTRAINED)
        assert table.at(related_pin_transition=RELATED[1], constrained_pin_transition=CONSTRAINED[2]) == \
            pytest.approx(sweep.value(RELATED[1], CONSTRAINED[2]), abs=1e-15)
    pulse = tables[table_key(PULSE, "rise")]
    assert pulse.variables == ("related_pin_transition",)
    assert pulse.at(related_pin_transition=300e-12) == pytest.approx(150e-12 + 0.05 * 300e-12, abs=1e-15)


CASES_FOLDER = Path(__file__).parent / "cases" / "constraint"


def sta_latch_checks(tmp_path, liberty: Path) -> str:
    assert shutil.which("sta"), "OpenSTA (sta) is not on the PATH"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES_FOLDER / "latch_checks.tcl")],
                            capture_output=True, text=True, timeout=120, cwd=tmp_path,
                            env={**os.environ, "LIBERTY": str(liberty)})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "checks_done" in output, output
    return output


def test_opensta_reads_the_constraint_groups_with_no_warning(tmp_path):
    # the kit's way of writing the cell: a latch group, setup and hold on D, the pulse width on SLEEP_B
    (tmp_path / "probe.lib").write_text(probe_library(made_up_result()))
    output = sta_latch_checks(tmp_path, tmp_path / "probe.lib")
    assert [line for line in output.splitlines() if "Warning" in line or "Error" in line] == []
    for expected in ("IQ_N internal", "library setup time", "library hold time", "required pulse width (high)"):
        assert expected in output, output


def test_opensta_warns_of_a_broken_constraint_table(tmp_path):
    text = probe_library(made_up_result())
    empty_table = "\n      rise_constraint () {\n      }"
    broken = text.replace("timing_type : min_pulse_width;", "timing_type : min_pulse_width;" + empty_table, 1)
    assert broken != text
    (tmp_path / "probe.lib").write_text(broken)
    output = sta_latch_checks(tmp_path, tmp_path / "probe.lib")
    assert [line for line in output.splitlines() if "Warning" in line or "Error" in line] != []


# unseen points and their gate

def write_gate_case(tmp_path, shift=None, points=None):
    """A library of made-up tables, two points a table, and results at the tables' own values."""
    result = made_up_result()
    library = tmp_path / "probe.lib"
    library.write_text(probe_library(result))
    wanted = points or {
        **{table_key(k, e): [[40e-12, 60e-12], [700e-12, 900e-12]] for k in KINDS for e in constraint.EDGES},
        table_key(PULSE, "rise"): [[40e-12], [800e-12]]}
    point_file = tmp_path / "points.json"
    point_file.write_text(json.dumps({"per_table": 2, "seed": 1, "cells": {CELL: wanted}}))
    tables = constraint.library_tables(read_liberty(library), CELL)
    results = {}
    for name, entries in wanted.items():
        table = tables[name]
        results[name] = [dict(zip(("related", "constrained"), point),
                              value=table.lookup(dict(zip(table.variables, point)))) for point in entries]
    if shift:
        name, index, delta = shift
        results[name][index]["value"] += delta
    result_file = tmp_path / "results.json"
    result_file.write_text(json.dumps({CELL: results}))
    return library, point_file, result_file


def by_table(rows):
    return {row.table: row for row in rows}


def test_gate_passes_at_the_tables_own_values(tmp_path):
    rows = judge_unseen(*write_gate_case(tmp_path))
    assert len(rows) == 5
    assert all(row.passed and row.error < 1e-15 for row in rows)


def test_gate_just_past_five_percent_fails(tmp_path):
    name = table_key(SETUP, "fall")
    library, points, results = write_gate_case(tmp_path)
    value = json.loads(results.read_text())[CELL][name][1]["value"]
    assert value > 60e-12
    # the bound is 5% of the simulated value, which the shift moves
    limit = 0.05 * value / 0.95
    rows = by_table(judge_unseen(*write_gate_case(tmp_path, (name, 1, limit * 1.01))))
    assert not rows[name].passed
    rows = by_table(judge_unseen(*write_gate_case(tmp_path, (name, 1, limit * 0.99))))
    assert rows[name].passed


def test_gate_just_past_two_picoseconds_fails(tmp_path):
    # a small hold value, where 2 ps is the larger bound (design review, second turn, row 17)
    name = table_key(HOLD, "rise")
    library, points, results = write_gate_case(tmp_path)
    value = json.loads(results.read_text())[CELL][name][0]["value"]
    assert abs(value) < 30e-12
    rows = by_table(judge_unseen(*write_gate_case(tmp_path, (name, 0, 2.01e-12))))
    assert not rows[name].passed and rows[name].bound == pytest.approx(2e-12, rel=0.2)
    rows = by_table(judge_unseen(*write_gate_case(tmp_path, (name, 0, 1.99e-12))))
    assert rows[name].passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picked_in_both_orders(order):
    small = ConstraintWorst(CELL, "t", (1e-11, 1e-11), library=101e-12, simulated=100e-12)
    large = ConstraintWorst(CELL, "t", (2e-11, 2e-11), library=104e-12, simulated=100e-12)
    rows = [small, large]
    assert worst_of([rows[order[0]], rows[order[1]]]) is large


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_reports_the_worse_point_of_a_table_in_both_orders(tmp_path, order):
    name = table_key(SETUP, "rise")
    library, points, results = write_gate_case(tmp_path)
    data = json.loads(results.read_text())
    for index, delta in zip(order, (1.0e-12, 1.5e-12)):
        data[CELL][name][index]["value"] += delta
    results.write_text(json.dumps(data))
    row = by_table(judge_unseen(library, points, results))[name]
    assert row.error == pytest.approx(1.5e-12, abs=1e-16)


def test_missing_points_file_fails(tmp_path):
    library, points, results = write_gate_case(tmp_path)
    points.unlink()
    with pytest.raises(UnseenError, match="missing"):
        judge_unseen(library, points, results)


@pytest.mark.parametrize("text", ["{", '{"per_table": 2}',
                                  '{"per_table": 2, "cells": {"c": {"setup_falling/up": []}}}',
                                  '{"per_table": 1, "cells": {"c": {"setup_falling/rise": [[1e-11]]}}}',
                                  '{"per_table": 1, "cells": {"c": {"min_pulse_width/rise": [[-1e-11]]}}}'])
def test_garbled_points_file_fails(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(UnseenError, match="garbled"):
        load_points(path)


def test_point_not_simulated_fails(tmp_path):
    library, points, results = write_gate_case(tmp_path)
    data = json.loads(results.read_text())
    data[CELL][table_key(HOLD, "fall")].pop()
    results.write_text(json.dumps(data))
    with pytest.raises(UnseenError, match="not simulated"):
        judge_unseen(library, points, results)


def test_point_on_a_grid_line_fails(tmp_path):
    wanted = {**{table_key(k, e): [[40e-12, 60e-12], [100e-12, 900e-12]] for k in KINDS for e in constraint.EDGES},
              table_key(PULSE, "rise"): [[40e-12], [800e-12]]}
    with pytest.raises(UnseenError, match="on or outside the grid"):
        judge_unseen(*write_gate_case(tmp_path, points=wanted))


def test_table_without_points_fails(tmp_path):
    wanted = {table_key(k, e): [[40e-12, 60e-12], [700e-12, 900e-12]] for k in KINDS for e in constraint.EDGES}
    with pytest.raises(UnseenError, match="no points"):
        judge_unseen(*write_gate_case(tmp_path, points=wanted))


def test_missing_results_fail(tmp_path):
    library, points, results = write_gate_case(tmp_path)
    results.unlink()
    with pytest.raises(UnseenError, match="missing"):
        judge_unseen(library, points, results)
    results.write_text("[1,")
    with pytest.raises(UnseenError, match="garbled"):
        judge_unseen(library, points, results)


def test_committed_points_lie_inside_their_grids():
    from basalt_arrival.config import ROOT
    points = load_points(ROOT / "tests" / "cases" / "unseen" / "constraints_tt_025C_1v80.json")
    assert sorted(points[CELL]) == sorted([table_key(k, e) for k in KINDS for e in constraint.EDGES]
                                          + [table_key(PULSE, "rise")])
    for name, entries in points[CELL].items():
        assert len(entries) == 20
        for point in entries:
            assert all(grid.SLEW_MIN < value < grid.SLEW_MAX for value in point)


# second definition

def direct_summary(overrides=None):
    """Direct runs of a passing case; `overrides` replaces a run's measurements by table and purpose."""
    entries = []
    for kind in KINDS:
        for edge in constraint.EDGES:
            old, new = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            for purpose, offset in constraint.direct_offsets(30e-12):
                works_here = purpose == "found"
                level = (lambda share: old + share * (new - old))
                if kind == SETUP:
                    late, settled, peak = (0.6, 1.0, 1.0) if works_here else (0.3, 1.0, 1.0)
                else:
                    late, settled, peak = (0.0, 0.0, 0.05) if works_here else (0.3, 0.0, 0.3)
                d, s = (100e-12, 100e-12 + offset) if kind == SETUP else (100e-12 + offset, 100e-12)
                measured = {"direct_d": d, "direct_s": s, "direct_reference": 150e-12,
                            "direct_late": level(late), "direct_settled": level(settled), "direct_peak": level(peak)}
                measured.update((overrides or {}).get((table_key(kind, edge), purpose), {}))
                entries.append({"kind": kind, "edge": edge, "related": 33e-12, "constrained": 33e-12, "found": 30e-12,
                                "failing": 30e-12 - constraint.RESOLUTION, "reference": 150e-12, "purpose": purpose,
                                "offset": offset, "measured": measured})
    return {"vdd": VDD, "direct": entries}


def test_second_definition_passes_a_consistent_case():
    rows = second_definition_rows(direct_summary())
    assert len(rows) == 4 and all(row.passed for row in rows)
    assert "4 of 4 tables agree" in constraint.second_definition_report(rows)


def test_second_definition_fails_when_thirty_percent_short_still_works():
    name = table_key(SETUP, "rise")
    rows = by_table(second_definition_rows(direct_summary({(name, "share_short"): {"direct_late": 0.6 * VDD}})))
    assert not rows[name].passed
    assert "share_short" in rows[name].problems[0]


def test_second_definition_fails_when_the_found_value_is_disturbed():
    name = table_key(HOLD, "fall")
    rows = by_table(second_definition_rows(direct_summary({(name, "found"): {"direct_peak": 0.85 * VDD}})))
    assert not rows[name].passed


def test_second_definition_fails_on_swapped_edges():
    # setup measured as hold: the crossings come out in the other order
    name = table_key(SETUP, "fall")
    rows = by_table(second_definition_rows(direct_summary({(name, "found"): {"direct_d": 130e-12,
                                                                              "direct_s": 100e-12}})))
    assert not rows[name].passed and "apart" in rows[name].problems[0]


def test_second_definition_fails_on_a_reference_twice_as_long():
    name = table_key(HOLD, "rise")
    rows = by_table(second_definition_rows(direct_summary({(name, "bound_short"): {"direct_reference": 300e-12}})))
    assert not rows[name].passed


def test_second_definition_refuses_missing_or_garbled_runs():
    summary = direct_summary()
    summary["direct"] = [entry for entry in summary["direct"] if entry["kind"] == SETUP]
    with pytest.raises(ConstraintError, match="missing"):
        second_definition_rows(summary)
    summary = direct_summary()
    del summary["direct"][0]["measured"]["direct_peak"]
    with pytest.raises(ConstraintError, match="garbled"):
        second_definition_rows(summary)
    with pytest.raises(ConstraintError):
        second_definition_rows(None)


# one grid point in ngspice

@pytest.fixture(scope="module")
def context():
    from basalt_arrival.characterise.cells import cell_spec
    from basalt_arrival.characterise.decks import DeckContext
    from basalt_arrival.config import load_settings
    settings = load_settings()
    return DeckContext(cell_spec(CELL), settings.corner("tt_025C_1v80"), settings.spice_options)


def test_one_grid_point_in_ngspice(context, tmp_path, monkeypatch):
    from basalt_arrival.spice.runner import run_all, use_run_root
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))
    use_run_root(tmp_path / "run")
    try:
        point = constraint.ConstraintPoint(33.47e-12, 33.47e-12, "p0")
        bisection = constraint.constraint_decks(context, SETUP, "rise", [point], "test_setup")
        with ThreadPoolExecutor(max_workers=2) as executor:
            found = run_all(bisection, executor)[0]
            assert found["p0_steps"] == constraint.STEPS
            value, failing, reference = (1e-12 * found[f"p0_{name}_ps"] for name in ("value", "failing", "reference"))
            assert value - failing == pytest.approx(constraint.RESOLUTION, abs=0.002e-12)
            assert 100e-12 < reference < 300e-12
            assert abs(value) < 100e-12
            runs = [constraint.direct_deck(context, SETUP, "rise", point.related, point.constrained, offset,
                                           reference, f"test_direct_{purpose}")
                    for purpose, offset in constraint.direct_offsets(value)]
            measured = run_all(runs, executor)
    finally:
        use_run_root(None)
    verdicts = []
    for result, (purpose, offset) in zip(measured, constraint.direct_offsets(value)):
        run = constraint.DirectRun(SETUP, "rise", point.related, point.constrained, value, failing, reference,
                                   purpose, offset, result)
        assert run.measured_offset == pytest.approx(offset, abs=constraint.OFFSET_TOLERANCE)
        verdicts.append(works(SETUP, *(run.progress(name, VDD)
                                       for name in ("direct_late", "direct_settled", "direct_peak"))))
    assert verdicts == [True, False, False]
