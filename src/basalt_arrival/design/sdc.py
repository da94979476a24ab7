"""SDC constraints, read by running the file in Tcl."""

from __future__ import annotations

import math
import re
import tkinter
from collections.abc import Callable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

from basalt_arrival.design.netlist import Location, Netlist
from basalt_arrival.errors import DesignError

RISE_FALL = ("rise", "fall")
MIN_MAX = ("min", "max")
EARLY_LATE = ("early", "late")
SETUP_HOLD = ("setup", "hold")
DERATE_KINDS = ("cell_delay", "net_delay", "cell_check")
DERATE_PATHS = ("data", "clock")

INPUT_DIRECTIONS = ("input", "inout")
OUTPUT_DIRECTIONS = ("output", "inout")

CASE_VALUES = {
    "0": "0", "zero": "0",
    "1": "1", "one": "1",
    "rise": "rise", "rising": "rise",
    "fall": "fall", "falling": "fall",
}

UNIT_PREFIXES = {"M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT_SUFFIXES = {
    "-time": "s",
    "-capacitance": "f",
    "-resistance": "ohm",
    "-voltage": "v",
    "-current": "a",
    "-power": "w",
    "-distance": "m",
}
UNIT_PREFIX = re.compile(r"(10*\.?0*)?([Mkmunpf])?")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
KEYWORD = re.compile(r"-[A-Za-z]")
HANDLE = re.compile(r"(port|pin|cell|net|clock):(.+)", re.DOTALL)

# bare names are tried as these kinds, in this order, among those a command takes
LOOKUP_ORDER = ("port", "pin", "net", "cell", "clock")
# OpenSTA's clock commands try a bare name as a clock first, so that clk is
# the clock and not its port
CLOCK_FIRST = ("clock", "port", "pin")

UNCERTAINTY_FROM = {"-from": RISE_FALL, "-rise_from": ("rise",), "-fall_from": ("fall",)}
UNCERTAINTY_TO = {"-to": RISE_FALL, "-rise_to": ("rise",), "-fall_to": ("fall",)}


@dataclass
class Clock:
    name: str
    period: float
    waveform: tuple[float, float]
    sources: list[str]
    transition: dict[tuple[str, str], float] = field(default_factory=dict)
    propagated: bool = False
    # set_clock_latency -source: (edge, "min"/"max", "early"/"late") -> seconds
    source_latency: dict[tuple[str, str, str], float] = field(default_factory=dict)
    # set_clock_latency without -source: (edge, "min"/"max") -> seconds
    network_latency: dict[tuple[str, str], float] = field(default_factory=dict)
    # set_clock_uncertainty on the clock: "setup"/"hold" -> seconds
    uncertainty: dict[str, float] = field(default_factory=dict)

    @property
    def virtual(self) -> bool:
        return not self.sources


@dataclass
class PortDelay:
    """Delays for one clock edge. A key missing from values was never set."""

    pin: str
    clock: str | None
    clock_fall: bool
    values: dict[tuple[str, str], float]
    location: Location


@dataclass
class DrivingCell:
    cell: str
    from_pin: str | None
    pin: str | None
    input_transition: dict[str, float]


@dataclass
class Constraints:
    clocks: dict[str, Clock] = field(default_factory=dict)
    # Several entries for one pin and clock edge come from -add_delay and
    # combine as OpenSTA merges them: the largest max and the smallest min.
    input_delays: dict[str, list[PortDelay]] = field(default_factory=dict)
    output_delays: dict[str, list[PortDelay]] = field(default_factory=dict)
    input_transitions: dict[str, dict[tuple[str, str], float]] = field(default_factory=dict)
    # OpenSTA uses the driving cell where a port has both a cell and a transition
    driving_cells: dict[str, dict[tuple[str, str], DrivingCell]] = field(default_factory=dict)
    port_loads: dict[str, dict[str, float]] = field(default_factory=dict)
    net_loads: dict[str, dict[str, float]] = field(default_factory=dict)
    derates: dict[tuple[str, str, str, str], float] = field(default_factory=dict)
    case_analysis: dict[str, str] = field(default_factory=dict)
    # set_propagated_clock on ports and pins (names as in the netlist), where each was set
    propagated_pins: dict[str, Location] = field(default_factory=dict)
    # set_clock_uncertainty -from/-to (or -rise_from/-fall_from/-rise_to/-fall_to):
    # (from clock, from edge, to clock, to edge, "setup"/"hold") -> seconds
    clock_uncertainties: dict[tuple[str, str, str, str, str], float] = field(default_factory=dict)
    warnings: list[str] = field(default_factory=list)
    time_unit: float = 1e-9
    capacitance_unit: float = 1e-12


def read_sdc(
    path,
    netlist: Netlist,
    cells: Mapping[str, Mapping[str, str]],
    time_unit: float = 1e-9,
    capacitance_unit: float = 1e-12,
) -> Constraints:
    return _Reader(Path(path), netlist, cells, time_unit, capacitance_unit).run()


class _Problem(Exception):
    """A fault in one SDC command; the reader adds file and line."""


@dataclass
class _Options:
    flags: set[str]
    keys: dict[str, str]
    positional: list[str]


TCL_SETUP = r"""
namespace eval ::basalt {}

proc ::basalt::where {} {
    for {set level [info frame]} {$level > 0} {incr level -1} {
        set frame [info frame $level]
        if {[dict get $frame type] eq "source" && [dict exists $frame file]} {
            return [list [dict get $frame file] [dict get $frame line]]
        }
    }
    return {}
}

proc ::basalt::run {name args} {
    set reply [::basalt::call $name [::basalt::where] {*}$args]
    if {[lindex $reply 0] eq "error"} {
        return -code error [lindex $reply 1]
    }
    return [lindex $reply 1]
}

foreach name $::basalt::commands {
    proc ::$name args "::basalt::run $name {*}\$args"
}

# Tcl's own library procedures still load on demand, everything else stops the run.
proc ::unknown args {
    set name [lindex $args 0]
    if {[::auto_load $name [::uplevel 1 {::namespace current}]]} {
        return [::uplevel 1 $args]
    }
    ::basalt::run unknown {*}$args
}

if {[info commands ::exit] ne ""} {
    rename ::exit {}
}
proc ::exit args {
    ::basalt::run exit {*}$args
}
"""


class _Reader:
    def __init__(self, path: Path, netlist: Netlist, cells: Mapping[str, Mapping[str, str]],
                 time_unit: float, capacitance_unit: float):
        self.path = path
        self.netlist = netlist
        self.cells = cells
        self.constraints = Constraints(time_unit=time_unit, capacitance_unit=capacitance_unit)
        self.pin_loads: dict[str, dict[str, float]] = {}
        self.wire_loads: dict[str, dict[str, float]] = {}
        self.error: BaseException | None = None
        self.command_location = Location(path, 0)
        self.commands: dict[str, Callable[[str, list[str]], object]] = {
            "create_clock": self.create_clock,
            "set_clock_transition": self.set_clock_transition,
            "set_propagated_clock": self.set_propagated_clock,
            "set_clock_latency": self.set_clock_latency,
            "set_clock_uncertainty": self.set_clock_uncertainty,
            "set_input_delay": self.set_input_delay,
            "set_output_delay": self.set_output_delay,
            "set_input_transition": self.set_input_transition,
            "set_driving_cell": self.set_driving_cell,
            "set_load": self.set_load,
            "set_timing_derate": self.set_timing_derate,
            "set_case_analysis": self.set_case_analysis,
            "set_units": self.set_units,
            "current_design": self.current_design,
            "get_ports": self.get_ports,
            "get_pins": self.get_pins,
            "get_cells": self.get_cells,
            "get_nets": self.get_nets,
            "get_clocks": self.get_clocks,
            "all_inputs": self.all_inputs,
            "all_outputs": self.all_outputs,
            "all_clocks": self.all_clocks,
        }

        # The class and base names pick the ~/.NAME.tcl and ~/.NAME.py profiles
        # that tkinter runs on start; these names keep a user's profile out.
        self.tcl = tkinter.Tcl(baseName="basalt_sdc", className="basalt_sdc")
        self.tcl.tk.createcommand("::basalt::call", self.call)
        self.tcl.setvar("::basalt::commands", tuple(self.commands))
        self.tcl.eval(TCL_SETUP)

    # run

    def run(self) -> Constraints:
        if not self.path.is_file():
            raise DesignError(f"{self.path}: no such SDC file")
        self.tcl.setvar("::basalt::file", str(self.path))
        try:
            self.tcl.eval("source -encoding utf-8 $::basalt::file")
        except tkinter.TclError as tcl_error:
            if self.error is None:
                raise self.tcl_failure(str(tcl_error)) from None
        finally:
            # Tcl holds the callback, and through it this reader, where the
            # garbage collector cannot see; deleting it frees the interpreter.
            self.tcl.tk.deletecommand("::basalt::call")
        # a command that failed inside catch still stops the run
        if self.error is not None:
            raise self.error

        constraints = self.constraints
        for port in {**self.pin_loads, **self.wire_loads}:
            pin_load = self.pin_loads.get(port, {})
            wire_load = self.wire_loads.get(port, {})
            constraints.port_loads[port] = {
                min_max: pin_load.get(min_max, 0.0) + wire_load.get(min_max, 0.0)
                for min_max in MIN_MAX
                if min_max in pin_load or min_max in wire_load
            }
        return constraints

    def tcl_failure(self, message: str) -> DesignError:
        error_info = self.tcl.getvar("::errorInfo")
        found = re.search(r'\(file "(.*?)" line (\d+)\)', error_info, re.DOTALL)
        if found is None:
            return DesignError(f"{self.path}: {message}")
        location = self.location(found[1], int(found[2]))
        return DesignError(f"{location}: {message}")

    def location(self, file: str, line: int) -> Location:
        sourced = Path(file)
        try:
            if sourced.resolve() == self.path.resolve():
                sourced = self.path
        except OSError:
            pass
        return Location(sourced, line)

    def call(self, name, where, *args):
        where = self.tcl.splitlist(where)
        location = self.location(where[0], int(where[1])) if where else Location(self.path, 0)
        try:
            if name == "unknown":
                raise _Problem(f"{args[0]}: command not supported")
            if name == "exit":
                raise _Problem("exit is not allowed in an SDC file")
            self.command_location = location
            result = self.commands[name](name, [str(arg) for arg in args])
        except _Problem as problem:
            failure = DesignError(f"{location}: {problem}")
        except Exception as crash:  # noqa: BLE001
            failure = crash
        else:
            return ("ok", "" if result is None else result)
        if self.error is None:
            self.error = failure
        return ("error", str(failure))

    # arguments

    def options(self, command: str, args: list[str], flags=(), keys=(),
                count: tuple[int, int] = (0, 0), unsupported=()) -> _Options:
        known = tuple(flags) + tuple(keys) + tuple(unsupported)
        parsed = _Options(set(), {}, [])
        index = 0
        while index < len(args):
            arg = args[index]
            index += 1
            if not KEYWORD.match(arg):
                parsed.positional.append(arg)
                continue
            if arg not in known:
                candidates = [option for option in known if option.startswith(arg)]
                if len(candidates) != 1:
                    if candidates:
                        raise _Problem(f"{command}: {arg} could be {', '.join(candidates)}")
                    raise _Problem(f"{command}: unknown option {arg}")
                arg = candidates[0]
            if arg in unsupported:
                raise _Problem(f"{command}: {arg} is not supported")
            if arg in keys:
                if index == len(args):
                    raise _Problem(f"{command}: {arg} needs a value")
                parsed.keys[arg] = args[index]
                index += 1
            else:
                parsed.flags.add(arg)

        low, high = count
        if not low <= len(parsed.positional) <= high:
            given = " ".join(parsed.positional) or "none"
            wanted = str(low) if low == high else f"{low} to {high}"
            noun = "argument" if wanted == "1" else "arguments"
            raise _Problem(f"{command}: {wanted} {noun} expected besides options, got {given}")
        return parsed

    def number(self, command: str, what: str, text: str) -> float:
        if not NUMBER.fullmatch(text):
            raise _Problem(f"{command}: {what} '{text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise _Problem(f"{command}: {what} '{text}' is not a number")
        return value

    def positive_number(self, command: str, what: str, text: str) -> float:
        value = self.number(command, what, text)
        if value < 0:
            raise _Problem(f"{command}: {what} {text} is negative")
        return value

    def time(self, command: str, what: str, text: str, negative_ok: bool = False) -> float:
        read = self.number if negative_ok else self.positive_number
        return read(command, what, text) * self.constraints.time_unit

    @staticmethod
    def rise_fall(options: _Options) -> tuple[str, ...]:
        rise, fall = "-rise" in options.flags, "-fall" in options.flags
        if rise == fall:
            return RISE_FALL
        return ("rise",) if rise else ("fall",)

    @staticmethod
    def min_max(command: str, options: _Options, both_ok: bool = False) -> tuple[str, ...]:
        low, high = "-min" in options.flags, "-max" in options.flags
        if low and high and not both_ok:
            raise _Problem(f"{command}: both -min and -max given")
        if low == high:
            return MIN_MAX
        return ("min",) if low else ("max",)

    # objects

    def words(self, text: str) -> list[str]:
        """Elements of a Tcl list, with embedded lists flattened."""
        found = []
        for item in self.tcl.splitlist(text):
            item = str(item)
            try:
                inner = self.tcl.splitlist(item)
            except tkinter.TclError:
                inner = (item,)
            if len(inner) > 1:
                found.extend(self.words(item))
            elif item:
                found.append(item)
        return found

    def names(self, kind: str) -> list[str]:
        netlist = self.netlist
        if kind == "port":
            return list(netlist.ports)
        if kind == "pin":
            return [f"{instance.name}/{pin}" for instance in netlist.instances.values()
                    for pin in instance.pins]
        if kind == "cell":
            return list(netlist.instances)
        if kind == "net":
            return list(netlist.nets) + list(netlist.aliases)
        return list(self.constraints.clocks)

    def exists(self, kind: str, name: str) -> bool:
        netlist = self.netlist
        if kind == "port":
            return name in netlist.ports
        if kind == "pin":
            instance_name, _, pin = name.rpartition("/")
            instance = netlist.instances.get(instance_name)
            return instance is not None and pin in instance.pins
        if kind == "cell":
            return name in netlist.instances
        if kind == "net":
            return netlist.net_name(name) in netlist.nets
        return name in self.constraints.clocks

    def match(self, kind: str, pattern: str) -> list[str]:
        if not any(character in pattern for character in "*?\\"):
            found = [pattern] if self.exists(kind, pattern) else []
        else:
            expression = glob_expression(pattern)
            found = [name for name in self.names(kind) if expression.fullmatch(name)]
        if kind == "net":
            found = [self.netlist.net_name(name) for name in found]
        return list(dict.fromkeys(found))

    def objects(self, command: str, text: str, kinds: tuple[str, ...],
                order: tuple[str, ...] = LOOKUP_ORDER) -> list[tuple[str, str]]:
        """Objects named by handles or bare names, as (kind, name), each once."""
        wanted = " or ".join(kinds)
        found: list[tuple[str, str]] = []
        for word in self.words(text):
            handle = HANDLE.fullmatch(word)
            if handle is not None:
                kind, name = handle[1], handle[2]
                if not self.exists(kind, name):
                    raise _Problem(f"{command}: no {kind} {name}")
                if kind not in kinds:
                    raise _Problem(f"{command}: {kind} {name} given where a {wanted} is expected")
                found.append((kind, self.netlist.net_name(name) if kind == "net" else name))
                continue
            for kind in order:
                if kind in kinds:
                    names = self.match(kind, word)
                    if names:
                        found.extend((kind, name) for name in names)
                        break
            else:
                raise _Problem(f"{command}: no {wanted} matches {word}")
        if not found:
            raise _Problem(f"{command}: empty {wanted} list")
        return list(dict.fromkeys(found))

    def clock(self, command: str, text: str) -> str:
        clocks = self.objects(command, text, ("clock",))
        if len(clocks) != 1:
            raise _Problem(f"{command}: -clock names {len(clocks)} clocks, one expected")
        return clocks[0][1]

    def port_direction(self, command: str, kind: str, name: str, directions: tuple[str, ...]):
        if kind != "port":
            return
        direction = self.netlist.ports[name].direction
        if direction not in directions:
            raise _Problem(f"{command}: not allowed on {direction} port {name}")

    # finders

    def finder(self, command: str, args: list[str], kind: str, hierarchical: bool) -> tuple[str, ...]:
        flags = ("-quiet", "-hierarchical") if hierarchical else ("-quiet",)
        options = self.options(command, args, flags=flags, count=(0, 1), unsupported=("-of_objects",))
        # Backslashes are doubled so that they survive list splitting and quote
        # the next character of the pattern, as in OpenSTA.
        patterns = ["*"]
        if options.positional:
            patterns = self.words(options.positional[0].replace("\\", "\\\\"))
        found: list[str] = []
        for pattern in patterns:
            handle = HANDLE.fullmatch(pattern)
            if handle is not None and self.exists(handle[1], handle[2]):
                if handle[1] != kind:
                    raise _Problem(f"{command}: {pattern} is not a {kind}")
                names = [self.netlist.net_name(handle[2]) if kind == "net" else handle[2]]
            else:
                names = self.match(kind, pattern)
            if not names and "-quiet" not in options.flags:
                raise _Problem(f"{command}: no {kind} matches {pattern}")
            found.extend(names)
        return tuple(f"{kind}:{name}" for name in dict.fromkeys(found))

    def get_ports(self, command, args):
        return self.finder(command, args, "port", hierarchical=False)

    def get_pins(self, command, args):
        return self.finder(command, args, "pin", hierarchical=True)

    def get_cells(self, command, args):
        return self.finder(command, args, "cell", hierarchical=True)

    def get_nets(self, command, args):
        return self.finder(command, args, "net", hierarchical=True)

    def get_clocks(self, command, args):
        return self.finder(command, args, "clock", hierarchical=False)

    def all_inputs(self, command, args):
        options = self.options(command, args, flags=("-no_clocks",))
        clock_sources = {source for clock in self.constraints.clocks.values() for source in clock.sources}
        return tuple(
            f"port:{port.name}" for port in self.netlist.ports.values()
            if port.direction in INPUT_DIRECTIONS
            and not ("-no_clocks" in options.flags and port.name in clock_sources)
        )

    def all_outputs(self, command, args):
        self.options(command, args)
        return tuple(f"port:{port.name}" for port in self.netlist.ports.values()
                     if port.direction in OUTPUT_DIRECTIONS)

    def all_clocks(self, command, args):
        self.options(command, args)
        return tuple(f"clock:{name}" for name in self.constraints.clocks)

    # design and units

    def current_design(self, command, args):
        options = self.options(command, args, count=(0, 1))
        if options.positional and options.positional[0] != self.netlist.top:
            raise _Problem(f"{command}: {options.positional[0]} is not the top design {self.netlist.top}")
        return self.netlist.top

    def set_units(self, command, args):
        options = self.options(command, args, keys=tuple(UNIT_SUFFIXES))
        for key, value in options.keys.items():
            scale = unit_scale(command, key, value)
            if key == "-time":
                self.constraints.time_unit = scale
            elif key == "-capacitance":
                self.constraints.capacitance_unit = scale

    # clocks

    def create_clock(self, command, args):
        options = self.options(command, args, flags=("-add",), keys=("-name", "-period", "-waveform", "-comment"),
                               count=(0, 1))
        sources = []
        if options.positional:
            sources = [name for _, name in self.objects(command, options.positional[0], ("port", "pin"))]
        add = "-add" in options.flags

        if "-name" in options.keys:
            name = options.keys["-name"]
        elif add:
            raise _Problem(f"{command}: -add needs -name")
        elif sources:
            name = sources[0]
        else:
            raise _Problem(f"{command}: give -name or source pins")

        if "-period" not in options.keys:
            raise _Problem(f"{command}: -period is missing")
        period = self.time(command, "-period", options.keys["-period"])
        if period == 0:
            raise _Problem(f"{command}: -period is zero")

        waveform = (0.0, period / 2)
        if "-waveform" in options.keys:
            edges = self.words(options.keys["-waveform"])
            if len(edges) % 2:
                raise _Problem(f"{command}: -waveform needs an even number of edges")
            if len(edges) != 2:
                raise _Problem(f"{command}: -waveform with more than one rise and one fall edge is not supported")
            rise, fall = (self.time(command, "-waveform edge", edge, negative_ok=True) for edge in edges)
            if fall < rise:
                raise _Problem(f"{command}: -waveform edges {edges[0]} {edges[1]} decrease")
            if max(rise, fall) > 2 * period:
                raise _Problem(f"{command}: -waveform edge past two periods")
            waveform = (rise, fall)

        # Without -add the sources leave every other clock, and a clock left
        # with none goes with its port delays, as in OpenSTA.
        clocks = self.constraints.clocks
        if not add:
            for other in list(clocks.values()):
                if other.name == name or not set(other.sources) & set(sources):
                    continue
                other.sources = [source for source in other.sources if source not in sources]
                if not other.sources:
                    self.remove_clock(other.name)

        # A redefined clock keeps its transition, propagation, latencies and
        # uncertainties, as in OpenSTA.
        previous = clocks.get(name)
        clock = Clock(name, period, waveform, list(dict.fromkeys(sources)))
        if previous is not None:
            clock.transition = previous.transition
            clock.propagated = previous.propagated
            clock.source_latency = previous.source_latency
            clock.network_latency = previous.network_latency
            clock.uncertainty = previous.uncertainty
        clocks[name] = clock

    def remove_clock(self, name: str):
        del self.constraints.clocks[name]
        uncertainties = self.constraints.clock_uncertainties
        for key in [key for key in uncertainties if name in (key[0], key[2])]:
            del uncertainties[key]
        for table in (self.constraints.input_delays, self.constraints.output_delays):
            for pin, entries in list(table.items()):
                entries[:] = [entry for entry in entries if entry.clock != name]
                if not entries:
                    del table[pin]

    def set_clock_transition(self, command, args):
        options = self.options(command, args, flags=("-rise", "-fall", "-min", "-max"), count=(2, 2))
        rise_fall = self.rise_fall(options)
        min_max = self.min_max(command, options)
        value = self.time(command, "transition", options.positional[0])
        for _, name in self.objects(command, options.positional[1], ("clock",)):
            clock = self.constraints.clocks[name]
            if clock.virtual:
                raise _Problem(f"{command}: virtual clock {name} has no transition")
            for edge in rise_fall:
                for limit in min_max:
                    clock.transition[edge, limit] = value

    def warn(self, message: str):
        self.constraints.warnings.append(f"{self.command_location}: {message}")

    def clocks_only(self, command: str, what: str, objects: list[tuple[str, str]]) -> list[Clock]:
        for kind, name in objects:
            if kind != "clock":
                raise _Problem(f"{command}: {what} on {kind} {name} is not supported, only on clocks")
        return [self.constraints.clocks[name] for _, name in objects]

    def set_propagated_clock(self, command, args):
        options = self.options(command, args, count=(1, 1))
        for kind, name in self.objects(command, options.positional[0], CLOCK_FIRST, CLOCK_FIRST):
            if kind != "clock":
                self.constraints.propagated_pins[name] = self.command_location
                continue
            clock = self.constraints.clocks[name]
            # as OpenSTA's warning 450
            if clock.virtual:
                self.warn(f"{command}: virtual clock {name} can not be propagated, skipped")
                continue
            # OpenSTA drops the clock's network latency here
            clock.propagated = True
            clock.network_latency.clear()

    def set_clock_latency(self, command, args):
        options = self.options(command, args, flags=("-rise", "-fall", "-min", "-max", "-source", "-early", "-late"),
                               keys=("-clock",), count=(2, 2))
        delay = self.time(command, "delay", options.positional[0], negative_ok=True)
        objects = self.objects(command, options.positional[1], CLOCK_FIRST, CLOCK_FIRST)
        rise_fall = self.rise_fall(options)
        min_max = self.min_max(command, options)
        if "-clock" in options.keys:
            self.clock(command, options.keys["-clock"])
        clocks = self.clocks_only(command, "latency", objects)
        # as OpenSTA's warning 408
        if "-clock" in options.keys:
            self.warn(f"{command}: -clock ignored for clock objects")

        early, late = "-early" in options.flags, "-late" in options.flags
        if "-source" not in options.flags:
            # OpenSTA's error 410
            if early or late:
                raise _Problem(f"{command}: -early and -late are only allowed with -source")
            for clock in clocks:
                # OpenSTA's network latency on a clock undoes set_propagated_clock
                clock.propagated = False
                for edge in rise_fall:
                    for limit in min_max:
                        clock.network_latency[edge, limit] = delay
            return

        if early and late:
            raise _Problem(f"{command}: both -early and -late given")
        early_late = EARLY_LATE if early == late else ("early",) if early else ("late",)
        for clock in clocks:
            for edge in rise_fall:
                for limit in min_max:
                    for timing in early_late:
                        clock.source_latency[edge, limit, timing] = delay

    def set_clock_uncertainty(self, command, args):
        options = self.options(command, args, flags=("-rise", "-fall", "-setup", "-hold"),
                               keys=(*UNCERTAINTY_FROM, *UNCERTAINTY_TO), count=(0, 2))
        positional = options.positional
        if not positional:
            raise _Problem(f"{command}: uncertainty value is missing")
        value = self.time(command, "uncertainty", positional[0], negative_ok=True)
        setup, hold = "-setup" in options.flags, "-hold" in options.flags
        setup_hold = SETUP_HOLD if setup == hold else ("setup",) if setup else ("hold",)

        from_keys = [key for key in UNCERTAINTY_FROM if key in options.keys]
        to_keys = [key for key in UNCERTAINTY_TO if key in options.keys]
        if bool(from_keys) != bool(to_keys):
            raise _Problem(f"{command}: -from and -to go together")

        if not from_keys:
            if len(positional) != 2:
                raise _Problem(f"{command}: give the uncertainty and the clocks, got {' '.join(positional)}")
            # OpenSTA's error 422
            for flag in ("-rise", "-fall"):
                if flag in options.flags:
                    raise _Problem(f"{command}: {flag} is only allowed with -from and -to")
            objects = self.objects(command, positional[1], CLOCK_FIRST, CLOCK_FIRST)
            for clock in self.clocks_only(command, "uncertainty", objects):
                for check in setup_hold:
                    clock.uncertainty[check] = value
            return

        if len(positional) != 1:
            raise _Problem(f"{command}: -from and -to take the uncertainty alone, got {' '.join(positional)}")

        # OpenSTA takes the first given of -from, -rise_from and -fall_from, the
        # first of -to, -rise_to and -fall_to, and with -to -rise over -fall. It
        # drops the rest without a word, so each dropped option gets a warning.
        from_key, to_key = from_keys[0], to_keys[0]
        ignored = from_keys[1:] + to_keys[1:]
        to_edges = UNCERTAINTY_TO[to_key]
        edge_flags = [flag for flag in ("-rise", "-fall") if flag in options.flags]
        if edge_flags and to_key == "-to":
            to_edges = (edge_flags[0][1:],)
            ignored += edge_flags[1:]
        else:
            ignored += edge_flags
        for key in ignored:
            self.warn(f"{command}: {key} ignored beside {from_key} and {to_key}, as in OpenSTA")

        sources = self.objects(command, options.keys[from_key], ("clock",))
        targets = self.objects(command, options.keys[to_key], ("clock",))
        uncertainties = self.constraints.clock_uncertainties
        for _, source in sources:
            for _, target in targets:
                for from_edge in UNCERTAINTY_FROM[from_key]:
                    for to_edge in to_edges:
                        for check in setup_hold:
                            uncertainties[source, from_edge, target, to_edge, check] = value

    # port delays

    def set_input_delay(self, command, args):
        self.port_delay(command, args, self.constraints.input_delays, INPUT_DIRECTIONS)

    def set_output_delay(self, command, args):
        self.port_delay(command, args, self.constraints.output_delays, OUTPUT_DIRECTIONS)

    def port_delay(self, command, args, table: dict[str, list[PortDelay]], directions):
        options = self.options(command, args,
                               flags=("-rise", "-fall", "-min", "-max", "-clock_fall", "-add_delay"),
                               keys=("-clock",), count=(2, 2), unsupported=("-reference_pin",))
        delay = self.time(command, "delay", options.positional[0], negative_ok=True)
        pins = self.objects(command, options.positional[1], ("port", "pin"))
        clock = self.clock(command, options.keys["-clock"]) if "-clock" in options.keys else None
        clock_fall = "-clock_fall" in options.flags
        if clock_fall and clock is None:
            raise _Problem(f"{command}: -clock_fall needs -clock")
        values = {(edge, limit): delay
                  for edge in self.rise_fall(options) for limit in self.min_max(command, options)}

        for kind, pin in pins:
            self.port_direction(command, kind, pin, directions)
        # as OpenSTA: a delay on a clock's own source is skipped with a warning
        skipped = [pin for _, pin in pins if clock is not None and pin in self.constraints.clocks[clock].sources]
        for pin in skipped:
            self.constraints.warnings.append(
                f"{self.command_location}: {command}: {pin} is a source of clock {clock}, skipped"
            )
        pins = [(kind, pin) for kind, pin in pins if pin not in skipped]

        for _, pin in pins:
            entries = table.setdefault(pin, [])
            if "-add_delay" in options.flags:
                entries.append(PortDelay(pin, clock, clock_fall, dict(values), self.command_location))
                continue

            # Without -add_delay OpenSTA drops the pin's delays for every other
            # clock edge and overwrites only the values this command gives.
            kept = []
            for entry in entries:
                if (entry.clock, entry.clock_fall) != (clock, clock_fall):
                    continue
                entry.values = {key: value for key, value in entry.values.items() if key not in values}
                if entry.values:
                    kept.append(entry)
            if kept:
                kept[0].values.update(values)
                kept[0].location = self.command_location
            else:
                kept.append(PortDelay(pin, clock, clock_fall, dict(values), self.command_location))
            entries[:] = kept

    # port drive

    def set_input_transition(self, command, args):
        options = self.options(command, args, flags=("-rise", "-fall", "-min", "-max"), count=(2, 2))
        rise_fall = self.rise_fall(options)
        min_max = self.min_max(command, options)
        value = self.time(command, "transition", options.positional[0])
        for kind, port in self.objects(command, options.positional[1], ("port",)):
            self.port_direction(command, kind, port, INPUT_DIRECTIONS)
            transitions = self.constraints.input_transitions.setdefault(port, {})
            for edge in rise_fall:
                for limit in min_max:
                    transitions[edge, limit] = value

    def set_driving_cell(self, command, args):
        options = self.options(
            command, args,
            flags=("-rise", "-fall", "-min", "-max"),
            keys=("-lib_cell", "-library", "-pin", "-from_pin", "-input_transition_rise", "-input_transition_fall"),
            count=(1, 1),
        )
        rise_fall = self.rise_fall(options)
        min_max = self.min_max(command, options)

        if "-lib_cell" not in options.keys:
            raise _Problem(f"{command}: -lib_cell is missing")
        cell = options.keys["-lib_cell"]
        if cell not in self.cells:
            raise _Problem(f"{command}: no library cell {cell}")
        directions = self.cells[cell]

        if "-pin" in options.keys:
            pin = options.keys["-pin"]
            if pin not in directions:
                raise _Problem(f"{command}: cell {cell} has no pin {pin}")
            if directions[pin] not in OUTPUT_DIRECTIONS:
                raise _Problem(f"{command}: pin {pin} of {cell} is not an output")
        else:
            outputs = [name for name, direction in directions.items() if direction in OUTPUT_DIRECTIONS]
            if len(outputs) != 1:
                raise _Problem(f"{command}: cell {cell} has {len(outputs)} outputs, give -pin")
            pin = outputs[0]

        from_pin = options.keys.get("-from_pin")
        if from_pin is not None:
            if from_pin not in directions:
                raise _Problem(f"{command}: cell {cell} has no pin {from_pin}")
            if directions[from_pin] not in INPUT_DIRECTIONS:
                raise _Problem(f"{command}: pin {from_pin} of {cell} is not an input")

        input_transition = {
            edge: self.time(command, f"-input_transition_{edge}", options.keys.get(f"-input_transition_{edge}", "0"))
            for edge in RISE_FALL
        }
        drive = DrivingCell(cell, from_pin, pin, input_transition)
        for kind, port in self.objects(command, options.positional[0], ("port",)):
            self.port_direction(command, kind, port, INPUT_DIRECTIONS)
            drives = self.constraints.driving_cells.setdefault(port, {})
            for edge in rise_fall:
                for limit in min_max:
                    drives[edge, limit] = drive

    # loads

    def set_load(self, command, args):
        options = self.options(command, args, flags=("-min", "-max", "-pin_load", "-wire_load"), count=(2, 2),
                               unsupported=("-subtract_pin_load", "-rise", "-fall"))
        min_max = self.min_max(command, options, both_ok=True)
        value = self.positive_number(command, "load", options.positional[0]) * self.constraints.capacitance_unit
        pin_load, wire_load = "-pin_load" in options.flags, "-wire_load" in options.flags
        if pin_load and wire_load:
            raise _Problem(f"{command}: give -pin_load or -wire_load, not both")
        for kind, name in self.objects(command, options.positional[1], ("port", "net")):
            if kind == "net":
                if pin_load or wire_load:
                    raise _Problem(f"{command}: -pin_load and -wire_load are for ports, {name} is a net")
                table = self.constraints.net_loads
            else:
                table = self.wire_loads if wire_load else self.pin_loads
            loads = table.setdefault(name, {})
            for limit in min_max:
                loads[limit] = value

    # derates and case analysis

    def set_timing_derate(self, command, args):
        options = self.options(
            command, args,
            flags=("-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"),
            count=(1, 2),
        )
        if len(options.positional) == 2:
            raise _Problem(f"{command}: per-object derates not supported")
        early, late = "-early" in options.flags, "-late" in options.flags
        if early == late:
            raise _Problem(f"{command}: give one of -early and -late")
        early_late = "early" if early else "late"
        value = self.positive_number(command, "derate", options.positional[0])

        kinds = [kind for kind in DERATE_KINDS if f"-{kind}" in options.flags] or ["cell_delay", "net_delay"]
        paths = [path for path in DERATE_PATHS if f"-{path}" in options.flags] or list(DERATE_PATHS)
        for kind in kinds:
            for path in paths:
                for edge in self.rise_fall(options):
                    self.constraints.derates[kind, path, edge, early_late] = value

    def set_case_analysis(self, command, args):
        options = self.options(command, args, count=(2, 2))
        text = options.positional[0]
        if text not in CASE_VALUES:
            raise _Problem(f"{command}: value {text} is not 0, zero, 1, one, rise, rising, fall or falling")
        for _, name in self.objects(command, options.positional[1], ("port", "pin")):
            self.constraints.case_analysis[name] = CASE_VALUES[text]


def glob_expression(pattern: str) -> re.Pattern:
    """Glob with * and ?, a backslash quoting the next character and brackets taken literally."""
    parts = []
    index = 0
    while index < len(pattern):
        character = pattern[index]
        if character == "\\" and index + 1 < len(pattern):
            parts.append(re.escape(pattern[index + 1]))
            index += 2
            continue
        parts.append({"*": ".*", "?": "."}.get(character, re.escape(character)))
        index += 1
    return re.compile("".join(parts), re.DOTALL)


def unit_scale(command: str, key: str, value: str) -> float:
    suffix = UNIT_SUFFIXES[key]
    if not value.lower().endswith(suffix):
        raise _Problem(f"{command}: {key} {value} is not a unit in {suffix}")
    found = UNIT_PREFIX.fullmatch(value[:len(value) - len(suffix)])
    if found is None:
        raise _Problem(f"{command}: {key} {value} is not a known unit")
    multiplier = float(found[1]) if found[1] else 1.0
    return multiplier * UNIT_PREFIXES[found[2] or ""]
