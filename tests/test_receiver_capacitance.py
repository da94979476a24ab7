import copy
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from basalt_arrival.characterise.cells import cell_spec
from basalt_arrival.characterise.decks import (POINTS_PER_DECK, DeckContext, Point, receiver_capacitance_decks,
                                               receiver_capacitance_rc_deck, receiver_capacitance_series_deck)
from basalt_arrival.characterise.checks import receiver_report, receiver_rows, worst_plain_row, worst_receiver_row
from basalt_arrival.characterise.receiver import (LOAD_POINTS, WINDOWS, crossing_time, equivalent_capacitance,
                                                  ramp_response, receiver_loads, receiver_tables, second_definition,
                                                  series_definition)
from basalt_arrival.characterise.library import build_library
from basalt_arrival.characterise.run import ArcTables, CellResult
from basalt_arrival.config import ROOT, Corner
from basalt_arrival.errors import BasaltError
from basalt_arrival.liberty import LibertyError, read_liberty

CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / "receiver_capacitance.lib"
FF = 1e-15
PS = 1e-12
NS = 1e-9
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


# measurement arithmetic

def test_deck_measurements_become_tables_rows_by_slew():
    # value = 10 * slew index + load index, plus 100 for each part after the first
    measured = {f"s{i}l{j}_{part}": 100 * number + 10 * i + j for i in range(2) for j in range(3)
                for number, part in enumerate(("1_rise", "1_fall", "2_rise", "2_fall"))}
    tables = receiver_tables(measured, [10 * PS, 20 * PS], [1 * FF, 2 * FF, 4 * FF])
    assert tables["slews"] == [10 * PS, 20 * PS] and tables["loads"] == [1 * FF, 2 * FF, 4 * FF]
    assert tables["1_rise"] == [[0, 1, 2], [10, 11, 12]]
    assert tables["2_fall"] == [[300, 301, 302], [310, 311, 312]]


def test_deck_measurement_missing_fails():
    measured = {f"s0l0_{part}": 1.0 for part in ("1_rise", "1_fall", "2_rise", "2_fall")}
    with pytest.raises(KeyError):
        receiver_tables(measured, [10 * PS], [1 * FF, 2 * FF])


def test_receiver_loads_log_spaced_to_max_capacitance():
    # 0.5 fF to 512 fF in 11 points is a factor of 1024^(1/10) = 2 a step
    loads = receiver_loads(512 * FF)
    assert LOAD_POINTS == 11
    assert loads == pytest.approx([0.5 * FF * 2 ** k for k in range(11)])


def test_ramp_response_by_hand():
    # step: 1 - e^-1 = 0.632121
    assert ramp_response(1.0, 1.0, 0.0) == pytest.approx(0.632121, abs=1e-6)
    # inside a ramp of 2: (1 - 1 * (1 - e^-1)) / 2 = 0.367879 / 2 = 0.183940
    assert ramp_response(1.0, 1.0, 2.0) == pytest.approx(0.183940, abs=1e-6)
    # after a ramp of 1: 1 - (e^-1 - e^-2) = 1 - (0.367879 - 0.135335) = 0.767456
    assert ramp_response(2.0, 1.0, 1.0) == pytest.approx(0.767456, abs=1e-6)
    assert ramp_response(0.0, 1.0, 1.0) == 0.0


def test_crossing_time_by_hand():
    # step: 50% at tau ln 2 = 0.693147
    assert crossing_time(0.5, 1.0, 0.0) == pytest.approx(0.693147, abs=1e-6)
    # inside a ramp of 2, 0.183940 at 1 (above)
    assert crossing_time(0.183940, 1.0, 2.0) == pytest.approx(1.0, abs=1e-5)
    # after a ramp of 2: 1 - 0.5 (e^-1 - e^-3) = 1 - 0.5 (0.367879 - 0.049787) = 0.840954 at 3
    assert crossing_time(0.840954, 1.0, 2.0) == pytest.approx(3.0, abs=1e-5)


def test_equivalent_capacitance_by_hand():
    # step through 1 kohm into 20 fF: t50 - t20 = R C ln(0.8 / 0.5) = 20 ps * 0.470004 = 9.40007 ps
    assert equivalent_capacitance(9.40007 * PS, 1e3, 0.0, (0.2, 0.5)) == pytest.approx(20 * FF, rel=1e-5)
    # t80 - t50 = R C ln(0.5 / 0.2) = 20 ps * 0.916291 = 18.32581 ps
    assert equivalent_capacitance(18.32581 * PS, 1e3, 0.0, (0.5, 0.8)) == pytest.approx(20 * FF, rel=1e-5)
    # a 1 ps ramp is over at 1 - 20 (1 - e^-0.05) = 0.024588 of the swing, before 20%: the same 20 fF
    assert equivalent_capacitance(9.40007 * PS, 1e3, 1 * PS, (0.2, 0.5)) == pytest.approx(20 * FF, rel=1e-5)
    # ramp of 2, tau 1: 0.183940 at 1 inside the ramp and 0.840954 at 3 after it, 2 apart (above): C = 1 / 1 ohm
    assert equivalent_capacitance(2.0, 1.0, 2.0, (0.183940, 0.840954)) == pytest.approx(1.0, rel=1e-5)


def test_equivalent_capacitance_windows_are_the_slew_and_delay_thresholds():
    assert WINDOWS == {1: (0.2, 0.5), 2: (0.5, 0.8)}


@pytest.mark.parametrize("interval, resistance, edge, shares", [
    (0.0, 1e3, 0.0, (0.2, 0.5)), (-1 * PS, 1e3, 0.0, (0.2, 0.5)), (1 * PS, 0.0, 0.0, (0.2, 0.5)),
    (float("nan"), 1e3, 0.0, (0.2, 0.5)), (1 * PS, 1e3, float("inf"), (0.2, 0.5)),
    (1 * PS, 1e3, 0.0, (0.5, 0.2)), (1 * PS, 1e3, 0.0, (0.5, 1.0)),
    # a 100 ps ramp alone spreads 20% to 50% over 30 ps
    (1 * PS, 1e3, 100 * PS, (0.2, 0.5)),
])
def test_equivalent_capacitance_refuses_bad_input(interval, resistance, edge, shares):
    with pytest.raises(BasaltError):
        equivalent_capacitance(interval, resistance, edge, shares)


def test_second_definition_reads_plain_capacitor_back():
    # 9.40007 and 18.32581 ps through 1 kohm from a step: 20 fF each (above); 11.75009 ps is 25 fF
    measured = {"interval1_rise": 9.40007 * PS, "interval2_rise": 18.32581 * PS,
                "interval1_fall": 11.75009 * PS, "interval2_fall": 18.32581 * PS,
                "slew_rise": 27.7 * PS, "slew_fall": 27.8 * PS,
                "plain_interval1_rise": 9.40007 * PS, "plain_interval2_rise": 18.32581 * PS,
                "plain_interval1_fall": 9.40007 * PS, "plain_interval2_fall": 18.32581 * PS}
    entry = second_definition(measured, 1e3, 20 * FF, 0.0, 5 * FF)
    assert entry["rise"]["capacitance1"] == pytest.approx(20 * FF, rel=1e-5)
    assert entry["rise"]["capacitance2"] == pytest.approx(20 * FF, rel=1e-5)
    # 11.75009 / (1 kohm * 0.470004) = 25.0 fF
    assert entry["fall"]["capacitance1"] == pytest.approx(25 * FF, rel=1e-5)
    assert entry["fall"]["plain1"] == pytest.approx(20 * FF, rel=1e-5)
    assert entry["fall"]["plain2"] == pytest.approx(20 * FF, rel=1e-5)
    assert entry["fall"]["slew"] == 27.8 * PS
    assert entry["resistance"] == 1e3 and entry["plain"] == 20 * FF and entry["load"] == 5 * FF


def test_second_definition_missing_measurement_fails():
    with pytest.raises(KeyError):
        second_definition({"slew_rise": 27.7 * PS, "interval1_rise": 9.4 * PS}, 1e3, 20 * FF, 0.0, 5 * FF)


def test_series_definition_keeps_each_edge():
    measured = {"capacitance2_rise": 21.6 * FF, "capacitance2_fall": 21.7 * FF, "plain2_rise": 22.0 * FF,
                "plain2_fall": 22.1 * FF, "slew_rise": 50.0 * PS, "slew_fall": 50.2 * PS}
    assert series_definition(measured, 18.9, 50 * PS, 22 * FF, 5 * FF) == {
        "resistance": 18.9, "source_slew": 50 * PS, "plain": 22 * FF, "load": 5 * FF,
        "rise": {"slew": 50.0 * PS, "capacitance2": 21.6 * FF, "plain2": 22.0 * FF},
        "fall": {"slew": 50.2 * PS, "capacitance2": 21.7 * FF, "plain2": 22.1 * FF}}


def test_series_definition_missing_measurement_fails():
    with pytest.raises(KeyError):
        series_definition({"capacitance2_rise": 21.6 * FF, "plain2_rise": 22 * FF, "slew_rise": 50 * PS},
                          18.9, 50 * PS, 22 * FF, 5 * FF)


def inverter_context():
    spec = cell_spec("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")
    return DeckContext(spec, CORNER, "gmin=1e-12"), spec.arcs[0]


def test_decks_measure_between_the_slew_thresholds_at_each_load():
    context, arc = inverter_context()
    points = [Point(50 * PS, 5 * FF, "s0l0"), Point(50 * PS, 200 * FF, "s0l1")]
    (deck,) = receiver_capacitance_decks(context, arc, points, lambda load: 20 * PS, "inv")
    # 0.2, 0.5 and 0.8 of 1.8 V are 0.36, 0.9 and 1.44 V; each window spans 0.3 * 1.8 = 0.54 V
    for line in ("tlower_rise when v(A_rise)=0.36 rise=1", "tmid_rise when v(A_rise)=0.9 rise=1",
                 "tupper_fall when v(A_fall)=1.44 fall=1", "tlower_fall when v(A_fall)=0.36 fall=1",
                 "qfirst_rise integ i(vrise) from=$&tlower_rise to=$&tmid_rise",
                 "qsecond_rise integ i(vrise) from=$&tmid_rise to=$&tupper_rise",
                 "qfirst_fall integ i(vfall) from=$&tupper_fall to=$&tmid_fall",
                 "qsecond_fall integ i(vfall) from=$&tmid_fall to=$&tlower_fall",
                 "(tmid_rise - tlower_rise) / 1e-10) / 0.54", "(tlower_fall - tmid_fall) / 1e-10) / 0.54",
                 # the arc's output, on both instances, carries each point's load
                 "crise Y_rise 0 'load'", "cfall Y_fall 0 'load'", ".param ramp=8.33333e-11 load=5e-15",
                 "alterparam load = 5e-15", "alterparam load = 2e-13",
                 'echo "s0l1_2_fall = $&second_fall"'):
        assert line in deck.text, line
    assert deck.expects == tuple(f"s0l{j}_{part}_{edge}" for j in range(2) for part in (1, 2)
                                 for edge in ("rise", "fall"))
    rc = receiver_capacitance_rc_deck(context, arc, 1633.0, 22 * FF, 5 * FF, 20 * PS)
    for line in ("interval1_fall = tmid_fall - tupper_fall", "interval2_fall = tlower_fall - tmid_fall",
                 "plain_upper_rise when v(plain_rise)=1.44 rise=1", "slew_rise = (tupper_rise - tlower_rise) / 1",
                 "crise Y_rise 0 5e-15"):
        assert line in rc.text, line


def test_receiver_decks_split_at_points_per_deck():
    context, arc = inverter_context()
    # 6 slews by 11 loads, 66 points: 24 + 24 + 18
    points = [Point(50 * PS, (1 + index) * FF, f"p{index}") for index in range(66)]
    decks = receiver_capacitance_decks(context, arc, points, lambda load: 20 * PS, "inv")
    assert POINTS_PER_DECK == 24
    assert [len(deck.expects) // 4 for deck in decks] == [24, 24, 18]
    assert [deck.name for deck in decks] == ["inv_0", "inv_1", "inv_2"]
    assert "p65_1_rise" in decks[2].expects and "p24_1_rise" in decks[1].expects


def test_series_deck_by_hand():
    context, arc = inverter_context()
    deck, resistance = receiver_capacitance_series_deck(context, arc, 50 * PS, 22.086 * FF, 5 * FF, 20 * PS)
    # ramp 50 / 0.6 = 83.3333 ps; 0.005 * 83.3333 ps / 22.086 fF = 18.8656 ohm, a time constant of 0.4167 ps
    assert resistance == pytest.approx(18.8656, abs=1e-4)
    # rail to rail over the ramp after t0 = 100 ps, stop 100 + 83.33 + 20 ps, step the lesser of a 25th of the
    # 20 ps output edge (0.8 ps) and twice the time constant (0.8333 ps)
    for line in ("vrise ramp_rise 0 pwl(0 0 1e-10 0 '1e-10+8.33333e-11' 1.8)", "rrise ramp_rise A_rise 18.8656",
                 "rplain_fall ramp_fall plain_fall 18.8656", "cplain_rise plain_rise 0 2.2086e-14",
                 "tran 8e-13 2.03333e-10",
                 "tmid_rise when v(A_rise)=0.9 rise=1", "tupper_rise when v(A_rise)=1.44 rise=1",
                 "tlower_fall when v(A_fall)=0.36 fall=1",
                 "let drop_rise = v(ramp_rise) - v(A_rise)", "let drop_fall = v(A_fall) - v(ramp_fall)",
                 "area_rise integ drop_rise from=$&tmid_rise to=$&tupper_rise",
                 "area_fall integ drop_fall from=$&tmid_fall to=$&tlower_fall",
                 "rest_rise integ drop_rise from=0 to=1e-10",
                 # the window of 0.8 - 0.5 = 0.3 of 1.8 V, 0.54 V, through 18.8656 ohm
                 "(area_rise - rest_rise * (tupper_rise - tmid_rise) / 1e-10) / (18.8656 * 0.54)",
                 "(area_fall - rest_fall * (tlower_fall - tmid_fall) / 1e-10) / (18.8656 * 0.54)",
                 "slew_fall = (tlower_fall - tupper_fall) / 1", "cfall Y_fall 0 5e-15"):
        assert line in deck.text, line
    assert sorted(deck.expects) == ["capacitance2_fall", "capacitance2_rise", "plain2_fall", "plain2_rise",
                                    "slew_fall", "slew_rise"]


# the check

# rows by slew (10, 100 ps), columns by load (1, 17 fF), in fF. The probes' load of 5 fF lies a quarter of the way,
# so the second capacitances, falling by 16 fF over the loads, are 4 fF under their first column there.
FIRST_RISE = ((21.52, 19.52), (23.5, 21.5))
FIRST_FALL = ((15.5, 13.5), (15.5, 13.5))
SECOND_RISE = ((26.0, 10.0), (26.0, 10.0))
SECOND_FALL = ((32.0, 16.0), (30.0, 14.0))


def summary(first_rise=FIRST_RISE, first_fall=FIRST_FALL, second_rise=SECOND_RISE, second_fall=SECOND_FALL,
            timing1_rise=21.0, timing1_fall=15.0, timing2_rise=22.0, timing2_fall=27.0,
            series2_rise=22.0, series2_fall=27.2, plain1_read=22.0, plain2_read=22.0, series_plain_read=22.0,
            series_resistance=18.9, timing_load=5.0, series_load=5.0):
    """Arc A to Y, the timing deck's edges at 55 ps, the series deck's at 46 ps, both decks at 5 fF; in fF."""
    def femto(rows):
        return [[value * FF for value in row] for row in rows]

    def timing(first, second):
        return {"slew": 55 * PS, "capacitance1": first * FF, "capacitance2": second * FF,
                "plain1": plain1_read * FF, "plain2": plain2_read * FF}

    def series(second):
        return {"slew": 46 * PS, "capacitance2": second * FF, "plain2": series_plain_read * FF}

    return {"cells": {"cell": {
        "capacitance": {"A": {"rise_cap": 21.5 * FF, "fall_cap": 21.5 * FF, "receiver": {"Y": {
            "slews": [10 * PS, 100 * PS], "loads": [1 * FF, 17 * FF], "1_rise": femto(first_rise),
            "1_fall": femto(first_fall), "2_rise": femto(second_rise), "2_fall": femto(second_fall)}}}},
        "capacitance_second": {"A": {"rise_cap": 2 * FF, "fall_cap": 2 * FF, "receiver": {"Y": {
            "timing": {"resistance": 1e3, "plain": 22.0 * FF, "load": timing_load * FF,
                       "rise": timing(timing1_rise, timing2_rise), "fall": timing(timing1_fall, timing2_fall)},
            "series": {"resistance": series_resistance, "source_slew": 50 * PS, "plain": 22.0 * FF,
                       "load": series_load * FF, "rise": series(series2_rise),
                       "fall": series(series2_fall)}}}}}}}}


def by_key(data):
    return {(row.part, row.edge, row.probe): row for row in receiver_rows(data)}


def verdicts(data):
    return {key: row.passed for key, row in by_key(data).items()}


def test_rows_at_each_probes_slew_and_load():
    rows = by_key(summary())
    assert sorted(rows) == [(1, "fall", "timing"), (1, "rise", "timing"), (2, "fall", "series"),
                            (2, "fall", "timing"), (2, "rise", "series"), (2, "rise", "timing")]
    # at 5 fF: 21.52 - (21.52 - 19.52) * 4 / 16 = 21.02 and 23.5 - 0.5 = 23.0; at 55 ps 21.02 + 1.98 * 45 / 90 = 22.01
    assert rows[(1, "rise", "timing")].liberty == pytest.approx(22.01 * FF)
    # at 5 fF: 32 - 16 * 4 / 16 = 28 and 30 - 4 = 26; at 55 ps 27, at 46 ps 28 - 2 * 36 / 90 = 27.2
    assert rows[(2, "fall", "timing")].liberty == pytest.approx(27.0 * FF)
    assert rows[(2, "fall", "series")].liberty == pytest.approx(27.2 * FF)
    assert rows[(2, "fall", "series")].second == pytest.approx(27.2 * FF)
    assert {row.slew for row in rows.values() if row.probe == "timing"} == {55 * PS}
    assert {row.slew for row in rows.values() if row.probe == "series"} == {46 * PS}
    assert {row.load for row in rows.values()} == {5 * FF}
    assert {row.output for row in rows.values()} == {"Y"}
    assert [key for key, row in rows.items() if not row.bounded] == [(2, "rise", "timing"), (2, "fall", "timing")]
    assert all(verdicts(summary()).values())


def test_table_looked_up_at_each_probes_own_load():
    # series deck at 13 fF, three quarters of the way: 32 - 12 = 20 and 30 - 12 = 18, at 46 ps 20 - 2 * 0.4 = 19.2
    rows = by_key(summary(series_load=13.0, series2_fall=19.2))
    assert rows[(2, "fall", "series")].liberty == pytest.approx(19.2 * FF)
    assert rows[(2, "fall", "series")].passed
    # the timing deck keeps 5 fF: 22.01 fF as above
    assert rows[(1, "rise", "timing")].liberty == pytest.approx(22.01 * FF)
    # at the first load, 1 fF: 32 and 30, at 46 ps 32 - 2 * 0.4 = 31.2
    assert by_key(summary(series_load=1.0))[(2, "fall", "series")].liberty == pytest.approx(31.2 * FF)


def test_just_inside_and_past_ten_percent_first_capacitance():
    # 22.01 / 20.02 - 1 = 9.94%, 22.01 / 20.0 - 1 = 10.05%
    assert verdicts(summary(timing1_rise=20.02))[(1, "rise", "timing")]
    assert not verdicts(summary(timing1_rise=20.0))[(1, "rise", "timing")]
    # (16.66 - 15) / 16.66 = 9.96%, (16.68 - 15) / 16.68 = 10.07%
    assert verdicts(summary(timing1_fall=16.66))[(1, "fall", "timing")]
    assert not verdicts(summary(timing1_fall=16.68))[(1, "fall", "timing")]


def test_just_inside_and_past_ten_percent_second_capacitance():
    # 22 / 20.01 - 1 = 9.95%, 22 / 19.99 - 1 = 10.06%
    assert verdicts(summary(series2_rise=20.01))[(2, "rise", "series")]
    assert not verdicts(summary(series2_rise=19.99))[(2, "rise", "series")]
    # (30.2 - 27.2) / 30.2 = 9.93%, (30.23 - 27.2) / 30.23 = 10.02%
    assert verdicts(summary(series2_fall=30.2))[(2, "fall", "series")]
    assert not verdicts(summary(series2_fall=30.23))[(2, "fall", "series")]
    # (27.2 - 24.75) / 24.75 = 9.90%, (27.2 - 24.7) / 24.7 = 10.12%
    assert verdicts(summary(series2_fall=24.75))[(2, "fall", "series")]
    assert not verdicts(summary(series2_fall=24.7))[(2, "fall", "series")]


def test_just_inside_and_past_ten_percent_by_load():
    # series deck at x fF: 32 - (x - 1) and 30 - (x - 1), at 46 ps 32.2 - x against 27.2.
    # 5.9 fF: 26.3, 0.9 / 27.2 = 3.31%; 7.7 fF: 24.5, 2.7 / 27.2 = 9.93%; 7.75 fF: 24.45, 2.75 / 27.2 = 10.11%
    assert by_key(summary(series_load=5.9))[(2, "fall", "series")].error == pytest.approx(0.9 / 27.2)
    assert verdicts(summary(series_load=7.7))[(2, "fall", "series")]
    assert not verdicts(summary(series_load=7.75))[(2, "fall", "series")]


def test_second_capacitance_by_timing_is_reported_not_bounded():
    # 22 / 11 - 1 = 100% and (35 - 27) / 35 = 22.9%, both beyond 10% and neither a failure
    data = summary(timing2_rise=11.0, timing2_fall=35.0)
    rows = by_key(data)
    assert rows[(2, "rise", "timing")].error == pytest.approx(1.0)
    assert rows[(2, "fall", "timing")].error == pytest.approx(8 / 35)
    assert rows[(2, "rise", "timing")].verdict == "reported"
    assert all(verdicts(data).values())
    report = receiver_report(receiver_rows(data))
    assert "largest reported difference: cell A to Y receiver_capacitance2_rise by the timing probe, 100.00% " \
           "(no bound)" in report
    assert "is reported, not bounded" in report


def test_plain_capacitor_read_back_within_one_percent():
    # 22.21 / 22 - 1 = 0.95%, 22.23 / 22 - 1 = 1.05%
    assert verdicts(summary(plain1_read=22.21))[(1, "rise", "timing")]
    assert not verdicts(summary(plain1_read=22.23))[(1, "rise", "timing")]
    # 1 - 21.79 / 22 = 0.95%, 1 - 21.77 / 22 = 1.05%, and a reported row fails on its read-back too
    assert verdicts(summary(plain2_read=21.79))[(2, "fall", "timing")]
    assert not verdicts(summary(plain2_read=21.77))[(2, "fall", "timing")]
    assert by_key(summary(plain2_read=21.77))[(2, "fall", "timing")].verdict == "FAIL"
    assert verdicts(summary(plain2_read=21.77))[(1, "fall", "timing")]
    assert verdicts(summary(series_plain_read=22.21))[(2, "rise", "series")]
    assert not verdicts(summary(series_plain_read=22.23))[(2, "rise", "series")]
    assert verdicts(summary(series_plain_read=22.23))[(2, "rise", "timing")]


def reversed_loads(rows):
    return tuple(tuple(reversed(row)) for row in rows)


def test_factor_of_two_and_swaps_fail():
    assert not verdicts(summary(timing1_rise=11.0))[(1, "rise", "timing")]
    assert not verdicts(summary(series2_fall=13.6))[(2, "fall", "series")]
    # the whole second falling table halved: 13.6 fF against 27.2 at 46 ps
    assert not verdicts(summary(second_fall=((16.0, 8.0), (15.0, 7.0))))[(2, "fall", "series")]
    # first and second falling capacitance swapped: 15 by the series probe against 27.2 in the table, and back
    swapped = verdicts(summary(first_fall=SECOND_FALL, second_fall=FIRST_FALL))
    assert not swapped[(1, "fall", "timing")] and not swapped[(2, "fall", "series")]
    # rising and falling second capacitance swapped: 27.2 against 22 at 46 ps, and 22 against 27.2
    swapped = verdicts(summary(second_rise=SECOND_FALL, second_fall=SECOND_RISE))
    assert not swapped[(2, "rise", "series")] and not swapped[(2, "fall", "series")]
    # rising and falling first capacitance swapped: 15 against 21, 22.01 against 15
    swapped = verdicts(summary(first_rise=FIRST_FALL, first_fall=FIRST_RISE))
    assert not swapped[(1, "rise", "timing")] and not swapped[(1, "fall", "timing")]
    # loads reversed: at 5 fF 16 + 4 = 20 and 18, at 46 ps 19.2 against 27.2; 10 + 4 = 14 against 22
    swapped = verdicts(summary(second_rise=reversed_loads(SECOND_RISE), second_fall=reversed_loads(SECOND_FALL)))
    assert not swapped[(2, "rise", "series")] and not swapped[(2, "fall", "series")]


def worst_key(rows):
    worst = worst_receiver_row(rows)
    return worst.part, worst.edge, worst.probe


def test_worst_picked_in_both_orders():
    # timing 1 rise 22.01 / 19 - 1 = 15.8%, series 2 fall 27.2 / 24 - 1 = 13.3%
    rows = receiver_rows(summary(timing1_rise=19.0, series2_fall=24.0))
    for order in (rows, list(reversed(rows))):
        assert worst_key(order) == (1, "rise", "timing")
    # timing 1 rise 22.01 / 21 - 1 = 4.8%, series 2 fall 27.2 / 23 - 1 = 18.3%
    rows = receiver_rows(summary(timing1_rise=21.0, series2_fall=23.0))
    for order in (rows, list(reversed(rows))):
        assert worst_key(order) == (2, "fall", "series")


def test_worst_picked_across_arcs_in_both_orders():
    # a second arc A to Z with the same tables and probes, its series 2 fall at 24 fF: 27.2 / 24 - 1 = 13.3%,
    # against arc A to Y's at 23 fF, 18.3%; then the other way round
    for worse, better in (("Y", "Z"), ("Z", "Y")):
        data = summary()
        cell = data["cells"]["cell"]
        for kind in ("capacitance", "capacitance_second"):
            cell[kind]["A"]["receiver"]["Z"] = copy.deepcopy(cell[kind]["A"]["receiver"]["Y"])
        cell["capacitance_second"]["A"]["receiver"][worse]["series"]["fall"]["capacitance2"] = 23.0 * FF
        cell["capacitance_second"]["A"]["receiver"][better]["series"]["fall"]["capacitance2"] = 24.0 * FF
        rows = receiver_rows(data)
        assert len(rows) == 12
        for order in (rows, list(reversed(rows))):
            assert worst_receiver_row(order).output == worse


def test_worst_skips_reported_rows():
    # reported timing 2 fall (27 - 15) / 15 = 80% against series 2 rise 22 / 20.5 - 1 = 7.3%, timing 1 rise 4.8%
    rows = receiver_rows(summary(timing2_fall=15.0, series2_rise=20.5))
    for order in (rows, list(reversed(rows))):
        assert worst_key(order) == (2, "rise", "series")


def test_worst_plain_read_back_picked_in_both_orders():
    # timing 1 0.1 / 22 = 0.45%, timing 2 0.2 / 22 = 0.91%, series 0.15 / 22 = 0.68%
    rows = receiver_rows(summary(plain1_read=22.1, plain2_read=21.8, series_plain_read=22.15))
    for order in (rows, list(reversed(rows))):
        assert (worst_plain_row(order).part, worst_plain_row(order).probe) == (2, "timing")
    # timing 1 0.3 / 22 = 1.36%, timing 2 0.05 / 22 = 0.23%, series 0.1 / 22 = 0.45%
    rows = receiver_rows(summary(plain1_read=21.7, plain2_read=22.05, series_plain_read=21.9))
    for order in (rows, list(reversed(rows))):
        assert (worst_plain_row(order).part, worst_plain_row(order).probe) == (1, "timing")
    # series 0.2 / 22 = 0.91% over timing 1 0.1 / 22 = 0.45%
    rows = receiver_rows(summary(plain1_read=22.1, series_plain_read=22.2))
    for order in (rows, list(reversed(rows))):
        assert worst_plain_row(order).probe == "series"


def test_report_names_arc_load_tables_and_worst():
    report = receiver_report(receiver_rows(summary(series2_rise=19.99)))
    assert "receiver_capacitance2_rise" in report and "FAIL" in report and "A>Y" in report
    assert "worst: cell A to Y receiver_capacitance2_rise by the series probe, 10.06% (bound 10%)" in report
    # the load column, 5.00 fF, after the slew
    assert "    46.0     5.00 " in report


def test_empty_rows_fail():
    with pytest.raises(BasaltError):
        worst_receiver_row([])
    with pytest.raises(BasaltError):
        worst_plain_row([])
    reported = [row for row in receiver_rows(summary()) if not row.bounded]
    with pytest.raises(BasaltError):
        worst_receiver_row(reported)


def test_series_resistor_must_be_small():
    # ramp 50 / 0.6 = 83.333 ps, a hundredth is 0.83333 ps: 37.8 ohm * 22 fF = 0.8316 ps, 38 ohm 0.836 ps
    assert all(verdicts(summary(series_resistance=37.8)).values())
    with pytest.raises(BasaltError, match="not small"):
        receiver_rows(summary(series_resistance=38.0))


def test_probe_load_on_the_grid_edges_is_inside():
    # 1 fF and 17 fF are the table's own first and last loads
    assert by_key(summary(series_load=1.0, timing_load=17.0))
    with pytest.raises(BasaltError, match="total_output_net_capacitance"):
        receiver_rows(summary(series_load=17.1))
    with pytest.raises(BasaltError, match="total_output_net_capacitance"):
        receiver_rows(summary(timing_load=0.99))


def garbled(change):
    data = summary()
    change(data["cells"]["cell"])
    return data


def model(cell):
    return cell["capacitance"]["A"]["receiver"]["Y"]


def second(cell):
    return cell["capacitance_second"]["A"]["receiver"]["Y"]


@pytest.mark.parametrize("data", [
    None, {}, {"cells": []}, {"cells": {}},
    garbled(lambda cell: cell["capacitance"]["A"].pop("receiver")),
    garbled(lambda cell: cell["capacitance"]["A"].update({"receiver": {}})),
    garbled(lambda cell: cell["capacitance_second"]["A"].pop("receiver")),
    garbled(lambda cell: cell["capacitance_second"]["A"]["receiver"].update(
        {"Z": cell["capacitance_second"]["A"]["receiver"].pop("Y")})),
    garbled(lambda cell: model(cell).pop("2_fall")),
    garbled(lambda cell: model(cell).pop("loads")),
    garbled(lambda cell: model(cell).update({"1_rise": [[21 * FF, 20 * FF]]})),
    garbled(lambda cell: model(cell).update({"1_rise": [21 * FF, 23 * FF]})),
    garbled(lambda cell: model(cell).update({"1_rise": [[21 * FF], [23 * FF]]})),
    garbled(lambda cell: model(cell).update({"1_rise": [["x", 21 * FF], [21 * FF, 21 * FF]]})),
    garbled(lambda cell: model(cell).update({"2_rise": [[0.0, 21 * FF], [21 * FF, 21 * FF]]})),
    garbled(lambda cell: model(cell).update({"slews": [100 * PS, 10 * PS]})),
    garbled(lambda cell: model(cell).update({"loads": [17 * FF, 1 * FF]})),
    garbled(lambda cell: model(cell).update({"loads": [-1 * FF, 17 * FF]})),
    garbled(lambda cell: second(cell).pop("timing")),
    garbled(lambda cell: second(cell).pop("series")),
    garbled(lambda cell: second(cell).update({"series": []})),
    garbled(lambda cell: second(cell)["timing"].pop("load")),
    garbled(lambda cell: second(cell)["series"].update({"load": "x"})),
    garbled(lambda cell: second(cell)["series"].update({"load": 0.0})),
    garbled(lambda cell: second(cell)["timing"]["fall"].pop("slew")),
    garbled(lambda cell: second(cell)["timing"]["fall"].pop("capacitance2")),
    garbled(lambda cell: second(cell)["timing"]["rise"].update({"capacitance1": None})),
    garbled(lambda cell: second(cell)["timing"]["rise"].update({"plain2": "x"})),
    garbled(lambda cell: second(cell)["timing"]["rise"].update({"plain1": float("inf")})),
    garbled(lambda cell: second(cell)["timing"]["rise"].update({"slew": 200 * PS})),
    garbled(lambda cell: second(cell)["timing"].update({"plain": -1.0})),
    garbled(lambda cell: second(cell)["timing"].update({"resistance": 0.0})),
    garbled(lambda cell: second(cell)["series"].pop("rise")),
    garbled(lambda cell: second(cell)["series"]["fall"].pop("capacitance2")),
    garbled(lambda cell: second(cell)["series"]["fall"].update({"capacitance2": float("nan")})),
    garbled(lambda cell: second(cell)["series"]["rise"].update({"plain2": "x"})),
    garbled(lambda cell: second(cell)["series"]["rise"].update({"slew": 5 * PS})),
    garbled(lambda cell: second(cell)["series"].pop("source_slew")),
    garbled(lambda cell: second(cell)["series"].update({"source_slew": 0.0})),
    garbled(lambda cell: second(cell)["series"].update({"resistance": -18.9})),
    garbled(lambda cell: second(cell)["series"].update({"plain": None})),
])
def test_missing_or_garbled_summary_fails(data):
    with pytest.raises(BasaltError):
        receiver_rows(copy.deepcopy(data))


# the reader

@pytest.fixture(scope="module")
def library():
    return read_liberty(CASE)


def line_of(text: str, fragment: str) -> int:
    assert fragment in text, fragment
    return text[:text.index(fragment)].count("\n") + 1


def test_reader_timing_tables_over_slew_and_load(library):
    (timing,) = library.cell("basalt_receiver_nand").pin("Y").timings_from("A")
    assert sorted(timing.receiver_capacitance) == ["1_fall", "1_rise", "2_fall", "2_rise"]
    table = timing.receiver_capacitance["1_rise"]
    assert table.variables == (SLEW, LOAD)
    assert table.index(SLEW).tolist() == pytest.approx([0.01 * NS, 0.1 * NS, 1 * NS])
    # capacitive_load_unit is 1 fF: loads 1 and 100 fF, values 18, 16, ... fF
    assert table.index(LOAD).tolist() == pytest.approx([1 * FF, 100 * FF])
    assert table.values == pytest.approx(np.array([[18, 16], [20, 17], [24, 19]]) * FF)
    # halfway on both axes, 55 ps and 50.5 fF: (18 + 16 + 20 + 17) / 4 = 17.75 fF
    assert table.lookup({SLEW: 55 * PS, LOAD: 50.5 * FF}) == pytest.approx(17.75 * FF)
    # the table's own index_2 of 2 and 200 fF: 14 + (13 - 14) * 99 / 198 = 13.5 fF at 10 ps and 101 fF
    assert timing.receiver_capacitance["1_fall"].lookup({SLEW: 10 * PS, LOAD: 101 * FF}) == pytest.approx(13.5 * FF)


def test_reader_timing_table_with_the_load_first(library):
    (timing,) = library.cell("basalt_receiver_nand").pin("Y").timings_from("A")
    table = timing.receiver_capacitance["2_fall"]
    assert table.variables == (LOAD, SLEW)
    # rows by load: 30, 29, 28 at 1 fF and 22, 21, 20 at 100 fF; 21 fF at 100 ps and 100 fF
    assert table.lookup({SLEW: 0.1 * NS, LOAD: 100 * FF}) == pytest.approx(21 * FF)
    # 55 ps and 50.5 fF: (30 + 29) / 2 = 29.5 and (22 + 21) / 2 = 21.5, mean 25.5 fF
    assert table.lookup({SLEW: 55 * PS, LOAD: 50.5 * FF}) == pytest.approx(25.5 * FF)


def test_reader_timing_without_receiver_model(library):
    (timing,) = library.cell("basalt_receiver_nand").pin("Y").timings_from("B")
    assert timing.receiver_capacitance == {}
    kit_like = read_liberty(CASES / "two_cells.lib")
    assert all(timing.receiver_capacitance == {} for cell in kit_like.cells.values()
               for pin in cell.pins.values() for timing in pin.timings)


def test_reader_pin_level_tables_in_farads_over_seconds(library):
    pin = library.cell("basalt_receiver_nand").pin("A")
    assert sorted(pin.receiver_capacitance) == ["1_fall", "1_rise", "2_fall", "2_rise"]
    table = pin.receiver_capacitance["1_rise"]
    assert table.variables == (SLEW,)
    assert table.index(SLEW).tolist() == pytest.approx([0.01 * NS, 0.1 * NS, 1 * NS])
    # capacitive_load_unit is 1 fF: 18, 20, 24 fF
    assert table.values.tolist() == pytest.approx([18 * FF, 20 * FF, 24 * FF])
    # 18 + (20 - 18) * 45 / 90 = 19 fF at 55 ps
    assert table.lookup({SLEW: 55 * PS}) == pytest.approx(19 * FF)
    # the table's own index overrides the template's: 29 + (28 - 29) * 0.8 / 1.8 = 28.5556 fF at 1 ns
    assert pin.receiver_capacitance["2_fall"].lookup({SLEW: 1 * NS}) == pytest.approx(28.5556 * FF, rel=1e-5)


def test_reader_pin_level_tables_without_enclosing_group(library):
    pin = library.cell("basalt_receiver_nand").pin("B")
    assert pin.receiver_capacitance["2_fall"].values.tolist() == pytest.approx([3.5 * FF, 2.5 * FF, 1.5 * FF])


def test_reader_pin_without_receiver_model(library):
    assert library.cell("basalt_receiver_nand").pin("Y").receiver_capacitance == {}
    kit_like = read_liberty(CASES / "two_cells.lib")
    assert all(pin.receiver_capacitance == {} for cell in kit_like.cells.values() for pin in cell.pins.values())


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


TIMING_TABLES = (
    '                receiver_capacitance1_rise (receiver_3x2) {\n'
    '                    values ("18, 16", "20, 17", "24, 19");\n'
    '                }\n'
    '                receiver_capacitance1_fall (receiver_3x2) {\n'
    '                    index_2 ("2, 200");\n'
    '                    values ("14, 13", "15, 14", "16, 15");\n'
    '                }\n'
    '                receiver_capacitance2_rise (receiver_3x2) {\n'
    '                    values ("26, 20", "24, 18", "20, 16");\n'
    '                }\n'
    '                receiver_capacitance2_fall (receiver_load_2x3) {\n'
    '                    values ("30, 29, 28", "22, 21, 20");\n'
    '                }\n')


def test_reader_timing_tables_in_an_enclosing_group(tmp_path):
    path = edited(tmp_path, TIMING_TABLES, "                receiver_capacitance () {\n" + TIMING_TABLES +
                  "                }\n")
    (timing,) = read_liberty(path).cell("basalt_receiver_nand").pin("Y").timings_from("A")
    assert timing.receiver_capacitance["2_rise"].values == pytest.approx(np.array([[26, 20], [24, 18], [20, 16]]) * FF)


def test_reader_takes_a_zero_receiver_capacitance(tmp_path):
    # zero is the least value kept; the next case, just below it, is refused
    path = edited(tmp_path, 'values ("18, 16", "20, 17", "24, 19");', 'values ("18, 0", "20, 17", "24, 19");')
    (timing,) = read_liberty(path).cell("basalt_receiver_nand").pin("Y").timings_from("A")
    assert timing.receiver_capacitance["1_rise"].values[0, 1] == 0.0


@pytest.mark.parametrize("old, new, message, at", [
    # timing group: a partial model, at the timing group's line
    ('                receiver_capacitance2_rise (receiver_3x2) {\n'
     '                    values ("26, 20", "24, 18", "20, 16");\n                }\n', "",
     "timing from A: receiver model lacks receiver_capacitance2_rise", "            timing () {"),
    # a timing table over input slew alone
    ('receiver_capacitance1_rise (receiver_3x2) {\n                    values ("18, 16", "20, 17", "24, 19");',
     'receiver_capacitance1_rise (receiver_3) {\n                    values ("18, 20, 25");',
     r"receiver table is over \('input_net_transition',\)",
     'receiver_capacitance1_rise (receiver_3) {\n                    values ("18, 20, 25");'),
    # a timing table over another pair of variables
    ("    lu_table_template (receiver_3x2) {\n        variable_1 : input_net_transition;\n"
     "        variable_2 : total_output_net_capacitance;",
     "    lu_table_template (receiver_3x2) {\n        variable_1 : input_net_transition;\n"
     "        variable_2 : related_pin_transition;",
     "receiver table is over", "receiver_capacitance1_rise (receiver_3x2) {"),
    # a negative value, just below zero, at the values line
    ('values ("18, 16", "20, 17", "24, 19");', 'values ("18, -0.001", "20, 17", "24, 19");',
     r"receiver_capacitance1_rise.*negative \(-1e-18 F\)", 'values ("18, -0.001"'),
    ('values ("30, 29, 28", "22, 21, 20");', 'values ("30, 29, 28", "22, -21, 20");',
     "receiver_capacitance2_fall.*negative", 'values ("30, 29, 28", "22, -21, 20");'),
    # a timing table given twice
    ('                receiver_capacitance2_fall (receiver_load_2x3) {\n',
     '                receiver_capacitance2_fall (receiver_load_2x3) {\n'
     '                    values ("30, 29, 28", "22, 21, 20");\n                }\n'
     '                receiver_capacitance2_fall (receiver_load_2x3) {\n',
     "receiver_capacitance2_fall is given more than once", None),
    # pin level: a table over input slew and load, and a negative value
    ('            receiver_capacitance1_rise (receiver_3) {\n                values ("1, 2, 3");',
     '            receiver_capacitance1_rise (receiver_3x2) {\n                values ("1, 2", "2, 3", "3, 4");',
     "pin B, receiver_capacitance1_rise.*receiver table is over", "receiver_capacitance1_rise (receiver_3x2) {"),
    ('values ("1.5, 2.5, 3.5");', 'values ("1.5, -2.5, 3.5");', "pin B, receiver_capacitance1_fall.*negative",
     'values ("1.5, -2.5, 3.5");'),
])
def test_reader_refuses_broken_timing_or_pin_model_with_file_and_line(tmp_path, old, new, message, at):
    path = edited(tmp_path, old, new)
    with pytest.raises(LibertyError, match=message) as raised:
        read_liberty(path)
    text = str(raised.value)
    assert text.startswith(str(path)), text
    if at is not None:
        assert f"{path}, line {line_of(path.read_text(), at)}: " in text, text
    else:
        assert ", line " in text, text


@pytest.mark.parametrize("old, new, message", [
    ('                receiver_capacitance2_fall (receiver_3) {\n                    index_1 ("0.02, 0.2, 2");\n'
     '                    values ("30, 29, 28");\n                }\n', "", "lacks receiver_capacitance2_fall"),
    ("variable_1 : input_net_transition;\n        index_1 (\"0.01, 0.1, 1\");",
     "variable_1 : total_output_net_capacitance;\n        index_1 (\"1, 10, 100\");", "expected"),
    ('values ("18, 20, 24");', 'values ("18, 20");', "shape"),
    ('values ("18, 20, 24");', 'values ("18, x, 24");', "not a number"),
    ('            function : "!(A&B)";',
     '            function : "!(A&B)";\n            receiver_capacitance () {\n            }', "lacks"),
])
def test_reader_refuses_broken_receiver_model(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=message):
        read_liberty(edited(tmp_path, old, new))


def test_reader_refuses_table_given_twice(tmp_path):
    twice = ('            receiver_capacitance1_rise (receiver_3) {\n                values ("1, 2, 3");\n'
             '            }\n')
    with pytest.raises(LibertyError, match="more than once"):
        read_liberty(edited(tmp_path, twice, twice + twice))


# OpenSTA reads the hand-written case and our Liberty with no complaint

def sta_complaints(tmp_path, liberty: Path) -> list[str]:
    assert shutil.which("sta"), "OpenSTA (sta) is not on the PATH"
    assert liberty.is_file(), f"missing {liberty}"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nputs read_done\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "read_done" in output, output
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


def our_liberty() -> Path:
    built = ROOT / "build" / "lib" / "basalt_lpflow__tt_025C_1v80.lib"
    return built if built.is_file() else ROOT / "lib" / "basalt_lpflow__tt_025C_1v80.lib"


def test_sta_reads_hand_written_case(tmp_path):
    assert sta_complaints(tmp_path, CASE) == []


def test_sta_reads_our_liberty(tmp_path):
    liberty = our_liberty()
    text = liberty.read_text()
    assert "receiver_capacitance1_rise" in text, f"{liberty} has no receiver model"
    assert "receiver_capacitance ()" not in text, f"{liberty} still has a pin-level receiver model"
    assert sta_complaints(tmp_path, liberty) == []


def test_sta_complains_of_a_wrong_axis_in_a_timing_table(tmp_path):
    # OpenSTA warns of a receiver table over any other axis, so the timing-level tables are read
    path = edited(tmp_path, "    lu_table_template (receiver_load_2x3) {\n        variable_1 : total_output_net_capacitance;",
                  "    lu_table_template (receiver_load_2x3) {\n        variable_1 : related_pin_transition;")
    line = line_of(path.read_text(), "receiver_capacitance2_fall (receiver_load_2x3) {")
    complaints = sta_complaints(tmp_path, path)
    assert complaints == [f"Warning 1219: {path} line {line}, unsupported model axis."], complaints


def test_sta_complains_of_a_short_timing_table_in_our_liberty(tmp_path):
    # the first receiver_capacitance2_fall of our Liberty with its last row of values dropped
    liberty = our_liberty()
    text = liberty.read_text()
    start = text.index("values (", text.index("receiver_capacitance2_fall ("))
    end = text.index(");", start)
    rows = text[start:end].split(", \\\n")
    assert len(rows) == 6, rows
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + ", \\\n".join(rows[:-1]) + text[end:])
    complaints = sta_complaints(tmp_path, path)
    assert len(complaints) == 1 and "receiver_capacitance2_fall has 5 rows but axis has 6" in complaints[0], \
        complaints


def test_our_liberty_holds_every_arc(tmp_path):
    library = read_liberty(our_liberty())
    # delay arcs; setup, hold and pulse width carry no receiver model
    arcs = [(cell, pin, timing) for cell in library.cells.values() for pin in cell.pins.values()
            for timing in pin.timings if timing.cell_rise is not None]
    assert len(arcs) == 8
    for cell, output, timing in arcs:
        related = cell.pin(timing.related_pin)
        assert related.receiver_capacitance == {}, (cell.name, related.name)
        assert sorted(timing.receiver_capacitance) == ["1_fall", "1_rise", "2_fall", "2_rise"], cell.name
        for part, table in timing.receiver_capacitance.items():
            assert table.variables == (SLEW, LOAD)
            # between 0.1 and 10 times the pin capacitance everywhere
            assert np.all((0.1 * related.capacitance < table.values) & (table.values < 10 * related.capacitance)), \
                (cell.name, part)
            slews, loads = table.index(SLEW), table.index(LOAD)
            assert len(slews) == 6 and len(loads) == LOAD_POINTS
            assert math.isclose(slews[0], 5 * PS, rel_tol=1e-3) and math.isclose(slews[-1], 1.5 * NS, rel_tol=1e-3)
            assert math.isclose(loads[0], 0.5 * FF, rel_tol=1e-3)
            assert math.isclose(loads[-1], output.max_capacitance, rel_tol=1e-5)


# the writer

def test_writer_round_trip(tmp_path):
    spec = cell_spec("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")
    slews, loads = [5 * PS, 1.5 * NS], [1 * FF, 100 * FF]
    delay = np.array([[10 * PS, 20 * PS], [30 * PS, 40 * PS]])
    tables = [ArcTables(spec.arcs[0], edge, slews, loads, delay, delay) for edge in ("rise", "fall")]
    receiver = {"slews": [5 * PS, 50 * PS, 1.5 * NS], "loads": [0.5 * FF, 1000 * FF],
                "1_rise": [[17 * FF, 16 * FF], [20 * FF, 19 * FF], [24 * FF, 23 * FF]],
                "1_fall": [[14 * FF, 14 * FF], [15 * FF, 15 * FF], [16 * FF, 16 * FF]],
                "2_rise": [[27 * FF, 18 * FF], [24 * FF, 17 * FF], [20 * FF, 16 * FF]],
                "2_fall": [[30 * FF, 20 * FF], [29 * FF, 19 * FF], [28 * FF, 18 * FF]]}
    capacitance = {"A": {"rise_cap": 22 * FF, "fall_cap": 22 * FF, "receiver": {"Y": receiver}}}
    result = CellResult(spec, CORNER, 1e-12, {"rise": 1.5 * NS, "fall": 1.5 * NS}, capacitance, {}, tables)
    path = tmp_path / "written.lib"
    path.write_text(build_library(CORNER, [result], "test"))

    library = read_liberty(path)
    assert library.cell(spec.name).pin("A").receiver_capacitance == {}
    (timing,) = library.cell(spec.name).pin("Y").timings_from("A")
    for part in ("1_rise", "1_fall", "2_rise", "2_fall"):
        table = timing.receiver_capacitance[part]
        assert table.variables == (SLEW, LOAD)
        assert table.index(SLEW).tolist() == pytest.approx(receiver["slews"])
        assert table.index(LOAD).tolist() == pytest.approx(receiver["loads"])
        assert table.values == pytest.approx(np.array(receiver[part]))
    # at 50 ps and 250.375 fF, a quarter of the way: 27 + (18 - 27) / 4 = 24.75 and 24 + (17 - 24) / 4 = 22.25
    # at 5 and 50 ps, so 22.25 fF at 50 ps
    assert timing.receiver_capacitance["2_rise"].lookup({SLEW: 50 * PS, LOAD: 250.375 * FF}) == pytest.approx(
        22.25 * FF)
    template = library.templates["basalt_receiver_3x2_0"]
    assert template.variables == (SLEW, LOAD)
    assert sta_complaints(tmp_path, path) == []
