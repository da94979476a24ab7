"""The OpenROAD flow's routed gcd, timed with its SDC as written and held to OpenSTA."""

import functools
import json
import os
from pathlib import Path

import pytest

from basalt_arrival import cli
from basalt_arrival.reference.compare import compare_timing, format_mismatches
from basalt_arrival.reference.coupling import ground_couplings
from basalt_arrival.reference.opensta import run_opensta
from basalt_arrival.timing.analysis import analyse, load_design
from timing_helpers import report_differences

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FIXTURES = Path(__file__).parent / "fixtures"
BOUND = 0.5e-12
# every endpoint: flops' data pins and output ports
ALL = 1000


def _files(kind: str):
    base = FIXTURES / f"gcd_{kind}"
    return base / "gcd.v", base / "gcd.sdc", base / "gcd.spef"


@functools.cache
def _design(kind: str):
    verilog, sdc, spef = _files(kind)
    return load_design([KIT], verilog, "gcd", sdc, spef, "lumped")


@pytest.mark.parametrize("kind", ["flat", "hier"])
def test_fixtures_are_the_flows_own(kind):
    for path in _files(kind):
        assert "scripts/flow_gcd.sh" in path.read_text().splitlines()[0]
    sdc = _files(kind)[1].read_text()
    assert "set_propagated_clock [get_clocks {core_clock}]" in sdc


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_flat_gcd_equals_opensta(analysis):
    verilog, sdc, spef = _files("flat")
    ours = analyse(_design("flat"), analysis, None, (), None, ALL)
    theirs = run_opensta(KIT, verilog, "gcd", sdc, spef=spef, analysis=analysis, paths=ALL)
    assert len(theirs["checks"]) == 85
    assert all(path.capture_propagated for path in ours.paths)
    mismatches = compare_timing(ours.json(), theirs, BOUND, ("basalt-arrival", "OpenSTA"))
    assert not mismatches, format_mismatches(mismatches)
    differences = report_differences(ours.report(), theirs["report"])
    assert not differences, "\n".join(differences)


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_hierarchical_gcd_equals_opensta_on_grounded_couplings(tmp_path, analysis):
    # OpenSTA drops couplings at pins inside _119_; written to ground it keeps them, as we do
    verilog, sdc, spef = _files("hier")
    grounded = tmp_path / "grounded.spef"
    ground_couplings(spef, grounded)
    ours = analyse(_design("hier"), analysis, None, (), None, ALL)
    theirs = run_opensta(KIT, verilog, "gcd", sdc, spef=grounded, analysis=analysis, paths=ALL)
    assert len(theirs["checks"]) == 85
    mismatches = compare_timing(ours.json(), theirs, BOUND, ("basalt-arrival", "OpenSTA"))
    assert not mismatches, format_mismatches(mismatches)
    differences = report_differences(ours.report(), theirs["report"])
    assert not differences, "\n".join(differences)


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_hierarchical_gcd_departs_from_opensta_on_its_own_spef(analysis):
    verilog, sdc, spef = _files("hier")
    ours = analyse(_design("hier"), analysis, None, (), None, ALL)
    theirs = run_opensta(KIT, verilog, "gcd", sdc, spef=spef, analysis=analysis, paths=ALL)
    mismatches = compare_timing(ours.json(), theirs, BOUND, ("basalt-arrival", "OpenSTA"))
    assert mismatches, "OpenSTA now keeps the couplings inside _119_; the departure note is out of date"


@pytest.mark.parametrize("kind", ["flat", "hier"])
def test_time_command_runs_on_the_flows_files_as_written(tmp_path, capsys, kind):
    verilog, sdc, spef = _files(kind)
    output = tmp_path / "gcd.json"
    status = cli.main(["time", "--liberty", str(KIT), "--verilog", str(verilog), "--top", "gcd", "--sdc", str(sdc),
                       "--spef", str(spef), "--paths", str(ALL), "--json", str(output)])
    assert status == 0
    assert len(json.loads(output.read_text())["checks"]) == 85
    assert "clock network delay (propagated)" in capsys.readouterr().out
