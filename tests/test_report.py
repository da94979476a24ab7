import json

import pytest

from basalt_arrival.characterise.report import write_report
from basalt_arrival.errors import BasaltError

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
                    "tables": {"A/rise": {"slews": 2, "loads": 2, "rounds": 0}}}}
    summary = {"corner": CORNER, "cells": cells}
    if command is not None:
        summary["command"] = command
    (work / CORNER / "summary.json").write_text(json.dumps(summary))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"version": "x", "verdict": "OPEN", "checks": {
        "reference": {"items": [{"name": f"{CORNER}/extracted", "text": "4 %", "status": "pass"}]},
        "arcs": {"items": [{"status": "pass"}]}}}))
    return points, work, signoff


def test_report_records_the_whole_command(tmp_path):
    points, work, signoff = case(tmp_path)
    text = write_report(CORNER, LIBRARY, points, work, signoff)
    assert f"Library built by `{COMMAND}`" in text


@pytest.mark.parametrize("command", [None, f"basalt-arrival characterise --corner ss_100C_1v60 --cells {CELL}"])
def test_report_without_the_corner_command_fails(tmp_path, command):
    points, work, signoff = case(tmp_path, command)
    with pytest.raises(BasaltError, match="no characterise command"):
        write_report(CORNER, LIBRARY, points, work, signoff)
