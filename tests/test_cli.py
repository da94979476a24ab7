import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from basalt_arrival import cli
from basalt_arrival.characterise.unseen import UnseenError, judge
from basalt_arrival.config import ROOT, load_settings
from basalt_arrival.errors import ConfigError

from test_unseen_gate import CELL, LIBRARY, write_case

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"

# stands in for ngspice: prints a version, then fails at once or sleeps until killed
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
echo $$ > "$FAKE_MARKERS/$$"
if [ "$FAKE_MODE" = fail ]; then echo "fake ngspice: no simulation here" >&2; exit 3; fi
exec sleep 300
"""


@pytest.fixture(autouse=True)
def folders(tmp_path, monkeypatch):
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))
    monkeypatch.delenv("BASALT_RUN", raising=False)


@pytest.fixture
def fake(tmp_path):
    """Environment and folders for a characterise run on fake ngspice and fake netlists."""
    bin_folder, markers, netlists = tmp_path / "bin", tmp_path / "markers", tmp_path / "netlists"
    for folder in (bin_folder, markers, netlists):
        folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    for cell in (BUFFER, INVERTER):
        (netlists / f"{cell}.spice").write_text(
            f".subckt {cell} A KAPWR VGND VNB VPB VPWR X\n.ends\n")
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAKE_MARKERS=str(markers),
                       BASALT_CACHE=str(tmp_path / "cache"))
    environment.pop("BASALT_RUN", None)
    yield environment, markers, netlists
    for marker in markers.iterdir():
        try:
            os.kill(int(marker.name), signal.SIGKILL)
        except ProcessLookupError:
            pass


def characterise(environment, netlists, *options, cells=(BUFFER,)):
    return subprocess.Popen(
        [sys.executable, "-m", "basalt_arrival.cli", "characterise", "--corner", CORNER, "--cells", *cells,
         "--netlists", str(netlists), *options],
        env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # a zombie has ended too
    status = Path(f"/proc/{pid}/stat")
    return status.exists() and status.read_text().split(") ")[-1][0] != "Z"


def library_text(*cells):
    return "library (basalt_lpflow__tt_025C_1v80) {\n" + "".join(f"  cell ({cell}) {{\n  }}\n" for cell in cells) + "}\n"


# subset run

def test_subset_run_refuses_to_replace_fuller_library(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    existing = out / f"basalt_lpflow__{CORNER}.lib"
    existing.write_text(library_text(INVERTER, BUFFER))
    code = cli.main(["characterise", "--corner", CORNER, "--cells", BUFFER, "--out", str(out),
                     "--work", str(tmp_path / "work")])
    assert code == 2
    error = capsys.readouterr().err
    assert re.search(rf"{re.escape(str(existing))} holds {INVERTER}, which this run would drop", error)
    assert existing.read_text() == library_text(INVERTER, BUFFER)
    assert not (tmp_path / "work").exists()


def test_prefix_of_an_option_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--corner", CORNER, "--cell", BUFFER, "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert "--cells" in capsys.readouterr().err


def test_unseen_gate_fails_on_a_cell_missing_from_the_build(tmp_path):
    points, results = write_case(tmp_path)
    data = json.loads(points.read_text())
    data["cells"][INVERTER] = data["cells"][CELL]
    points.write_text(json.dumps(data))
    with pytest.raises(UnseenError, match=rf"{re.escape(str(LIBRARY))} lacks tables .*{INVERTER} A/fall"):
        judge(LIBRARY, points, results)


# counts

@pytest.mark.parametrize("arguments, option", [
    (["characterise", "--corner", CORNER, "--cells", BUFFER, "--jobs", "0"], "--jobs"),
    (["characterise", "--corner", CORNER, "--cells", BUFFER, "--jobs", "-3"], "--jobs"),
    (["unseen-points", "--library", str(LIBRARY), "--output", "unused.json", "--count", "0"], "--count"),
])
def test_count_below_one_is_one_line(arguments, option, capsys):
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"{option} must be 1 or more" in error


# interrupt

def test_interrupt_stops_workers_and_writes_nothing(tmp_path, fake):
    environment, markers, netlists = fake
    environment["FAKE_MODE"] = "sleep"
    out, work = tmp_path / "out", tmp_path / "work"
    process = characterise(environment, netlists, "--jobs", "2", "--out", str(out), "--work", str(work))
    for _ in range(600):
        if len(list(markers.iterdir())) >= 2 or process.poll() is not None:
            break
        time.sleep(0.05)
    assert len(list(markers.iterdir())) == 2, process.communicate(timeout=60)
    process.send_signal(signal.SIGINT)
    _, error = process.communicate(timeout=60)

    assert process.returncode == 130
    assert error.splitlines() == ["basalt-arrival: interrupted, ngspice runs stopped"]
    assert not any(alive(int(marker.name)) for marker in markers.iterdir())
    assert not out.exists() or list(out.iterdir()) == []
    assert not list(work.rglob("*.json")) and not list(work.rglob("*.tmp"))
    assert not list((tmp_path / "cache").rglob("*.json"))


# run folders

def test_run_folders_follow_work(tmp_path, fake):
    environment, _, netlists = fake
    environment["FAKE_MODE"] = "fail"
    work = tmp_path / "work"
    _, error = characterise(environment, netlists, "--out", str(tmp_path / "out"),
                            "--work", str(work)).communicate(timeout=120)
    assert "ngspice exited 3" in error
    assert list((work / "run").glob("worker*/*.sp"))


def test_run_folders_follow_basalt_run_without_work(tmp_path, fake):
    environment, _, netlists = fake
    environment.update(FAKE_MODE="fail", BASALT_RUN=str(tmp_path / "runs"))
    _, error = characterise(environment, netlists, "--out", str(tmp_path / "out")).communicate(timeout=120)
    assert "ngspice exited 3" in error
    assert list((tmp_path / "runs").glob("worker*/*.sp"))


# configuration elsewhere

def test_config_copy_elsewhere_reads_include_from_project_root(tmp_path):
    copy = tmp_path / "cfg" / "basalt.toml"
    copy.parent.mkdir()
    shutil.copy(ROOT / "signoff" / "basalt.toml", copy)
    settings = load_settings(copy)
    assert set(settings.corners) == {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"}
    assert settings.included == ROOT / "signoff" / "basalt.limits.toml"


def test_included_tables_merge_key_by_key(tmp_path):
    config = tmp_path / "cfg" / "basalt.toml"
    config.parent.mkdir()
    config.write_text('include = "signoff/basalt.limits.toml"\n[library]\nverilog = "verilog/{cell}.v"\n')
    settings = load_settings(config)
    assert len(settings.cells) == 5
    assert settings.extra["library"]["verilog"] == "verilog/{cell}.v"


def test_missing_include_names_the_project_root(tmp_path):
    config = tmp_path / "cfg" / "basalt.toml"
    config.parent.mkdir()
    config.write_text('include = "signoff/nokit.limits.toml"\n')
    message = rf"include signoff/nokit\.limits\.toml not found at {re.escape(str(ROOT))}.*relative to the project's root"
    with pytest.raises(ConfigError, match=message):
        load_settings(config)


# wrong corner

def test_wrong_corner_names_both_files_and_the_corners(capsys):
    assert cli.main(["characterise", "--corner", "nokit", "--cells", BUFFER]) == 2
    error = capsys.readouterr().err
    assert "corner nokit is not defined in" in error
    assert "basalt.toml" in error and "basalt.limits.toml" in error
    assert "tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95" in error


# checks name their file

def test_max_capacitance_check_on_library_without_tables(capsys):
    path = CASES / "liberty" / "tie_cell.lib"
    assert cli.main(["max-capacitance-check", "--library", str(path)]) == 2
    assert re.search(rf"error: {re.escape(str(path))}: basalt_tie_hi HI: no rise_transition table",
                     capsys.readouterr().err)


def test_unseen_gate_error_names_the_results_file(tmp_path):
    points, results = write_case(tmp_path)
    data = json.loads(results.read_text())
    data[CELL]["A/rise"].pop()
    results.write_text(json.dumps(data))
    with pytest.raises(UnseenError, match=rf"^{re.escape(str(results))}: .*not simulated"):
        judge(LIBRARY, points, results)


# help

def subcommands():
    parser = cli.build_parser()
    action = next(action for action in parser._actions if action.dest == "command")
    return action.choices


@pytest.mark.parametrize("name", sorted(subcommands()))
def test_every_option_has_help_and_shows_its_default(name):
    formatter = cli._DefaultsShown(prog=name)
    for action in subcommands()[name]._actions:
        if action.dest == "help":
            continue
        where = f"{name} {action.option_strings or action.dest}"
        assert action.help, f"{where} has no help"
        if action.default not in (None, False) and not action.required:
            assert "default:" in formatter._get_help_string(action), f"{where} hides its default"


def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--version"])
    assert stop.value.code == 0
    assert re.fullmatch(r"basalt-arrival \d+\.\d+\.\d+\n", capsys.readouterr().out)


def test_report_help_names_the_corner_file():
    assert "characterisation_CORNER.md" in subcommands()["report"].format_help()


def test_recorded_command_names_the_cells():
    assert cli.characterise_command(CORNER, [INVERTER, BUFFER], False) == \
        f"basalt-arrival characterise --corner {CORNER} --cells {INVERTER} {BUFFER}"


# the latch's constraint tables in the gates

ROUND = ROOT / "tests" / "cases" / "mapping" / "lpflow_round.lib"


def test_unseen_gate_with_a_latch_needs_the_constraint_points(tmp_path, capsys):
    arguments = ["unseen-gate", "--library", str(ROUND), "--points", str(tmp_path / "points.json"),
                 "--results", str(tmp_path / "unseen.json")]
    assert cli.main(arguments) != 0
    assert "need --constraint-points and --constraint-results" in capsys.readouterr().err
    assert cli.main(arguments + ["--constraint-points", str(tmp_path / "c.json")]) != 0
    assert "need --constraint-points" in capsys.readouterr().err


@pytest.mark.parametrize("cells, message", [
    (None, "characterisation summary missing"),
    ({"sky130_fd_sc_hd__lpflow_clkinvkapwr_8": {}}, "no latch"),
    ({"sky130_fd_sc_hd__lpflow_inputisolatch_1": {}}, "no constraint summary")])
def test_constraint_check_refuses_a_summary_without_the_latch(tmp_path, capsys, cells, message):
    path = tmp_path / "summary.json"
    if cells is not None:
        path.write_text(json.dumps({"cells": cells}))
    assert cli.main(["constraint-check", "--summary", str(path)]) != 0
    assert message in capsys.readouterr().err


def test_unseen_points_write_the_constraint_points(tmp_path):
    delay, constraint = tmp_path / "delay.json", tmp_path / "constraints.json"
    assert cli.main(["unseen-points", "--library", str(ROUND), "--output", str(delay), "--count", "3",
                 "--constraint-output", str(constraint)]) == 0
    drawn = json.loads(constraint.read_text())["cells"]
    assert list(drawn) == ["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert sorted(drawn["sky130_fd_sc_hd__lpflow_inputisolatch_1"]) == [
        "hold_falling/fall", "hold_falling/rise", "min_pulse_width/rise", "setup_falling/fall", "setup_falling/rise"]
    assert "SLEEP_B/rise/fall" in json.loads(delay.read_text())["cells"]["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
