import re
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
