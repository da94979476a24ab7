import re
from itertools import product
from pathlib import Path

import pytest

from basalt_arrival.design.netlist import Instance, Net, Netlist, Port
from basalt_arrival.design.sdc import DrivingCell, read_sdc
from basalt_arrival.errors import DesignError

CASES = Path(__file__).parent / "cases" / "sdc"
BAD = CASES / "bad"

NS = 1e-9
PF = 1e-12
ALL = [("rise", "min"), ("rise", "max"), ("fall", "min"), ("fall", "max")]

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand2_1"
FULL_ADDER = "sky130_fd_sc_hd__fa_1"
CELLS = {
    INV: {"A": "input", "Y": "output"},
    NAND: {"A": "input", "B": "input", "Y": "output"},
    FULL_ADDER: {"A": "input", "B": "input", "CIN": "input", "COUT": "output", "SUM": "output"},
    "sky130_fd_sc_hd__dfxtp_1": {"CLK": "input", "D": "input", "Q": "output"},
}


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def every(value):
    return {key: value for key in ALL}


def keys(*groups):
    return set(product(*groups))


RISE_FALL = ("rise", "fall")
MIN_MAX = ("min", "max")
EARLY_LATE = ("early", "late")
SETUP_HOLD = ("setup", "hold")


@pytest.fixture
def netlist():
    design = Netlist("top", Path("top.v"))
    for name, direction in [
        ("a", "input"), ("b", "input"), ("c", "input"), ("en", "input"),
        ("clk", "input"), ("clk2", "input"), ("d[0]", "input"), ("d[1]", "input"),
        ("y", "output"), ("z", "output"), ("io", "inout"),
    ]:
        design.ports[name] = Port(name, direction, name)
        design.nets[name] = Net(name)
    for name, cell, pins in [
        ("u1", NAND, {"A": "a", "B": "b", "Y": "n1"}),
        ("r1", "sky130_fd_sc_hd__dfxtp_1", {"CLK": "clk", "D": "n1", "Q": "y"}),
        ("u2", INV, {"A": "d[0]", "Y": "z"}),
        ("u3", NAND, {"A": "d[1]", "B": "c", "Y": "n2"}),
    ]:
        design.instances[name] = Instance(name, cell, pins)
    design.nets["n1"] = Net("n1")
    design.nets["n2"] = Net("n2")
    design.aliases["core/n1"] = "n1"
    return design


def read(name, netlist, **units):
    return read_sdc(CASES / name, netlist, CELLS, **units)


def fails(path, netlist, line, message):
    with pytest.raises(DesignError) as caught:
        read_sdc(path, netlist, CELLS)
    expected = re.escape(f"{path}, line {line}: ") + message
    assert re.fullmatch(expected, str(caught.value)), str(caught.value)


# clocks

def test_clocks(netlist):
    clocks = read("clocks.sdc", netlist).clocks
    assert list(clocks) == ["core", "clk2", "virt", "gated", "fast"]

    core = clocks["core"]
    # default waveform: 0 and 10 / 2
    assert (core.period, core.waveform, core.sources) == (approx(10 * NS), (0.0, approx(5 * NS)), ["clk"])
    # named after its source
    clk2 = clocks["clk2"]
    assert (clk2.period, clk2.waveform, clk2.sources) == (approx(4 * NS), (approx(1 * NS), approx(3 * NS)), ["clk2"])
    assert clocks["virt"].sources == [] and clocks["virt"].virtual
    assert clocks["gated"].sources == ["r1/CLK"]
    # -add leaves core on clk
    assert clocks["fast"].sources == ["clk"] and clocks["core"].sources == ["clk"]


def test_clock_transition(netlist):
    clocks = read("clocks.sdc", netlist).clocks
    assert clocks["core"].transition == approx(every(0.1 * NS))
    assert clocks["fast"].transition == approx({
        ("rise", "min"): 0.2 * NS, ("rise", "max"): 0.2 * NS, ("fall", "max"): 0.3 * NS,
    })
    assert clocks["clk2"].transition == approx({("rise", "min"): 0.05 * NS, ("fall", "min"): 0.05 * NS})
    assert clocks["virt"].transition == {}


def test_clock_replacement(netlist):
    constraints = read("clock_replace.sdc", netlist)
    clocks = constraints.clocks
    assert list(clocks) == ["main", "side", "takeover"]
    assert clocks["side"].sources == ["clk2"]
    assert clocks["main"].sources == ["clk"]
    assert clocks["main"].period == approx(12 * NS)
    assert clocks["main"].transition == approx(every(0.1 * NS))
    assert "a" not in constraints.input_delays


# clock network

def test_propagated_clocks_and_pins(netlist):
    constraints = read("clock_network.sdc", netlist)
    clocks = constraints.clocks
    assert [clocks[name].propagated for name in ["clk", "clk2", "virt"]] == [True, False, False]
    # the port clk2 is propagated, its clock is not
    assert set(constraints.propagated_pins) == {"clk2", "r1/CLK", "u1/Y"}


def test_source_latency_four_values(netlist):
    # OpenSTA 3.1.0 keeps all four (write_sdc prints four lines); report_checks
    # reads late max for the late clock path and early min for the early one
    assert read("clock_network.sdc", netlist).clocks["clk"].source_latency == approx({
        **{(edge, "min", "early"): 0.11 * NS for edge in RISE_FALL},
        **{(edge, "min", "late"): 0.22 * NS for edge in RISE_FALL},
        **{(edge, "max", "early"): 0.35 * NS for edge in RISE_FALL},
        **{(edge, "max", "late"): 0.47 * NS for edge in RISE_FALL},
    })


def test_network_latency(netlist):
    clocks = read("clock_network.sdc", netlist).clocks
    assert clocks["clk2"].network_latency == approx({
        ("rise", "max"): 0.3 * NS, ("rise", "min"): 0.1 * NS, ("fall", "min"): 0.1 * NS,
    })
    assert clocks["clk2"].source_latency == {}
    assert clocks["clk"].network_latency == {}
    # negative, as OpenSTA takes it
    assert clocks["virt"].source_latency == approx(
        {key: -0.05 * NS for key in keys(RISE_FALL, MIN_MAX, EARLY_LATE)})


def test_clock_uncertainty(netlist):
    constraints = read("clock_network.sdc", netlist)
    clocks = constraints.clocks
    assert clocks["clk"].uncertainty == approx({"setup": 0.2 * NS, "hold": 0.04 * NS})
    assert clocks["clk2"].uncertainty == approx({"setup": 0.15 * NS, "hold": 0.15 * NS})
    assert clocks["virt"].uncertainty == approx({"setup": 0.15 * NS, "hold": 0.15 * NS})
    assert constraints.clock_uncertainties == approx({
        **{("clk", from_edge, "clk2", to_edge, "setup"): 0.3 * NS
           for from_edge in RISE_FALL for to_edge in RISE_FALL},
        **{("clk2", "rise", "clk", "fall", check): 0.25 * NS for check in SETUP_HOLD},
    })
    assert constraints.warnings == []


def read_text(tmp_path, netlist, text):
    path = tmp_path / "clock_network.sdc"
    path.write_text(PREAMBLE + "create_clock -name fast -period 4 [get_ports clk2]\n" + text)
    return read_sdc(path, netlist, CELLS)


LATENCY_KEYS = [
    ("", keys(RISE_FALL, MIN_MAX)),
    ("-rise", keys(["rise"], MIN_MAX)),
    ("-fall", keys(["fall"], MIN_MAX)),
    ("-rise -fall", keys(RISE_FALL, MIN_MAX)),
    ("-min", keys(RISE_FALL, ["min"])),
    ("-max", keys(RISE_FALL, ["max"])),
    ("-fall -max", {("fall", "max")}),
]

SOURCE_LATENCY_KEYS = [
    ("", keys(RISE_FALL, MIN_MAX, EARLY_LATE)),
    ("-min", keys(RISE_FALL, ["min"], EARLY_LATE)),
    ("-max", keys(RISE_FALL, ["max"], EARLY_LATE)),
    ("-early", keys(RISE_FALL, MIN_MAX, ["early"])),
    ("-late -rise", keys(["rise"], MIN_MAX, ["late"])),
    ("-fall -max -late", {("fall", "max", "late")}),
]


@pytest.mark.parametrize("options, expected", LATENCY_KEYS, ids=[options for options, _ in LATENCY_KEYS])
def test_network_latency_keys(netlist, tmp_path, options, expected):
    clock = read_text(tmp_path, netlist, f"set_clock_latency {options} 0.3 clk\n").clocks["clk"]
    assert clock.network_latency == approx(dict.fromkeys(expected, 0.3 * NS))
    assert clock.source_latency == {}


@pytest.mark.parametrize("options, expected", SOURCE_LATENCY_KEYS,
                         ids=[options for options, _ in SOURCE_LATENCY_KEYS])
def test_source_latency_keys(netlist, tmp_path, options, expected):
    clock = read_text(tmp_path, netlist, f"set_clock_latency -source {options} 0.3 clk\n").clocks["clk"]
    assert clock.source_latency == approx(dict.fromkeys(expected, 0.3 * NS))
    assert clock.network_latency == {}


def test_network_latency_later_command_wins(netlist, tmp_path):
    # the later command overwrites only the keys it names
    first = read_text(tmp_path, netlist, "set_clock_latency -max 0.2 clk\nset_clock_latency 0.1 clk\n")
    assert first.clocks["clk"].network_latency == approx(every(0.1 * NS))
    second = read_text(tmp_path, netlist, "set_clock_latency 0.1 clk\nset_clock_latency -max 0.2 clk\n")
    assert second.clocks["clk"].network_latency == approx({
        ("rise", "min"): 0.1 * NS, ("fall", "min"): 0.1 * NS, ("rise", "max"): 0.2 * NS, ("fall", "max"): 0.2 * NS,
    })


def test_source_latency_min_and_early_share_one_value(netlist, tmp_path):
    # -min sets early and late min, -early sets early min and max; early min is
    # the later one's, as OpenSTA's write_sdc shows in both orders
    min_first = read_text(tmp_path, netlist,
                          "set_clock_latency -source -min 0.13 clk\nset_clock_latency -source -early 0.29 clk\n")
    assert min_first.clocks["clk"].source_latency == approx({
        **{(edge, "min", "early"): 0.29 * NS for edge in RISE_FALL},
        **{(edge, "max", "early"): 0.29 * NS for edge in RISE_FALL},
        **{(edge, "min", "late"): 0.13 * NS for edge in RISE_FALL},
    })
    early_first = read_text(tmp_path, netlist,
                            "set_clock_latency -source -early 0.29 clk\nset_clock_latency -source -min 0.13 clk\n")
    assert early_first.clocks["clk"].source_latency == approx({
        **{(edge, "min", "early"): 0.13 * NS for edge in RISE_FALL},
        **{(edge, "max", "early"): 0.29 * NS for edge in RISE_FALL},
        **{(edge, "min", "late"): 0.13 * NS for edge in RISE_FALL},
    })


def test_negative_latency_and_uncertainty(netlist, tmp_path):
    # OpenSTA 3.1.0 takes them and times with them as given
    constraints = read_text(tmp_path, netlist, "\n".join([
        "set_clock_latency -max -0.25 clk",
        "set_clock_latency -source -late -0.05 clk",
        "set_clock_uncertainty -0.07 clk",
        "set_clock_uncertainty -from clk -to fast -0.3",
    ]) + "\n")
    clock = constraints.clocks["clk"]
    assert clock.network_latency == approx({("rise", "max"): -0.25 * NS, ("fall", "max"): -0.25 * NS})
    assert clock.source_latency == approx({key: -0.05 * NS for key in keys(RISE_FALL, MIN_MAX, ["late"])})
    assert clock.uncertainty == approx({"setup": -0.07 * NS, "hold": -0.07 * NS})
    assert constraints.clock_uncertainties == approx(
        dict.fromkeys(keys(["clk"], RISE_FALL, ["fast"], RISE_FALL, SETUP_HOLD), -0.3 * NS))


def test_latency_in_set_units(netlist, tmp_path):
    clock = read_text(tmp_path, netlist, "set_units -time ps\nset_clock_latency -source 250 clk\n").clocks["clk"]
    assert clock.source_latency == approx(dict.fromkeys(keys(RISE_FALL, MIN_MAX, EARLY_LATE), 0.25 * NS))


def test_latency_clock_option_ignored_on_clocks(netlist, tmp_path):
    # as OpenSTA's warning 408
    path = tmp_path / "clock_network.sdc"
    constraints = read_text(tmp_path, netlist, "set_clock_latency -clock virt 0.1 clk\n")
    assert constraints.clocks["clk"].network_latency == approx(every(0.1 * NS))
    assert constraints.clocks["virt"].network_latency == {}
    assert constraints.warnings == [f"{path}, line 4: set_clock_latency: -clock ignored for clock objects"]


def test_propagated_clock_and_network_latency_undo_each_other(netlist, tmp_path):
    # OpenSTA: set_propagated_clock drops the clock's network latency, and
    # network latency on the clock makes it ideal again
    latency_last = read_text(tmp_path, netlist, "set_propagated_clock clk\nset_clock_latency -min 0.1 clk\n")
    clock = latency_last.clocks["clk"]
    assert (clock.propagated, clock.network_latency) == (False, approx({("rise", "min"): 0.1 * NS,
                                                                        ("fall", "min"): 0.1 * NS}))
    propagated_last = read_text(tmp_path, netlist, "set_clock_latency -min 0.1 clk\nset_propagated_clock clk\n")
    clock = propagated_last.clocks["clk"]
    assert (clock.propagated, clock.network_latency) == (True, {})


def test_propagated_clock_kept_by_source_latency_and_uncertainty(netlist, tmp_path):
    clock = read_text(tmp_path, netlist, "\n".join([
        "set_clock_latency -source 0.1 clk",
        "set_propagated_clock clk",
        "set_clock_latency -source -max 0.3 clk",
        "set_clock_uncertainty 0.2 clk",
        "set_clock_uncertainty -from clk -to clk 0.2",
        "set_propagated_clock [get_pins r1/CLK]",
    ]) + "\n").clocks["clk"]
    assert clock.propagated
    assert clock.source_latency == approx({
        **{key: 0.1 * NS for key in keys(RISE_FALL, ["min"], EARLY_LATE)},
        **{key: 0.3 * NS for key in keys(RISE_FALL, ["max"], EARLY_LATE)},
    })


def test_virtual_clock_not_propagated(netlist, tmp_path):
    # as OpenSTA's warning 450; the glob matches clocks before ports
    path = tmp_path / "clock_network.sdc"
    constraints = read_text(tmp_path, netlist, "set_propagated_clock *\n")
    assert [clock.propagated for clock in constraints.clocks.values()] == [True, False, True]
    assert constraints.propagated_pins == {}
    assert constraints.warnings == [
        f"{path}, line 4: set_propagated_clock: virtual clock virt can not be propagated, skipped",
    ]


UNCERTAINTY_KEYS = [
    ("", {"setup", "hold"}),
    ("-setup", {"setup"}),
    ("-hold", {"hold"}),
    ("-setup -hold", {"setup", "hold"}),
]


@pytest.mark.parametrize("options, expected", UNCERTAINTY_KEYS, ids=[options for options, _ in UNCERTAINTY_KEYS])
def test_uncertainty_keys(netlist, tmp_path, options, expected):
    clock = read_text(tmp_path, netlist, f"set_clock_uncertainty {options} 0.2 clk\n").clocks["clk"]
    assert clock.uncertainty == approx(dict.fromkeys(expected, 0.2 * NS))


def test_uncertainty_later_command_wins(netlist, tmp_path):
    first = read_text(tmp_path, netlist, "set_clock_uncertainty -setup 0.2 clk\nset_clock_uncertainty 0.1 clk\n")
    assert first.clocks["clk"].uncertainty == approx({"setup": 0.1 * NS, "hold": 0.1 * NS})
    second = read_text(tmp_path, netlist, "set_clock_uncertainty 0.1 clk\nset_clock_uncertainty -setup 0.2 clk\n")
    assert second.clocks["clk"].uncertainty == approx({"setup": 0.2 * NS, "hold": 0.1 * NS})


INTER_CLOCK_KEYS = [
    ("-from clk -to fast", keys(["clk"], RISE_FALL, ["fast"], RISE_FALL, SETUP_HOLD)),
    ("-from clk -to fast -rise", keys(["clk"], RISE_FALL, ["fast"], ["rise"], SETUP_HOLD)),
    ("-from clk -to fast -fall -setup", keys(["clk"], RISE_FALL, ["fast"], ["fall"], ["setup"])),
    ("-rise_from clk -fall_to fast -hold", {("clk", "rise", "fast", "fall", "hold")}),
    ("-fall_from clk -rise_to fast", keys(["clk"], ["fall"], ["fast"], ["rise"], SETUP_HOLD)),
    ("-from {clk fast} -to *", keys(["clk", "fast"], RISE_FALL, ["clk", "virt", "fast"], RISE_FALL, SETUP_HOLD)),
    ("-from [get_clocks clk] -to [all_clocks] -setup -hold",
     keys(["clk"], RISE_FALL, ["clk", "virt", "fast"], RISE_FALL, SETUP_HOLD)),
]


@pytest.mark.parametrize("options, expected", INTER_CLOCK_KEYS, ids=[options for options, _ in INTER_CLOCK_KEYS])
def test_inter_clock_uncertainty_keys(netlist, tmp_path, options, expected):
    constraints = read_text(tmp_path, netlist, f"set_clock_uncertainty {options} 0.2\n")
    assert constraints.clock_uncertainties == approx(dict.fromkeys(expected, 0.2 * NS))
    assert all(clock.uncertainty == {} for clock in constraints.clocks.values())
    assert constraints.warnings == []


def test_inter_clock_uncertainty_later_command_wins(netlist, tmp_path):
    both = keys(["clk"], RISE_FALL, ["fast"], RISE_FALL, SETUP_HOLD)
    rise_setup = keys(["clk"], ["rise"], ["fast"], RISE_FALL, ["setup"])
    first = read_text(tmp_path, netlist, "set_clock_uncertainty -rise_from clk -to fast -setup 0.3\n"
                                         "set_clock_uncertainty -from clk -to fast 0.1\n")
    assert first.clock_uncertainties == approx(dict.fromkeys(both, 0.1 * NS))
    second = read_text(tmp_path, netlist, "set_clock_uncertainty -from clk -to fast 0.1\n"
                                          "set_clock_uncertainty -rise_from clk -to fast -setup 0.3\n")
    assert second.clock_uncertainties == approx({key: 0.3 * NS if key in rise_setup else 0.1 * NS for key in both})


DROPPED_OPTIONS = [
    ("-from clk -rise_from fast -to fast", ("clk", RISE_FALL, RISE_FALL), ["-rise_from"]),
    ("-rise_from clk -fall_from fast -to fast", ("clk", ["rise"], RISE_FALL), ["-fall_from"]),
    ("-from clk -to fast -rise_to clk", ("clk", RISE_FALL, RISE_FALL), ["-rise_to"]),
    ("-from clk -rise_to fast -fall_to clk", ("clk", RISE_FALL, ["rise"]), ["-fall_to"]),
    ("-from clk -rise_to fast -fall", ("clk", RISE_FALL, ["rise"]), ["-fall"]),
    ("-from clk -to fast -rise -fall", ("clk", RISE_FALL, ["rise"]), ["-fall"]),
]


@pytest.mark.parametrize("options, expected, dropped", DROPPED_OPTIONS,
                         ids=[options for options, _, _ in DROPPED_OPTIONS])
def test_inter_clock_options_dropped_as_opensta_drops_them(netlist, tmp_path, options, expected, dropped):
    # OpenSTA 3.1.0 drops these without a message, as its write_sdc shows
    source, from_edges, to_edges = expected
    path = tmp_path / "clock_network.sdc"
    constraints = read_text(tmp_path, netlist, f"set_clock_uncertainty {options} 0.2\n")
    assert set(constraints.clock_uncertainties) == keys([source], from_edges, ["fast"], to_edges, SETUP_HOLD)
    assert [warning.split(": ")[2].split()[0] for warning in constraints.warnings] == dropped
    assert all(warning.startswith(f"{path}, line 4: set_clock_uncertainty: ") for warning in constraints.warnings)


def test_redefined_clock_keeps_its_network(netlist, tmp_path):
    # OpenSTA 3.1.0 keeps all of these over create_clock of the same name
    constraints = read_text(tmp_path, netlist, "\n".join([
        "set_propagated_clock clk",
        "set_clock_latency -source -early 0.1 clk",
        "set_clock_latency -source -late 0.3 clk",
        "set_clock_uncertainty -setup 0.2 clk",
        "set_clock_uncertainty -from clk -to fast 0.4",
        "set_clock_transition 0.05 clk",
        "create_clock -name clk -period 8 [get_ports clk]",
    ]) + "\n")
    clock = constraints.clocks["clk"]
    assert clock.period == approx(8 * NS)
    assert clock.propagated
    assert clock.source_latency == approx({
        **{key: 0.1 * NS for key in keys(RISE_FALL, MIN_MAX, ["early"])},
        **{key: 0.3 * NS for key in keys(RISE_FALL, MIN_MAX, ["late"])},
    })
    assert clock.uncertainty == approx({"setup": 0.2 * NS})
    assert clock.transition == approx(every(0.05 * NS))
    assert len(constraints.clock_uncertainties) == 8

    ideal = read_text(tmp_path, netlist, "set_clock_latency -max 0.2 clk\ncreate_clock -name clk -period 8 clk\n")
    assert ideal.clocks["clk"].network_latency == approx({("rise", "max"): 0.2 * NS, ("fall", "max"): 0.2 * NS})
    assert not ideal.clocks["clk"].propagated


def test_removed_clock_takes_its_uncertainties(netlist, tmp_path):
    # A clock left without sources goes with the uncertainties to and from it;
    # one made again under its name starts clean, as in OpenSTA.
    constraints = read_text(tmp_path, netlist, "\n".join([
        "set_propagated_clock fast",
        "set_clock_uncertainty 0.3 fast",
        "set_clock_uncertainty -from clk -to fast 0.3",
        "set_clock_uncertainty -from fast -to clk 0.35",
        "set_clock_uncertainty -from fast -to fast 0.36",
        "set_clock_uncertainty -from virt -to clk 0.2",
        "create_clock -name other -period 10 [get_ports clk2]",
        "create_clock -name fast -period 4 [get_ports clk2]",
    ]) + "\n")
    assert set(constraints.clock_uncertainties) == keys(["virt"], RISE_FALL, ["clk"], RISE_FALL, SETUP_HOLD)
    fast = constraints.clocks["fast"]
    assert (fast.propagated, fast.uncertainty) == (False, {})
    assert "other" not in constraints.clocks


# port delays

def test_input_delay_defaults(netlist):
    delays = read("port_delays.sdc", netlist).input_delays
    for port in ["d[0]", "d[1]"]:
        [delay] = delays[port]
        assert (delay.pin, delay.clock, delay.clock_fall) == (port, "clk", False)
        assert delay.values == approx(every(1 * NS))
        assert delay.location.line == 6


def test_input_delay_max_then_min(netlist):
    [delay] = read("port_delays.sdc", netlist).input_delays["a"]
    assert delay.values == approx({
        ("rise", "max"): 2 * NS, ("fall", "max"): 2 * NS,
        ("rise", "min"): 0.5 * NS, ("fall", "min"): 0.5 * NS,
    })


def test_input_delay_replaced(netlist):
    [delay] = read("port_delays.sdc", netlist).input_delays["b"]
    assert delay.values == approx(every(3 * NS))
    assert delay.location.line == 14


def test_input_delay_added(netlist):
    first, second = read("port_delays.sdc", netlist).input_delays["c"]
    assert (first.clock, first.values) == ("clk", approx(every(1 * NS)))
    assert (second.clock, second.values) == ("clk", approx(every(3 * NS)))
    assert (first.location.line, second.location.line) == (17, 18)


def test_input_delay_other_clock_drops_first(netlist):
    # OpenSTA 3.1.0 keeps only the virt delay here too
    [delay] = read("port_delays.sdc", netlist).input_delays["en"]
    assert (delay.clock, delay.values) == ("virt", approx(every(4 * NS)))


def test_input_delay_clock_fall_and_pins(netlist):
    delays = read("port_delays.sdc", netlist).input_delays
    [on_fall] = delays["io"]
    assert (on_fall.clock, on_fall.clock_fall) == ("clk", True)
    assert on_fall.values == approx({("fall", "min"): 0.25 * NS, ("fall", "max"): 0.25 * NS})
    [unclocked] = delays["u3/B"]
    assert (unclocked.clock, unclocked.values) == (None, approx(every(0.5 * NS)))


def test_output_delays(netlist):
    delays = read("port_delays.sdc", netlist).output_delays
    rise, fall = delays["y"]
    assert rise.values == approx({("rise", "min"): 2 * NS, ("rise", "max"): 2 * NS})
    assert fall.values == approx({("fall", "min"): 1 * NS, ("fall", "max"): 1 * NS})
    [early] = delays["z"]
    assert (early.clock, early.values) == ("clk2", approx({("rise", "min"): -0.2 * NS, ("fall", "min"): -0.2 * NS}))
    [inout] = delays["io"]
    assert (inout.clock, inout.values) == ("virt", approx(every(1 * NS)))
    assert set(delays) == {"y", "z", "io"}


# transitions and driving cells

def test_input_transitions(netlist):
    transitions = read("drive.sdc", netlist).input_transitions
    assert transitions["a"] == approx(every(0.2 * NS))
    assert transitions["b"] == approx({("rise", "max"): 0.4 * NS})
    assert transitions["d[1]"] == approx(every(0.3 * NS))


def test_driving_cells(netlist):
    drives = read("drive.sdc", netlist).driving_cells
    assert drives["c"] == every(DrivingCell(INV, None, "Y", {"rise": 0.0, "fall": 0.0}))

    [(key, adder)] = drives["en"].items()
    assert key == ("fall", "min")
    assert (adder.cell, adder.from_pin, adder.pin) == (FULL_ADDER, "CIN", "SUM")
    assert adder.input_transition == approx({"rise": 0.1 * NS, "fall": 0.15 * NS})

    assert drives["d[0]"] == every(DrivingCell(NAND, "B", "Y", {"rise": 0.0, "fall": 0.0}))
    assert set(drives["d[1]"]) == {("rise", "max"), ("fall", "max")}


# loads

def test_port_loads(netlist):
    loads = read("loads.sdc", netlist).port_loads
    # max: pin 0.01 + wire 0.02, min: pin 0.005 + wire 0.02
    assert loads["y"] == approx({"min": 0.025 * PF, "max": 0.03 * PF})
    assert loads["z"] == approx({"max": 0.004 * PF})
    assert loads["a"] == approx({"min": 0.001 * PF, "max": 0.001 * PF})


def test_net_loads(netlist):
    loads = read("loads.sdc", netlist).net_loads
    # core/n1 is n1, so 0.07 replaces 0.05
    assert loads == {"n1": approx({"min": 0.07 * PF, "max": 0.07 * PF}), "n2": approx({"max": 0.08 * PF})}


# derates

def test_derates(netlist):
    derates = read("derates.sdc", netlist).derates
    expected = {}
    for kind in ["cell_delay", "net_delay"]:
        for path in ["data", "clock"]:
            for edge in ["rise", "fall"]:
                expected[kind, path, edge, "late"] = 1.1
    for path in ["data", "clock"]:
        for edge in ["rise", "fall"]:
            expected["cell_check", path, edge, "early"] = 0.9
    expected["net_delay", "clock", "rise", "early"] = 0.95
    expected["cell_delay", "data", "fall", "late"] = 1.2
    assert derates == expected


# case analysis

def test_case_analysis(netlist):
    assert read("case_analysis.sdc", netlist).case_analysis == {
        "en": "0", "d[0]": "0", "u3/B": "1", "u1/A": "1",
        "a": "rise", "b": "rise", "c": "fall", "d[1]": "fall",
    }


# units

def test_set_units(netlist):
    constraints = read("units.sdc", netlist)
    assert constraints.clocks["clk"].period == approx(10 * NS)
    assert constraints.port_loads["y"] == approx({"min": 2 * PF, "max": 2 * PF})
    # 2500 ps
    assert constraints.clocks["clk2"].period == approx(2.5 * NS)
    # 3 fF
    assert constraints.port_loads["z"] == approx({"min": 3e-15, "max": 3e-15})
    # 5 * 100 ps
    [delay] = constraints.input_delays["a"]
    assert delay.values == approx(every(0.5 * NS))
    assert constraints.net_loads["n1"] == approx({"min": 4 * PF, "max": 4 * PF})
    assert constraints.time_unit == approx(1e-10)
    assert constraints.capacitance_unit == approx(1e-12)


def test_units_from_liberty(netlist):
    constraints = read("clocks.sdc", netlist, time_unit=1e-12, capacitance_unit=1e-15)
    # 10 ps
    assert constraints.clocks["core"].period == approx(1e-11)
    assert (constraints.time_unit, constraints.capacitance_unit) == (1e-12, 1e-15)


# finders

def test_finders(netlist):
    constraints = read("finders.sdc", netlist)
    assert constraints.case_analysis == {"a": "0", "b": "0", "c": "0"}


# bad files named by the line of the command

def test_line_after_continuations(netlist):
    fails(BAD / "lines.sdc", netlist, 7, "get_ports: no port matches nothere")


def test_unknown_command(netlist):
    fails(BAD / "unknown_command.sdc", netlist, 7, "set_false_path: command not supported")


@pytest.mark.parametrize("command", [
    "set_false_path -from a", "set_multicycle_path 2 -to r1/D", "set_max_delay 1 -from a",
    "set_min_delay 0.1 -from a", "group_path -name inputs -from a", "set_disable_timing u1",
    "create_generated_clock -name half -source clk -divide_by 2 r1/Q",
])
def test_path_exceptions_and_generated_clocks_stop_the_run(netlist, tmp_path, command):
    path = tmp_path / "exceptions.sdc"
    path.write_text("create_clock -name clk -period 1 clk\n" + command + "\n")
    fails(path, netlist, 2, f"{command.split()[0]}: command not supported")


def test_unknown_command_inside_catch(netlist):
    fails(BAD / "caught_command.sdc", netlist, 2, "set_max_fanout: command not supported")


def test_garbled(netlist):
    fails(BAD / "garbled.sdc", netlist, 3, "missing close-brace")


def test_truncated(netlist):
    fails(BAD / "truncated.sdc", netlist, 3, "missing close-bracket")


def test_truncated_command(netlist):
    fails(BAD / "truncated_command.sdc", netlist, 3, r"set_load: 2 arguments expected besides options, got none")


def test_unknown_port(netlist):
    fails(BAD / "unknown_port.sdc", netlist, 3, "set_input_transition: no port matches nothere")


def test_non_numeric(netlist):
    fails(BAD / "non_numeric.sdc", netlist, 2, "set_input_delay: delay '1ns' is not a number")


def test_negative_period(netlist):
    fails(BAD / "negative_period.sdc", netlist, 2, "create_clock: -period -10 is negative")


def test_missing_file(netlist, tmp_path):
    path = tmp_path / "absent.sdc"
    with pytest.raises(DesignError, match=re.escape(f"{path}: no such SDC file")):
        read_sdc(path, netlist, CELLS)


# one bad command after two clocks, so each fails on line 3
PREAMBLE = "create_clock -name clk -period 10 [get_ports clk]\ncreate_clock -name virt -period 10\n"

BAD_COMMANDS = [
    # clocks
    ("create_clock -period 10 -add [get_ports clk2]", "create_clock: -add needs -name"),
    ("create_clock -period 10", "create_clock: give -name or source pins"),
    ("create_clock -name c [get_ports clk2]", "create_clock: -period is missing"),
    ("create_clock -name c clk2 -period", "create_clock: -period needs a value"),
    ("create_clock -name c -period 0 [get_ports clk2]", "create_clock: -period is zero"),
    ("create_clock -name c -period 10 -waveform {0 5 7} clk2", "create_clock: -waveform needs an even number of edges"),
    ("create_clock -name c -period 10 -waveform {0 2 5 7} clk2", "create_clock: -waveform with more than one .*"),
    ("create_clock -name c -period 10 -waveform {5 4.999} clk2", "create_clock: -waveform edges 5 4.999 decrease"),
    # 2 * 10 is the limit
    ("create_clock -name c -period 10 -waveform {0 20.001} clk2", "create_clock: -waveform edge past two periods"),
    ("create_clock -name c -period 10 [get_nets n1]", "create_clock: net n1 given where a port or pin is expected"),
    ("set_clock_transition 0.1 virt", "set_clock_transition: virtual clock virt has no transition"),
    ("set_clock_transition -min -max 0.1 clk", "set_clock_transition: both -min and -max given"),
    ("set_clock_transition -0.001 clk", "set_clock_transition: transition -0.001 is negative"),
    ("set_clock_transition 0.1 nothere", "set_clock_transition: no clock matches nothere"),
    # clock network
    ("set_propagated_clock", "set_propagated_clock: 1 argument expected besides options, got none"),
    ("set_propagated_clock clk virt", "set_propagated_clock: 1 argument expected besides options, got clk virt"),
    ("set_propagated_clock nothere", "set_propagated_clock: no clock or port or pin matches nothere"),
    ("set_propagated_clock [get_clocks nothere]", "get_clocks: no clock matches nothere"),
    ("set_propagated_clock [get_nets n1]",
     "set_propagated_clock: net n1 given where a clock or port or pin is expected"),
    ("set_propagated_clock [get_cells r1]",
     "set_propagated_clock: cell r1 given where a clock or port or pin is expected"),
    ("set_propagated_clock -all clk", "set_propagated_clock: unknown option -all"),
    ("set_clock_latency -early 0.1 clk", "set_clock_latency: -early and -late are only allowed with -source"),
    ("set_clock_latency -late -max 0.1 clk", "set_clock_latency: -early and -late are only allowed with -source"),
    ("set_clock_latency -source -early -late 0.1 clk", "set_clock_latency: both -early and -late given"),
    ("set_clock_latency -min -max 0.1 clk", "set_clock_latency: both -min and -max given"),
    ("set_clock_latency -source -min -max 0.1 clk", "set_clock_latency: both -min and -max given"),
    ("set_clock_latency 0.1", "set_clock_latency: 2 arguments expected besides options, got 0.1"),
    ("set_clock_latency 0.1 clk virt", "set_clock_latency: 2 arguments expected besides options, got 0.1 clk virt"),
    ("set_clock_latency 1ns clk", "set_clock_latency: delay '1ns' is not a number"),
    ("set_clock_latency -source 0.1.2 clk", "set_clock_latency: delay '0.1.2' is not a number"),
    ("set_clock_latency 0.1 nothere", "set_clock_latency: no clock or port or pin matches nothere"),
    ("set_clock_latency 0.1 [get_ports clk]",
     "set_clock_latency: latency on port clk is not supported, only on clocks"),
    ("set_clock_latency -source 0.1 [get_ports clk]",
     "set_clock_latency: latency on port clk is not supported, only on clocks"),
    ("set_clock_latency -clock clk 0.1 r1/CLK",
     "set_clock_latency: latency on pin r1/CLK is not supported, only on clocks"),
    ("set_clock_latency 0.1 {clk r1/CLK}",
     "set_clock_latency: latency on pin r1/CLK is not supported, only on clocks"),
    ("set_clock_latency 0.1 [get_nets n1]",
     "set_clock_latency: net n1 given where a clock or port or pin is expected"),
    ("set_clock_latency -clock nothere 0.1 clk", "set_clock_latency: no clock matches nothere"),
    ("set_clock_latency 0.1 clk -clock", "set_clock_latency: -clock needs a value"),
    ("set_clock_latency -network 0.1 clk", "set_clock_latency: unknown option -network"),
    ("set_clock_uncertainty", "set_clock_uncertainty: uncertainty value is missing"),
    ("set_clock_uncertainty -setup clk", "set_clock_uncertainty: uncertainty 'clk' is not a number"),
    ("set_clock_uncertainty 0.1", "set_clock_uncertainty: give the uncertainty and the clocks, got 0.1"),
    ("set_clock_uncertainty 0.1 clk virt",
     "set_clock_uncertainty: 0 to 2 arguments expected besides options, got 0.1 clk virt"),
    ("set_clock_uncertainty 0.1x clk", "set_clock_uncertainty: uncertainty '0.1x' is not a number"),
    ("set_clock_uncertainty -rise 0.1 clk", "set_clock_uncertainty: -rise is only allowed with -from and -to"),
    ("set_clock_uncertainty -fall -setup 0.1 clk",
     "set_clock_uncertainty: -fall is only allowed with -from and -to"),
    ("set_clock_uncertainty 0.1 nothere", "set_clock_uncertainty: no clock or port or pin matches nothere"),
    ("set_clock_uncertainty 0.1 [get_ports clk]",
     "set_clock_uncertainty: uncertainty on port clk is not supported, only on clocks"),
    ("set_clock_uncertainty -hold 0.1 r1/CLK",
     "set_clock_uncertainty: uncertainty on pin r1/CLK is not supported, only on clocks"),
    ("set_clock_uncertainty -from clk 0.1", "set_clock_uncertainty: -from and -to go together"),
    ("set_clock_uncertainty -rise_to clk 0.1", "set_clock_uncertainty: -from and -to go together"),
    ("set_clock_uncertainty -from clk -to virt 0.1 clk",
     "set_clock_uncertainty: -from and -to take the uncertainty alone, got 0.1 clk"),
    ("set_clock_uncertainty -from clk -to virt", "set_clock_uncertainty: uncertainty value is missing"),
    ("set_clock_uncertainty -from clk -to virt 1e", "set_clock_uncertainty: uncertainty '1e' is not a number"),
    ("set_clock_uncertainty -from nothere -to clk 0.1", "set_clock_uncertainty: no clock matches nothere"),
    ("set_clock_uncertainty -from clk -fall_to [get_ports clk] 0.1",
     "set_clock_uncertainty: port clk given where a clock is expected"),
    ("set_clock_uncertainty -from clk -to virt -to", "set_clock_uncertainty: -to needs a value"),
    # OpenSTA 3.1.0 takes -r as -rise_from
    ("set_clock_uncertainty -r clk -to virt 0.1", "set_clock_uncertainty: -r could be -rise, -rise_from, -rise_to"),
    # port delays
    ("set_input_delay 1 -clock clk -reference_pin u1/A a", "set_input_delay: -reference_pin is not supported"),
    ("set_input_delay 1 -clock clk [get_nets n1]", "set_input_delay: net n1 given where a port or pin is expected"),
    ("set_input_delay 1 -clock clk y", "set_input_delay: not allowed on output port y"),
    ("set_output_delay 1 -clock clk a", "set_output_delay: not allowed on input port a"),
    ("set_input_delay 1 -clock_fall a", "set_input_delay: -clock_fall needs -clock"),
    ("set_input_delay 1 -clock nothere a", "set_input_delay: no clock matches nothere"),
    ("set_input_delay 1 -clock {clk virt} a", "set_input_delay: -clock names 2 clocks, one expected"),
    ("set_input_delay 1 -clock clk -min -max a", "set_input_delay: both -min and -max given"),
    ("set_input_delay 1 -clock clk -r a", "set_input_delay: -r could be -rise, -reference_pin"),
    ("set_input_delay 1 -clock clk -level_sensitive a", "set_input_delay: unknown option -level_sensitive"),
    ("set_input_delay 1 -clock clk [get_ports -quiet nothere]", "set_input_delay: empty port or pin list"),
    # transitions and driving cells
    ("set_input_transition -0.001 a", "set_input_transition: transition -0.001 is negative"),
    ("set_input_transition 0.1 y", "set_input_transition: not allowed on output port y"),
    ("set_input_transition 0.1 [get_pins u1/A]", "set_input_transition: pin u1/A given where a port is expected"),
    ("set_driving_cell -lib_cell nokit_inv a", "set_driving_cell: no library cell nokit_inv"),
    (f"set_driving_cell -lib_cell {INV} -pin Z a", f"set_driving_cell: cell {INV} has no pin Z"),
    (f"set_driving_cell -lib_cell {INV} -pin A a", f"set_driving_cell: pin A of {INV} is not an output"),
    (f"set_driving_cell -lib_cell {INV} -from_pin Q a", f"set_driving_cell: cell {INV} has no pin Q"),
    (f"set_driving_cell -lib_cell {INV} -from_pin Y a", f"set_driving_cell: pin Y of {INV} is not an input"),
    (f"set_driving_cell -lib_cell {FULL_ADDER} a", f"set_driving_cell: cell {FULL_ADDER} has 2 outputs, give -pin"),
    ("set_driving_cell -pin Y a", "set_driving_cell: -lib_cell is missing"),
    (f"set_driving_cell -lib_cell {INV} -input_transition_rise -0.1 a",
     "set_driving_cell: -input_transition_rise -0.1 is negative"),
    (f"set_driving_cell -lib_cell {INV} y", "set_driving_cell: not allowed on output port y"),
    # loads
    ("set_load -subtract_pin_load 0.01 [get_nets n1]", "set_load: -subtract_pin_load is not supported"),
    ("set_load -rise 0.01 y", "set_load: -rise is not supported"),
    ("set_load -pin_load -wire_load 0.01 y", "set_load: give -pin_load or -wire_load, not both"),
    ("set_load -wire_load 0.01 [get_nets n1]", "set_load: -pin_load and -wire_load are for ports, n1 is a net"),
    ("set_load -0.001 y", "set_load: load -0.001 is negative"),
    ("set_load 0.01 [get_pins u1/A]", "set_load: pin u1/A given where a port or net is expected"),
    ("set_load 0.0x1 y", "set_load: load '0.0x1' is not a number"),
    # derates
    ("set_timing_derate -late 1.1 [get_cells u1]", "set_timing_derate: per-object derates not supported"),
    ("set_timing_derate 1.1", "set_timing_derate: give one of -early and -late"),
    ("set_timing_derate -early -late 1.1", "set_timing_derate: give one of -early and -late"),
    ("set_timing_derate -late -0.1", "set_timing_derate: derate -0.1 is negative"),
    # case analysis
    ("set_case_analysis 2 a", "set_case_analysis: value 2 is not 0, zero, 1, one, rise, rising, fall or falling"),
    ("set_case_analysis 1 [get_nets n1]", "set_case_analysis: net n1 given where a port or pin is expected"),
    # units and design
    ("set_units -time min", "set_units: -time min is not a unit in s"),
    ("set_units -time hours", "set_units: -time hours is not a known unit"),
    ("set_units -time 5ns", "set_units: -time 5ns is not a known unit"),
    ("set_units -capacitance pH", "set_units: -capacitance pH is not a unit in f"),
    ("set_units -frequency MHz", "set_units: unknown option -frequency"),
    ("current_design other", "current_design: other is not the top design top"),
    # finders
    ("get_pins u9/*", "get_pins: no pin matches u9/\\*"),
    ("get_cells -of_objects [get_nets n1]", "get_cells: -of_objects is not supported"),
    ("get_ports [get_nets n1]", "get_ports: net:n1 is not a port"),
    ("get_clocks -hierarchical clk", "get_clocks: unknown option -hierarchical"),
    ("set_case_analysis 0 port:nothere", "set_case_analysis: no port nothere"),
    # Tcl
    ("set period [expr {10 / 0}]", "divide by zero"),
    ("exit", "exit is not allowed in an SDC file"),
]


@pytest.mark.parametrize("command, message", BAD_COMMANDS, ids=[command for command, _ in BAD_COMMANDS])
def test_bad_command(netlist, tmp_path, command, message):
    path = tmp_path / "bad.sdc"
    path.write_text(PREAMBLE + command + "\n")
    fails(path, netlist, 3, message)


def test_input_delay_on_the_clock_source_is_skipped_with_a_warning(netlist, tmp_path):
    # as OpenSTA's warning 441: all_inputs holds the clock port too
    path = tmp_path / "all_inputs.sdc"
    path.write_text(PREAMBLE + "set_input_delay 1 -clock clk [all_inputs]\n")
    constraints = read_sdc(path, netlist, CELLS)
    assert "clk" not in constraints.input_delays
    assert "a" in constraints.input_delays
    assert constraints.warnings == [f"{path}, line 3: set_input_delay: clk is a source of clock clk, skipped"]


# each limit met exactly

GOOD_COMMANDS = [
    "create_clock -name c -period 10 -waveform {0 20} clk2",
    "create_clock -name c -period 10 -waveform {5 5} clk2",
    "create_clock -name c -period 0.000001 clk2",
    "set_clock_transition 0 clk",
    "set_clock_latency 0 clk",
    "set_clock_latency -source -0.001 clk",
    "set_clock_uncertainty 0 clk",
    "set_clock_uncertainty -setup -0.001 {clk virt}",
    "set_input_transition 0 a",
    "set_load 0 y",
    "set_timing_derate -late 0",
    "set_input_delay -1 -clock clk a",
    "set_input_delay 1 -clock clk -add a",
    "set_units -time 1.0ns -capacitance 10fF",
]


@pytest.mark.parametrize("command", GOOD_COMMANDS)
def test_limit_met(netlist, tmp_path, command):
    path = tmp_path / "good.sdc"
    path.write_text(PREAMBLE + command + "\n")
    read_sdc(path, netlist, CELLS)
