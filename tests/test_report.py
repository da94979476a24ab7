import json

import pytest

from basalt_arrival.characterise.report import kit_medians, write_report
from basalt_arrival.errors import BasaltError

from test_power import summary as power_summary
from test_unseen_gate import CELL, LIBRARY, write_case

CORNER = "tt_025C_1v80"
COMMAND = f"basalt-arrival characterise --corner {CORNER} --cells {CELL}"


def case(tmp_path, command=COMMAND):
    work = tmp_path / "work"
    (work / CORNER).mkdir(parents=True)
    points, results = write_case(tmp_path)
    results.rename(work / CORNER / "unseen.json")
    cells = {CELL: {"max_capacitance": 10e-15, "capacitance": {"A": {"rise_cap": 2e-15, "fall_cap": 2e-15}},
                    "capacitance_second": {"A": {"rise_cap": 2e-15, "fall_cap": 2e-15}},
                    "tables": {"A/rise": {"slews": 2, "loads": 2, "rounds": 0}},
                    "power": power_summary()["cells"]["cell"]["power"]}}
    summary = {"corner": CORNER, "cells": cells}
    if command is not None:
        summary["command"] = command
    (work / CORNER / "summary.json").write_text(json.dumps(summary))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"version": "x", "verdict": "OPEN", "checks": {
        "reference": {"items": [{"name": f"{CORNER}/extracted", "text": "4 %", "status": "pass"}]},
        "arcs": {"items": [{"status": "pass"}]}}}))
    models = tmp_path / "models"
    models.mkdir()
    (models / f"reference.{CORNER}.csv").write_text(REFERENCE)
    return points, work, signoff


# errors 10%, 5% and -20% for cell b: median 5%, signed median 5%; cell a: 2% and -4%, median 3%, signed -1%, and a
# constraint that does not count
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
b,A-X,combinational,cell_rise,0 0,110,100
b,A-X,combinational,cell_rise,0 1,105,100
b,A-X,combinational,cell_fall,0 0,40,50
a,A-Y,combinational,cell_rise,0 0,51,50
a,A-Y,combinational,cell_fall,0 0,48,50
a,D-SLEEP_B,setup_falling,rise_constraint,0 0,10,1
"""


def test_kit_medians_by_cell(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(REFERENCE)
    medians = kit_medians(path)
    assert [(m.cell, m.entries) for m in medians] == [("a", 2), ("b", 3)]
    assert medians[0].error_pct == pytest.approx(3.0) and medians[0].signed_pct == pytest.approx(-1.0)
    assert medians[1].error_pct == pytest.approx(10.0) and medians[1].signed_pct == pytest.approx(5.0)


@pytest.mark.parametrize("text, message", [
    (None, "missing"), ("cell,table,own_ps\nb,cell_rise,1\n", "columns"),
    ("cell,table,own_ps,kit_ps\n", "no entries"),
    ("cell,table,own_ps,kit_ps\nb,cell_rise,1.2.3,100\n", "garbled"),
    ("cell,table,own_ps,kit_ps\nb,cell_fall,1,0\n", "garbled")])
def test_kit_medians_refuse_bad_input(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BasaltError, match=message):
        kit_medians(path)


def test_report_records_the_whole_command(tmp_path):
    points, work, signoff = case(tmp_path)
    text = write_report(CORNER, LIBRARY, points, work, signoff)
    assert f"Library built by `{COMMAND}`" in text
    assert "| b | 3 | 10.00 | +5.00 |" in text
    assert "| energy | test_inv | Y/A/- rise_power | 6e-14 | 6e-14 | 0.000 | 10 |" in text


@pytest.mark.parametrize("command", [None, f"basalt-arrival characterise --corner ss_100C_1v60 --cells {CELL}"])
def test_report_without_the_corner_command_fails(tmp_path, command):
    points, work, signoff = case(tmp_path, command)
    with pytest.raises(BasaltError, match="no characterise command"):
        write_report(CORNER, LIBRARY, points, work, signoff)
