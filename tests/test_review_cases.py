"""The review's cases, timed by basalt-arrival and by OpenSTA 3.1.0, within 0.5 ps and line for line."""

import os
from pathlib import Path

import pytest

from basalt_arrival.errors import TimingError
from basalt_arrival.reference.compare import compare_timing, format_mismatches
from basalt_arrival.reference.opensta import OpenStaError, run_opensta
from basalt_arrival.timing.analysis import analyse, load_design
from timing_helpers import report_differences

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases" / "review"
NAMES = ["iod", "cg", "isoclk", "cst", "cst3", "tri3", "clr2", "lat", "lat2", "lat3", "lat4", "sp2",
         "invclk", "mc", "derate_check", "derate_edge", "allin", "when1"]


def files(name):
    liberties = [CASES / "whenlib.lib", KIT] if name == "when1" else [KIT]
    spef = CASES / f"{name}.spef"
    return liberties, CASES / f"{name}.v", name, CASES / f"{name}.sdc", spef if spef.exists() else None


def held_to_opensta(name, inputs, analysis):
    """Both tools' results, after every figure is held within 0.5 ps."""
    liberties, verilog, top, sdc, spef = inputs
    ours = analyse(load_design(liberties, verilog, top, sdc, spef, "lumped"), analysis, paths=10)
    # OpenSTA warns of the clock port in all_inputs (441) and skips it, as we do
    expected = (441,) if name == "allin" else ()
    theirs = run_opensta(liberties, verilog, top, sdc, spef=spef, analysis=analysis, paths=10,
                         expected_warnings=expected)
    assert theirs["checks"], "OpenSTA reported no path; the case would prove nothing"
    mismatches = compare_timing(ours.json(), theirs, 0.5e-12, ("basalt-arrival", "OpenSTA"))
    assert not mismatches, format_mismatches(mismatches)
    return ours, theirs


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("name", NAMES)
def test_review_case_equals_opensta(name, analysis):
    ours, theirs = held_to_opensta(name, files(name), analysis)
    ours_lines = [line for line in ours.report().splitlines() if line.strip() and not line.startswith(("Warning:", "Note:"))]
    theirs_lines = [line for line in theirs["report"].splitlines() if line.strip()]
    assert ours_lines == theirs_lines


def test_unexpected_opensta_warning_still_fails():
    liberties, verilog, top, sdc, spef = files("allin")
    with pytest.raises(OpenStaError, match="Warning 441"):
        run_opensta(liberties, verilog, top, sdc, analysis="max", paths=1)


# the same cases under clock latency and uncertainty, propagated and ideal
CLOCKINGS = {
    "propagated": ["set_propagated_clock [all_clocks]",
                   "set_clock_latency -source -early 0.05 [all_clocks]",
                   "set_clock_latency -source -late 0.09 [all_clocks]"],
    "ideal_latency": ["set_clock_latency -source -early 0.05 [all_clocks]",
                      "set_clock_latency -source -late 0.09 [all_clocks]",
                      "set_clock_latency -min 0.2 [all_clocks]",
                      "set_clock_latency -max 0.3 [all_clocks]",
                      "set_clock_uncertainty 0.01 [all_clocks]"],
}
# the latch's window is not moved by uncertainty yet: 30 ps of set-up uncertainty missed at lat's l2/D
UNCERTAINTY_ONLY = ["set_clock_uncertainty -setup 0.03 [all_clocks]"]
# a clocked latch under either is refused (timing:clock_forms)
CLOCKED_LATCHES = ("lat", "lat2", "lat3")


def clocked(tmp_path, name, clocking):
    liberties, verilog, top, sdc, spef = files(name)
    changed = tmp_path / f"{name}.sdc"
    changed.write_text(sdc.read_text() + "\n" + "\n".join(CLOCKINGS[clocking]) + "\n")
    return liberties, verilog, top, changed, spef


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("clocking", list(CLOCKINGS))
@pytest.mark.parametrize("name", [name for name in NAMES if name not in CLOCKED_LATCHES])
def test_review_case_under_clock_latency_equals_opensta(tmp_path, name, clocking, analysis):
    ours, theirs = held_to_opensta(name, clocked(tmp_path, name, clocking), analysis)
    differences = report_differences(ours.report(), theirs["report"])
    assert not differences, "\n".join(differences)


@pytest.mark.parametrize("clocking", list(CLOCKINGS))
@pytest.mark.parametrize("name", CLOCKED_LATCHES)
def test_clocked_latch_under_clock_latency_is_refused(tmp_path, name, clocking):
    liberties, verilog, top, sdc, spef = clocked(tmp_path, name, clocking)
    design = load_design(liberties, verilog, top, sdc, spef, "lumped")
    with pytest.raises(TimingError, match="clocked latch under a propagated clock, clock latency or uncertainty"):
        analyse(design, "max")


@pytest.mark.parametrize("name", CLOCKED_LATCHES)
def test_clocked_latch_under_uncertainty_is_refused(tmp_path, name):
    liberties, verilog, top, sdc, spef = files(name)
    changed = tmp_path / f"{name}.sdc"
    changed.write_text(sdc.read_text() + "\n" + "\n".join(UNCERTAINTY_ONLY) + "\n")
    design = load_design(liberties, verilog, top, changed, spef, "lumped")
    with pytest.raises(TimingError, match="clocked latch under a propagated clock, clock latency or uncertainty"):
        analyse(design, "max")
