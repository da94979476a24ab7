import pytest

from basalt_arrival.design.sdc import Constraints, PortDelay
from basalt_arrival.errors import TimingError
from basalt_arrival.timing import graph as graph_module
from basalt_arrival.timing.arrival import propagate_arrivals
from basalt_arrival.timing.paths import find_path_ends
from basalt_arrival.timing.rails import Side, transfer
from timing_helpers import NS, PF, both, clock, input_delay, libraries, netlist, timed

# nand2 tables, linear in slew s (ns) and load c (pF):
#   A rise to Y fall: delay 0.04 + 0.2 s + 9 c, slew 0.02 + 0.5 s + 18 c
#   B rise to Y fall: delay 0.06 + 0.2 s + 9 c, slew 0.04 + 0.5 s + 18 c
# y carries 0.005 pF, so 9 c = 0.045 and 18 c = 0.09


def merge_design(a_delay, a_slew, b_delay, b_slew):
    design = netlist({"a": "input", "b": "input", "y": "output"}, [("g", "nand2", {"A": "a", "B": "b", "Y": "y"})])
    constraints = Constraints(
        clocks={"clk": clock(sources=())},
        input_delays={},
        input_transitions={"a": both(a_slew * NS), "b": both(b_slew * NS)},
        port_loads={"y": {"min": 0.005 * PF, "max": 0.005 * PF}},
        output_delays={"y": [PortDelay("y", "clk", False, both(0.0), None)]},
    )
    if a_delay is not None:
        constraints.input_delays["a"] = [input_delay("a", a_delay)]
    if b_delay is not None:
        constraints.input_delays["b"] = [input_delay("b", b_delay)]
    return design, constraints


def fall_at_y(design, constraints, analysis):
    graph, delays = timed(design, constraints)
    arrivals = propagate_arrivals(graph, delays, constraints, analysis)
    y = graph.pin("g/Y")
    times = [arrival.time for arrival in arrivals[y]["fall"].values()]
    return times, delays.slews[analysis][y]["fall"]


# A later and B slower: via A 0.2 + 0.04 + 0.2 * 0.1 + 0.045 = 0.305, slew 0.02 + 0.05 + 0.09 = 0.16
#                       via B 0.05 + 0.06 + 0.2 * 0.5 + 0.045 = 0.255, slew 0.04 + 0.25 + 0.09 = 0.38
# B later and A slower: via A 0.05 + 0.04 + 0.1 + 0.045 = 0.235, slew 0.02 + 0.25 + 0.09 = 0.36
#                       via B 0.2 + 0.06 + 0.02 + 0.045 = 0.325, slew 0.04 + 0.05 + 0.09 = 0.18
MERGES = [
    ((0.2, 0.1, 0.05, 0.5), "max", 0.305, 0.38),
    ((0.2, 0.1, 0.05, 0.5), "min", 0.255, 0.16),
    ((0.05, 0.5, 0.2, 0.1), "max", 0.325, 0.36),
    ((0.05, 0.5, 0.2, 0.1), "min", 0.235, 0.18),
]


@pytest.mark.parametrize("inputs, analysis, arrival, slew", MERGES)
def test_merge_keeps_latest_or_earliest_and_largest_or_smallest_slew(inputs, analysis, arrival, slew):
    times, merged = fall_at_y(*merge_design(*inputs), analysis)
    assert times == [pytest.approx(arrival * NS, abs=1e-16)]
    assert merged == pytest.approx(slew * NS, abs=1e-16)


def test_slew_travels_without_an_arrival():
    # b has a transition and no input delay: its slew still wins at Y, its arrival is absent
    design, constraints = merge_design(0.2, 0.1, None, 0.5)
    graph, delays = timed(design, constraints)
    arrivals = propagate_arrivals(graph, delays, constraints, "max")
    assert arrivals[graph.pin("b")] is None
    assert delays.slews["max"][graph.pin("b")]["rise"] == pytest.approx(0.5 * NS)
    times, slew = fall_at_y(design, constraints, "max")
    assert times == [pytest.approx(0.305 * NS)]
    assert slew == pytest.approx(0.38 * NS)


def test_through_finds_the_path_a_later_side_input_hides():
    # Y rising is the worse edge: via A 0.05 + 0.05 + 0.3 * 0.5 + 12 * 0.005 = 0.31,
    # via B 0.2 + 0.07 + 0.3 * 0.1 + 0.06 = 0.36, so B sets the stored arrival
    design, constraints = merge_design(0.05, 0.5, 0.2, 0.1)
    graph, delays = timed(design, constraints)
    worst = find_path_ends(graph, delays, propagate_arrivals(graph, delays, constraints, "max"), constraints, "max")
    assert worst[0].startpoint == "b"
    through = (graph.pin("g/A"),)
    restricted = propagate_arrivals(graph, delays, constraints, "max", throughs=through)
    ends = find_path_ends(graph, delays, restricted, constraints, "max", stages=1)
    assert ends[0].startpoint == "a"
    assert ends[0].data_arrival_time == pytest.approx(0.31 * NS)
    assert worst[0].data_arrival_time == pytest.approx(0.36 * NS)
    # merged rise slew at Y: via A 0.03 + 0.6 * 0.5 + 25 * 0.005 = 0.455, via B 0.235
    assert ends[0].points[-1].slew == pytest.approx(0.455 * NS)


def test_combinational_loop_names_its_pins():
    design = netlist({}, [
        ("u1", "inv", {"A": "n2", "Y": "n1"}),
        ("u2", "inv", {"A": "n1", "Y": "n2"}),
    ])
    with pytest.raises(TimingError, match=r"combinational loop through .*u1/A.*u1/Y|combinational loop through .*u2/A.*u2/Y"):
        graph_module.build_graph(design, libraries())


def test_setup_and_hold_from_the_check_tables():
    # clock transition 0.2, d arrives at 0.3 with 0.4 slew, q unloaded
    design = netlist({"clk": "input", "d": "input"}, [("f1", "dff", {"CLK": "clk", "D": "d", "Q": "q"})])
    constraints = Constraints(
        clocks={"clk": clock(transition=0.2)},
        input_delays={"d": [input_delay("d", 0.3)]},
        input_transitions={"d": both(0.4 * NS)},
    )
    graph, delays = timed(design, constraints)
    setup = find_path_ends(graph, delays, propagate_arrivals(graph, delays, constraints, "max"), constraints, "max")
    # setup rise 0.10 + 0.05 * 0.2 + 0.20 * 0.4 = 0.19, required 1 - 0.19 = 0.81, slack 0.51
    assert setup[0].required_time == pytest.approx(0.81 * NS)
    assert setup[0].slack == pytest.approx(0.51 * NS)
    hold = find_path_ends(graph, delays, propagate_arrivals(graph, delays, constraints, "min"), constraints, "min")
    # hold rise -0.02 + 0.02 * 0.2 - 0.05 * 0.4 = -0.036, slack 0.3 + 0.036 = 0.336
    assert hold[0].required_time == pytest.approx(-0.036 * NS)
    assert hold[0].slack == pytest.approx(0.336 * NS)


def test_clock_to_q_and_late_derate():
    design = netlist({"clk": "input"}, [("f1", "dff", {"CLK": "clk", "D": "q", "Q": "q"})])
    constraints = Constraints(clocks={"clk": clock(transition=0.2)})
    graph, delays = timed(design, constraints)
    q = graph.pin("f1/Q")
    # Q carries D's 0.0017 pF: rise 0.30 + 0.1 * 0.2 + 10 * 0.0017 = 0.337
    plain = propagate_arrivals(graph, delays, constraints, "max")
    assert [entry.time for entry in plain[q]["rise"].values()] == [pytest.approx(0.337 * NS)]
    constraints.derates = {("cell_delay", "data", "rise", "late"): 1.1}
    derated = propagate_arrivals(graph, delays, constraints, "max")
    assert [entry.time for entry in derated[q]["rise"].values()] == [pytest.approx(1.1 * 0.337 * NS)]
    early = propagate_arrivals(graph, delays, constraints, "min")
    assert [entry.time for entry in early[q]["rise"].values()] == [pytest.approx(0.337 * NS)]


def test_kapwr_driver_crosses_at_the_receiver_threshold():
    # kbuf on KAPWR (1.5 V) into buf on VPWR (1.8 V)
    design = netlist({"a": "input", "y": "output"}, [
        ("k", "kbuf", {"A": "a", "X": "n"}),
        ("b1", "buffer", {"A": "n", "X": "y"}),
    ])
    constraints = Constraints(
        clocks={"clk": clock(sources=())},
        input_delays={"a": [input_delay("a", 0.0)]},
        input_transitions={"a": both(0.1 * NS)},
    )
    graph, delays = timed(design, constraints)
    arrivals = propagate_arrivals(graph, delays, constraints, "max")
    receiver = graph.pin("b1/A")
    # k/X rise slew 0.02 + 0.5 * 0.1 + 20 * 0.0021 = 0.112; ramp rate 0.6 * 1.5 V / 0.112 ns
    # 0.9 V is reached 0.15 V after 0.75 V: 0.112 / 6 later; slew 0.6 * 1.8 / rate = 1.2 * 0.112
    assert delays.slews["max"][receiver]["rise"] == pytest.approx(1.2 * 0.112 * NS)
    # delay 0.1 + 0.2 * 0.1 + 10 * 0.0021 = 0.141
    rise = [entry.time for entry in arrivals[receiver]["rise"].values()]
    assert rise == [pytest.approx((0.141 + 0.112 / 6) * NS)]
    # falling: 0.9 V comes before 0.75 V; k/X fall slew 0.01 + 0.4 * 0.1 + 15 * 0.0019 = 0.0785
    # delay 0.08 + 0.1 * 0.1 + 8 * 0.0019 = 0.1052
    fall = [entry.time for entry in arrivals[receiver]["fall"].values()]
    assert fall == [pytest.approx((0.1052 - 0.0785 / 6) * NS)]
    assert delays.slews["max"][receiver]["fall"] == pytest.approx(1.2 * 0.0785 * NS)


def test_rail_transfer_refuses_a_driver_below_the_receiver_slew_threshold():
    low = Side(1.2, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)
    high = Side(1.8, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)
    # 80% of 1.8 V is 1.44 V, above a 1.2 V rail
    with pytest.raises(TimingError, match="never reaches"):
        transfer(50e-12, "rise", low, high)
    # same rail and thresholds: no shift
    assert transfer(50e-12, "rise", high, high) == (pytest.approx(0.0), pytest.approx(50e-12))


def test_off_grid_and_over_limit_lookups_are_listed_by_pin():
    design, constraints = merge_design(0.2, 0.1, 0.05, 0.5)
    # 0.025 pF: past the 0.01 pF grid and the 0.02 pF max_capacitance
    constraints.port_loads["y"] = {"min": 0.025 * PF, "max": 0.025 * PF}
    graph, delays = timed(design, constraints)
    found = [(lookup.pin, lookup.what) for lookup in delays.lookups]
    assert ("g/Y", "total_output_net_capacitance 25.00 fF off the grid 0.00 fF to 10.00 fF (nand2 A->Y, nand2 B->Y)") in found
    assert ("g/Y", "load 25.00 fF above max_capacitance 20.00 fF") in found


def test_three_state_enable_arc_times_the_output():
    # Z rises from EN at 0.2 + 0.2 s + 10 c: s 0.5, c 0.005 gives 0.35; from A at 0.1 + 0.1 + 0.05 = 0.25
    design = netlist({"a": "input", "en": "input", "z": "output"}, [("t", "tbuf", {"A": "a", "EN": "en", "Z": "z"})])
    constraints = Constraints(
        clocks={"clk": clock(sources=())},
        input_delays={"a": [input_delay("a", 0.0)], "en": [input_delay("en", 0.0)]},
        input_transitions={"a": both(0.5 * NS), "en": both(0.5 * NS)},
        port_loads={"z": {"min": 0.005 * PF, "max": 0.005 * PF}},
    )
    graph, delays = timed(design, constraints)
    z = graph.pin("t/Z")
    late = propagate_arrivals(graph, delays, constraints, "max")[z]["rise"]
    early = propagate_arrivals(graph, delays, constraints, "min")[z]["rise"]
    assert [entry.time for entry in late.values()] == [pytest.approx(0.35 * NS)]
    assert [entry.time for entry in early.values()] == [pytest.approx(0.25 * NS)]


# xorgate A to X: when !B positive unate, delay 0.1 + 0.2 s + 10 c; when B negative unate, 0.3 + 0.2 s + 10 c
@pytest.mark.parametrize("b_value, out_edge, delay", [("0", "rise", 0.1 + 0.02), ("1", "fall", 0.3 + 0.02)])
def test_when_condition_under_a_constant_side_input(b_value, out_edge, delay):
    # a rises with a 0.1 ns slew at 0; X unloaded
    design = netlist({"a": "input", "b": "input", "x": "output"}, [("g", "xorgate", {"A": "a", "B": "b", "X": "x"})])
    constraints = Constraints(
        clocks={"clk": clock(sources=())},
        input_delays={"a": [PortDelay("a", "clk", False, {("rise", "max"): 0.0}, None)]},
        input_transitions={"a": both(0.1 * NS)},
        case_analysis={"b": b_value},
    )
    graph, delays = timed(design, constraints)
    at_x = propagate_arrivals(graph, delays, constraints, "max")[graph.pin("g/X")]
    other = "fall" if out_edge == "rise" else "rise"
    assert [entry.time for entry in at_x[out_edge].values()] == [pytest.approx(delay * NS)]
    assert not at_x[other]


@pytest.mark.parametrize("edge, y_edge", [("rise", "fall"), ("fall", "rise")])
def test_case_analysis_edge_lets_one_edge_through(edge, y_edge):
    # a may only rise (or only fall); through the inverting nand Y then only falls (or rises)
    design, constraints = merge_design(0.2, 0.1, None, 0.5)
    constraints.case_analysis = {"a": edge}
    graph, delays = timed(design, constraints)
    arrivals = propagate_arrivals(graph, delays, constraints, "max")
    at_a, at_y = arrivals[graph.pin("a")], arrivals[graph.pin("g/Y")]
    assert at_a[edge] and not at_a[y_edge]
    assert at_y[y_edge] and not at_y[edge]


def candidate(slack, arrival):
    from basalt_arrival.timing.arrival import Arrival
    from basalt_arrival.timing.paths import _Candidate
    return _Candidate(slack * NS, "rise", ("clk", "rise", 0), Arrival(arrival * NS), 0.0, "clk", "rise", 0.0,
                      "setup", 0.0, "clk")


@pytest.mark.parametrize("analysis, first, second, expected", [
    # smaller slack wins, in both orders
    ("max", (0.1, 0.5), (0.2, 0.9), 0),
    ("max", (0.2, 0.9), (0.1, 0.5), 1),
    # equal slack, as a latch borrowing to zero: later arrival for max, earlier for min, in both orders
    ("max", (0.0, 0.3), (0.0, 0.4), 1),
    ("max", (0.0, 0.4), (0.0, 0.3), 0),
    ("min", (0.0, 0.3), (0.0, 0.4), 0),
    ("min", (0.0, 0.4), (0.0, 0.3), 1),
])
def test_worst_path_choice(analysis, first, second, expected):
    from basalt_arrival.timing.paths import _worse
    entries = [candidate(*first), candidate(*second)]
    worst = None
    for entry in entries:
        if _worse(entry, worst, analysis):
            worst = entry
    assert worst is entries[expected]


def test_when_naming_a_pin_the_cell_lacks_fails(tmp_path):
    from basalt_arrival.liberty.reader import read_liberty
    from basalt_arrival.timing.library import Libraries
    from timing_helpers import CELLS
    broken = tmp_path / "cells.lib"
    broken.write_text(CELLS.read_text().replace('when : "!B";', 'when : "!Q";'))
    with pytest.raises(TimingError, match=r"cells\.lib: cell xorgate, pin X, timing from A: when '!Q' names Q"):
        Libraries([read_liberty(broken)]).cell("xorgate")
