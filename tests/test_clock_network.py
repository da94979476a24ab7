"""Propagated clocks, latency, uncertainty and pessimism removal, by rule and against OpenSTA."""

import copy
import functools
import os
from pathlib import Path

import pytest

from basalt_arrival.errors import DesignError, TimingError
from basalt_arrival.reference.compare import compare_timing, format_mismatches
from basalt_arrival.reference.opensta import run_opensta
from basalt_arrival.timing.analysis import analyse, load_design
from basalt_arrival.timing.clocks import EARLY, LATE, ClockArrival, ClockNetwork
from timing_helpers import report_differences

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CASE = Path(__file__).parent / "cases" / "clock_tree"
PS = 1e-12
BOUND = 0.5e-12


# rules on a made-up network
#
#   pin 0 (source) -> 1 (shared buffer) -> 2 (launch register)
#                                      \-> 3 (inverter) -> 4 (capture register)
#                                                      \-> 5 (second capture register)

class _Clock:
    def __init__(self, sources):
        self.sources = sources


def _network(late: dict, early: dict, levels=(0, 1, 2, 2, 3, 3)) -> ClockNetwork:
    """late and early map (pin, edge) to (time in ps, previous (pin, edge) or None)."""
    network = ClockNetwork.__new__(ClockNetwork)
    network.propagated = {"clk"}
    network.clocks = {"clk": _Clock(["clk"])}
    network._levels = list(levels)
    network._arrivals = {}
    for side, table in ((LATE, late), (EARLY, early)):
        arrivals = [None] * len(levels)
        for (pin, edge), (time, previous) in table.items():
            at_pin = arrivals[pin] or {"rise": {}, "fall": {}}
            at_pin[edge][("clk", "rise")] = ClockArrival(time * PS, previous)
            arrivals[pin] = at_pin
        network._arrivals[side] = arrivals
    return network


def _tree(shared_rise, shared_fall, inverter_rise=(500.0, 460.0), inverter_fall=(520.0, 470.0)):
    """Late and early tables with the shared pin's (late, early) pairs given."""
    late = {
        (0, "rise"): (0.0, None), (0, "fall"): (0.0, None),
        (1, "rise"): (shared_rise[0], (0, "rise")), (1, "fall"): (shared_fall[0], (0, "fall")),
        (2, "rise"): (shared_rise[0] + 10, (1, "rise")), (2, "fall"): (shared_fall[0] + 10, (1, "fall")),
        (3, "rise"): (inverter_rise[0], (1, "fall")), (3, "fall"): (inverter_fall[0], (1, "rise")),
        (4, "rise"): (inverter_rise[0] + 10, (3, "rise")), (4, "fall"): (inverter_fall[0] + 10, (3, "fall")),
        (5, "rise"): (inverter_rise[0] + 20, (3, "rise")), (5, "fall"): (inverter_fall[0] + 20, (3, "fall")),
    }
    early = {
        (0, "rise"): (0.0, None), (0, "fall"): (0.0, None),
        (1, "rise"): (shared_rise[1], (0, "rise")), (1, "fall"): (shared_fall[1], (0, "fall")),
        (2, "rise"): (shared_rise[1] + 9, (1, "rise")), (2, "fall"): (shared_fall[1] + 9, (1, "fall")),
        (3, "rise"): (inverter_rise[1], (1, "fall")), (3, "fall"): (inverter_fall[1], (1, "rise")),
        (4, "rise"): (inverter_rise[1] + 9, (3, "rise")), (4, "fall"): (inverter_fall[1] + 9, (3, "fall")),
        (5, "rise"): (inverter_rise[1] + 18, (3, "rise")), (5, "fall"): (inverter_fall[1] + 18, (3, "fall")),
    }
    return late, early


def _credit(network, launch, capture, analysis="max") -> float:
    return network.pessimism((*launch, "clk", "rise"), (*capture, "clk", "rise"), analysis) / PS


@pytest.mark.parametrize("rise, fall, same_rise, same_fall, mixed", [
    ((400.0, 350.0), (300.0, 280.0), 50.0, 20.0, 20.0),
    ((300.0, 280.0), (400.0, 350.0), 20.0, 50.0, 20.0),
])
def test_same_edge_takes_its_difference_opposite_edges_the_smaller(rise, fall, same_rise, same_fall, mixed):
    network = _network(*_tree(rise, fall))
    assert _credit(network, (2, "rise"), (4, "fall")) == pytest.approx(same_rise)
    assert _credit(network, (2, "fall"), (4, "rise")) == pytest.approx(same_fall)
    # launch rise meets capture fall at the shared pin, and the other way round
    assert _credit(network, (2, "rise"), (4, "rise")) == pytest.approx(mixed)
    assert _credit(network, (2, "fall"), (4, "fall")) == pytest.approx(mixed)


def test_credit_is_late_minus_early_at_the_last_shared_pin():
    # registers 4 and 5 share the inverter output, later than the buffer
    network = _network(*_tree((400.0, 350.0), (300.0, 280.0), inverter_rise=(500.0, 470.0)))
    assert _credit(network, (4, "rise"), (5, "rise")) == pytest.approx(30.0)
    assert _credit(network, (5, "rise"), (4, "rise")) == pytest.approx(30.0)


def test_early_later_than_late_still_credits_the_difference():
    # OpenSTA takes the size of the difference
    network = _network(*_tree((350.0, 400.0), (300.0, 280.0)))
    assert _credit(network, (2, "rise"), (4, "fall")) == pytest.approx(50.0)


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_launch_and_capture_paths_follow_their_own_side(analysis):
    # the late path of register 2 runs through the shared pin and its early path does not
    late, early = _tree((400.0, 350.0), (300.0, 280.0))
    early[(2, "rise")] = (5.0, (0, "rise"))
    network = _network(late, early)
    credit = _credit(network, (2, "rise"), (4, "fall"), analysis)
    # set-up launches late and meets the capture path at pin 1; hold launches early and meets it at the source
    assert credit == pytest.approx(50.0 if analysis == "max" else 0.0)


def test_no_credit_for_ideal_clocks_or_unclocked_launches():
    network = _network(*_tree((400.0, 350.0), (300.0, 280.0)))
    assert network.pessimism(None, (4, "fall", "clk", "rise"), "max") == 0.0
    network.propagated = set()
    assert _credit(network, (2, "rise"), (4, "fall")) == 0.0


# the clock-tree case

@functools.cache
def _design(sdc: str):
    return load_design([KIT], CASE / "design.v", "clock_tree", CASE / sdc, CASE / "design.spef", "lumped")


@functools.cache
def _timed(sdc: str, analysis: str):
    ours = analyse(_design(sdc), analysis, None, (), None, 100)
    theirs = run_opensta(KIT, CASE / "design.v", "clock_tree", CASE / sdc, spef=CASE / "design.spef",
                         analysis=analysis, paths=100)
    return ours, theirs


# propagated and ideal; then latency and uncertainty by edge and between edges
SDCS = ["constraints.sdc", "ideal.sdc", "latency_propagated.sdc", "latency_ideal.sdc"]


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("sdc", SDCS)
def test_clock_tree_equals_opensta(sdc, analysis):
    ours, theirs = _timed(sdc, analysis)
    assert len(theirs["checks"]) >= 14, "OpenSTA found fewer paths than the case holds"
    mismatches = compare_timing(ours.json(), theirs, BOUND, ("basalt-arrival", "OpenSTA"))
    assert not mismatches, format_mismatches(mismatches)


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("sdc", SDCS)
def test_clock_tree_report_equals_opensta_line_for_line(sdc, analysis):
    ours, theirs = _timed(sdc, analysis)
    differences = report_differences(ours.report(), theirs["report"])
    assert not differences, "\n".join(differences)


def _path(sdc, analysis, endpoint):
    ours, _ = _timed(sdc, analysis)
    return next(path for path in ours.paths if path.endpoint == endpoint)


# figures of the clock-tree case's README, from OpenSTA
CREDITS = [
    ("r2/D", "r1/CLK", 55.7),   # rise and rise at cb/X
    ("f1/D", "r2/CLK", 51.8),   # rise and fall at cb/X
    ("r4/D", "f2/CLK", 51.8),   # fall and rise at cb/X
    ("n1/D", "f2/CLK", 60.7),   # rise and fall at ci/Y
    ("n2/D", "n1/CLK_N", 64.2),  # fall and fall at ci/Y
]


# no min path runs through the latch, as in OpenSTA
@pytest.mark.parametrize("endpoint, launch, credit_ps, analysis",
                         [(*credit, analysis) for credit in CREDITS for analysis in ("max", "min")]
                         + [("r5/D", "g2/CLK", 0.0, "max")])
def test_clock_tree_credits(endpoint, launch, credit_ps, analysis):
    path = _path("constraints.sdc", analysis, endpoint)
    assert path.startpoint == launch
    assert path.pessimism / PS == pytest.approx(credit_ps, abs=0.05)


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_ideal_clock_tree_has_no_credit(analysis):
    ours, _ = _timed("ideal.sdc", analysis)
    assert ours.paths
    assert all(path.pessimism == 0.0 for path in ours.paths)


def test_gate_merges_enable_slew_into_the_clock():
    ours, _ = _timed("constraints.sdc", "max")
    pins = ours.json()["pins"]
    gated, twin = pins["g1/CLK"]["max"]["rise"]["slew"], pins["h1/CLK"]["max"]["rise"]["slew"]
    # 104.3 ps with the 1.5 ns enable against 87.9 ps with 0.05 ns (README of the case)
    assert gated / PS == pytest.approx(104.3, abs=0.1)
    assert twin / PS == pytest.approx(87.9, abs=0.1)


def test_a_credit_past_the_bound_is_caught():
    ours, theirs = _timed("constraints.sdc", "max")
    changed = copy.deepcopy(ours.json())
    check = next(check for check in changed["checks"] if check["endpoint"] == "r2/D")
    check["slack"] += 0.51 * PS
    assert [(mismatch.endpoint, mismatch.kind) for mismatch in compare_timing(changed, theirs, BOUND)] == [
        ("r2/D", "slack")]


# refused input

def test_clock_net_missing_from_spef(tmp_path):
    text = (CASE / "design.spef").read_text()
    start = text.index("*D_NET clk_root ")
    end = text.index("*END", start) + len("*END")
    spef = tmp_path / "missing.spef"
    spef.write_text(text[:start] + text[end:])
    with pytest.raises(DesignError, match=r"missing\.spef, line \d+: net clk_root .* missing from the SPEF"):
        load_design([KIT], CASE / "design.v", "clock_tree", CASE / "constraints.sdc", spef, "lumped")


@pytest.mark.parametrize("line, message", [
    ("set_propagated_clock [get_clocks nosuch]", "nosuch"),
    ("set_clock_latency -early 0.1 [get_clocks clk]", "-source"),
])
def test_refused_clock_commands_name_file_and_line(tmp_path, line, message):
    sdc = tmp_path / "refused.sdc"
    sdc.write_text((CASE / "constraints.sdc").read_text() + line + "\n")
    lines = sdc.read_text().count("\n")
    with pytest.raises(DesignError, match=rf"refused\.sdc, line {lines}: .*{message}"):
        load_design([KIT], CASE / "design.v", "clock_tree", sdc, CASE / "design.spef", "lumped")


def test_propagated_pin_inside_the_network_is_refused(tmp_path):
    sdc = tmp_path / "inner.sdc"
    sdc.write_text((CASE / "ideal.sdc").read_text() + "set_propagated_clock [get_pins cb/X]\n")
    design = load_design([KIT], CASE / "design.v", "clock_tree", sdc, CASE / "design.spef", "lumped")
    lines = sdc.read_text().count("\n")
    with pytest.raises(TimingError, match=rf"inner\.sdc, line {lines}: set_propagated_clock on cb/X"):
        analyse(design, "max")
