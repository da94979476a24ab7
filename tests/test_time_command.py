import json
import re
from pathlib import Path

import pytest

from basalt_arrival import cli
from timing_helpers import CELLS

CASES = Path(__file__).parent / "cases" / "time_errors"


def run(tmp_path, verilog="good.v", sdc="good.sdc", spef=None, extra=()):
    output = tmp_path / "out.json"
    arguments = ["time", "--liberty", str(CELLS), "--verilog", str(CASES / verilog), "--top", "top",
                 "--sdc", str(CASES / sdc), "--json", str(output), *extra]
    if spef is not None:
        arguments += ["--spef", str(CASES / spef)]
    return cli.main(arguments), output


@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))


def test_good_design_writes_json_in_seconds_and_farads(tmp_path, capsys):
    status, output = run(tmp_path, spef="good.spef")
    assert status == 0
    data = json.loads(output.read_text())
    check = data["checks"][0]
    assert check["endpoint"] == "y" and check["startpoint"] == "f1/Q"
    assert [point["pin"] for point in check["source_path"]] == ["f1/Q", "u1/A", "u1/Y", "u2/A", "u2/X", "y"]
    # f1/Q drives u1/A (0.0030 pF) and 2 fF of wire: 5 fF, within the SI range only
    q = check["source_path"][0]
    assert q["capacitance"] == pytest.approx(5e-15)
    assert 1e-11 < q["arrival"] < 1e-9
    assert set(data["pins"]["u1/Y"]["max"]) == {"rise", "fall"}
    assert "Startpoint: f1 (rising edge-triggered flip-flop clocked by clk)" in capsys.readouterr().out


# file, what the message must hold
FAILURES = [
    ({"verilog": "truncated.v"}, r"truncated\.v, line \d+"),
    ({"verilog": "two_drivers.v"}, r"two_drivers\.v, line \d+: .*n1"),
    ({"verilog": "loop.v", "sdc": "loop.sdc"}, r"loop\.v, line \d+: combinational loop through"),
    ({"sdc": "truncated.sdc"}, r"truncated\.sdc, line \d+"),
    ({"sdc": "garbled.sdc"}, r"garbled\.sdc, line \d+"),
    ({"sdc": "unsupported.sdc"}, r"unsupported\.sdc, line 3: .*set_false_path"),
    ({"spef": "garbled.spef"}, r"garbled\.spef, line \d+"),
    ({"spef": "truncated.spef"}, r"truncated\.spef, line \d+"),
    ({"spef": "missing_net.spef"}, r"missing_net\.spef, line \d+: .*n1"),
]


@pytest.mark.parametrize("files, message", FAILURES)
def test_bad_input_fails_with_file_and_line_and_writes_nothing(tmp_path, capsys, files, message):
    status, output = run(tmp_path, **files)
    assert status == 2
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert not output.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    status = cli.main(["time", "--liberty", str(tmp_path / "nokit.lib"), "--verilog", str(CASES / "good.v"),
                       "--top", "top", "--sdc", str(CASES / "good.sdc")])
    assert status == 2
    assert "nokit.lib: cannot read" in capsys.readouterr().err


def test_paths_below_one_is_refused(tmp_path, capsys):
    status, output = run(tmp_path, extra=("--paths", "0"))
    assert status == 2
    assert not output.exists()


def test_from_a_pin_that_starts_nothing_reports_no_paths(tmp_path, capsys):
    status, output = run(tmp_path, extra=("--from", "u1/A"))
    assert status == 0
    assert json.loads(output.read_text())["checks"] == []
    assert "No paths found." in capsys.readouterr().out
