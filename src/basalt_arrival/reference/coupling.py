"""Coupling capacitance in SPEF: grounded copies, and net capacitances from OpenSTA and from our reader."""

from __future__ import annotations

import math
import os
import re
import tkinter
from collections.abc import Iterable
from dataclasses import dataclass, field
from pathlib import Path

from ..config import ROOT
from ..design.netlist import Netlist
from ..design.spef import NAME_REFERENCE, NUMBER, UNITS, SpefSyntax
from ..errors import DesignError
from .opensta import (
    MESSAGE_LINE, OpenStaError, _paths, _scale, failure_message, in_work_dir, run_sta, split_record, sta_script,
)

SCRIPT = ROOT / "tcl" / "opensta_net_caps.tcl"
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
LISTS = ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS")
# OpenSTA works out a net's wire capacitance in single precision from sums that hold the
# pin capacitances as well, so its figure is good to a few units in the last place of the
# net's whole capacitance (1.7 apart between min and max on gcd), not of the wire's alone.
SINGLE_PRECISION_ULP = 2.0 ** -23
OPENSTA_ULPS = 4
# report_net -digits 6 prints six decimals of the capacitance unit
REPORT_DECIMALS = 1e-6
RECORD_FIELDS = {"units": 1, "net": 5, "pin": 2}
REPORTED_WIRE = re.compile(r"^Wire capacitance: (?P<low>\S+?)(?:-(?P<high>\S+))?$")


class CouplingError(DesignError):
    pass


# SPEF nets as written

@dataclass(frozen=True)
class Coupling:
    line: int
    own: str
    other: str
    value: float
    rounding: float


@dataclass(eq=False)
class SpefNet:
    """One *D_NET; names follow the netlist (hierarchy by /, bus bits in [ ]), capacitances in farads."""

    name: str
    line: int
    total: float
    # sum of its *CAP entries, couplings at full value, and how far printed digits let it part from total
    capacitance: float
    rounding: float
    pins: dict[str, str] = field(default_factory=dict)
    couplings: list[Coupling] = field(default_factory=list)


@dataclass(eq=False)
class SpefCouplings:
    path: Path
    nets: dict[str, SpefNet]
    # *CONN node to its pin (inst/PIN or port), over every net
    pins: dict[str, str]

    def pin(self, node: str) -> str | None:
        return self.pins.get(node)


@dataclass
class _Entry:
    line: int
    nodes: tuple[str, ...]
    named_after_net: tuple[bool, ...]
    value: float
    rounding: float
    tokens: tuple[str, ...]


@dataclass(eq=False)
class _OpenNet:
    spef_name: str
    line: int
    total: float
    rounding: float
    part: str = "*D_NET"
    connections: dict[str, str] = field(default_factory=dict)
    members: set[str] = field(default_factory=set)
    entries: list[_Entry] = field(default_factory=list)


def read_couplings(path: str | Path) -> SpefCouplings:
    """Every *D_NET with its couplings; fails unless each coupling is written in both nets' sections."""
    return _Reader(Path(path)).read()[0]


def ground_couplings(source: str | Path, target: str | Path) -> SpefCouplings:
    """Writes source to target with each coupling as a ground capacitance on its own net's node.

    Every other line is copied as it stands, the *D_NET totals included.
    Returns the nets of the source as read.
    """
    source, target = Path(source), Path(target)
    if source.resolve() == target.resolve():
        raise CouplingError(f"{source}: the grounded copy would overwrite its source")
    reader = _Reader(source)
    couplings, rewrites = reader.read()

    # The line's own node keeps the spelling of the file, name-map reference and escapes alike.
    lines = reader.text_lines
    for number, (index, own, value) in rewrites.items():
        text = lines[number - 1]
        ending = text[len(text.rstrip("\r\n")):]
        lines[number - 1] = f"{index} {own} {value}{ending}"

    partial = target.with_name(target.name + ".partial")
    with open(partial, "w", encoding="utf-8", newline="") as handle:
        handle.writelines(lines)
    os.replace(partial, target)
    return couplings


def _half_unit(token: str) -> float:
    """Half a unit in the last printed digit; a printed zero is exact."""
    if float(token) == 0:
        return 0.0
    mantissa, _, exponent = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


class _Reader(SpefSyntax):
    error = CouplingError
    # port and supply lists are passed over
    listings = LISTS[1:]

    def __init__(self, path: Path):
        super().__init__(path)
        self.text_lines: list[str] = []
        self.capacitance_unit: float | None = None
        self.open_net: _OpenNet | None = None
        self.nets: dict[str, SpefNet] = {}
        self.owners: dict[str, tuple[str, int]] = {}
        self.pins: dict[str, str] = {}
        # line number: index, own node and value tokens of its grounded form
        self.rewrites: dict[int, tuple[str, str, str]] = {}
        self.seen_spef = False

    def read(self) -> tuple[SpefCouplings, dict[int, tuple[str, str, str]]]:
        try:
            with open(self.path, encoding="utf-8", newline="") as handle:
                self.text_lines = handle.readlines()
        except OSError as error:
            raise CouplingError(f"{self.path}: cannot read SPEF: {error.strerror}") from None
        except UnicodeDecodeError as error:
            raise CouplingError(f"{self.path}: not UTF-8 text ({error.reason})") from None

        for number, tokens in self.tokenize(enumerate(self.text_lines, 1)):
            self.line(number, tokens)
        last = max(len(self.text_lines), 1)
        if not self.seen_spef:
            self.fail(last, "no *SPEF line")
        self.unclosed(last)
        if not self.nets:
            self.fail(last, "no *D_NET in the file")
        self.check_mirrored()
        return SpefCouplings(self.path, self.nets, self.pins), self.rewrites

    # tokens

    def comment_opened(self, number: int):
        self.fail(number, "block comments /* */ are not read here")

    def number(self, line: int, token: str, what: str) -> float:
        if not NUMBER.fullmatch(token):
            self.fail(line, f"{what} {token} is not a number")
        value = float(token)
        if value < 0 or not math.isfinite(value):
            self.fail(line, f"{what} {token} is negative or not finite")
        return value

    # names

    def node(self, line: int, token: str) -> tuple[str, str]:
        """The node as written after name-map expansion, and its unescaped form for comparison."""
        self.node_token(line, token)
        if token.startswith("*") and not NAME_REFERENCE.fullmatch(token):
            self.fail(line, f"node {token} is a keyword, so the entry is garbled")
        raw = self.expand(line, token)
        return raw, self.unescape(raw)

    def named_after(self, raw: str, net: _OpenNet) -> bool:
        parts = self.split_last(raw)
        return parts is not None and parts[1].isdigit() and self.netlist_name(parts[0]) == net.spef_name

    # lines

    def listing(self, number: int, tokens: list[str]):
        pass

    def keyword(self, number: int, head: str, values: list[str]):
        net = self.open_net
        if head == "*SPEF":
            self.seen_spef = True
        elif not self.seen_spef:
            self.fail(number, f"a SPEF file starts with *SPEF, found {head}")
        if head in HEADER:
            if net is not None or self.section is not None:
                self.fail(number, f"{head} after the header")
            self.header(number, head, values)
            return

        if head in ("*CONN", "*CAP", "*RES", "*END"):
            self.net_part(number, head, values)
            return
        if net is not None:
            self.fail(number, f"{head} inside *D_NET {net.spef_name} of line {net.line}")
        if head == "*D_NET":
            self.open(number, values)
        elif head in LISTS:
            self.section = head
        else:
            self.fail(number, f"{head} is not read here, only *D_NET detailed nets")

    def header(self, number: int, head: str, values: list[str]):
        if head in ("*DIVIDER", "*DELIMITER"):
            if len(values) != 1 or len(values[0]) != 1:
                self.fail(number, f"{head} takes one character")
            self.separator(head, values)
        elif head == "*BUS_DELIMITER":
            if not 1 <= len("".join(values)) <= 2:
                self.fail(number, f"{head} takes an opening and a closing bus character")
            self.separator(head, values)
        elif head == "*C_UNIT":
            scales = UNITS[head][1]
            if len(values) != 2 or values[1].upper() not in scales:
                self.fail(number, f"unit not understood: {head} {' '.join(values)}")
            self.capacitance_unit = self.number(number, values[0], "unit") * scales[values[1].upper()]
            if self.capacitance_unit <= 0:
                self.fail(number, f"unit not understood: {head} {' '.join(values)}")

    def name_map_entry(self, number: int, tokens: list[str]):
        index = self.name_map_index(number, tokens)
        if index in self.name_map:
            self.fail(number, f"name-map index {tokens[0]} given twice")
        self.name_map[index] = (tokens[1], number)

    def open(self, number: int, values: list[str]):
        if self.capacitance_unit is None:
            self.fail(number, "*D_NET before *C_UNIT")
        if len(values) not in (2, 4) or (len(values) == 4 and values[2] != "*V"):
            self.fail(number, "a *D_NET line is *D_NET net total [*V confidence]")
        name = self.netlist_name(self.expand(number, values[0]))
        total = self.number(number, values[1], "total capacitance")
        if name in self.nets:
            self.fail(number, f"net {name} given twice, first at line {self.nets[name].line}")
        self.section = None
        self.open_net = _OpenNet(name, number, total * self.capacitance_unit,
                                 _half_unit(values[1]) * self.capacitance_unit)

    def connection(self, number: int, tokens: list[str], net: _OpenNet):
        if len(tokens) < 2:
            self.fail(number, f"{tokens[0]} names no node")
        raw, node = self.node(number, tokens[1])
        if node in net.members:
            self.fail(number, f"node {node} listed twice in *CONN of net {net.spef_name}")
        net.members.add(node)
        if tokens[0] != "*N":
            net.connections[node] = self.pin(number, tokens[0], raw, node)

    def capacitor(self, number: int, tokens: list[str], net: _OpenNet):
        if len(tokens) not in (3, 4):
            self.fail(number, f"a *CAP entry is index node [node] value, found {len(tokens)} fields")
        self.index(number, tokens[0], "*CAP")
        value = self.number(number, tokens[-1], "capacitance")
        written = [self.node(number, token) for token in tokens[1:-1]]
        nodes = tuple(node for _, node in written)
        if len(nodes) == 2 and nodes[0] == nodes[1]:
            self.fail(number, f"coupling capacitor from node {nodes[0]} to itself")
        if len(nodes) == 1:
            net.members.add(nodes[0])
        net.entries.append(_Entry(number, nodes, tuple(self.named_after(raw, net) for raw, _ in written),
                                  value * self.capacitance_unit,
                                  _half_unit(tokens[-1]) * self.capacitance_unit, tuple(tokens)))

    def resistor(self, number: int, tokens: list[str], net: _OpenNet):
        if len(tokens) != 4:
            self.fail(number, f"a *RES entry is index node node value, found {len(tokens)} fields")
        self.index(number, tokens[0], "*RES")
        self.number(number, tokens[3], "resistance")
        for token in tokens[1:3]:
            net.members.add(self.node(number, token)[1])

    def close(self, number: int, net: _OpenNet):
        couplings: list[Coupling] = []
        capacitance = rounding = 0.0
        for entry in net.entries:
            capacitance += entry.value
            rounding += entry.rounding
            if len(entry.nodes) == 1:
                continue
            own = self.own_side(entry, net.members, net)
            couplings.append(Coupling(entry.line, entry.nodes[own], entry.nodes[1 - own], entry.value,
                                      entry.rounding))
            self.rewrites[entry.line] = (entry.tokens[0], entry.tokens[1 + own], entry.tokens[-1])

        # the written total against its entries
        bound = net.rounding + rounding + 1e-9 * capacitance
        if abs(capacitance - net.total) > bound:
            self.fail(net.line, f"*CAP entries of net {net.spef_name} sum to {capacitance / 1e-15:.6g} fF,"
                                f" its total is {net.total / 1e-15:.6g} fF")

        for node in net.members | {coupling.own for coupling in couplings}:
            if node in self.owners:
                other, line = self.owners[node]
                self.fail(net.line, f"node {node} belongs to net {net.spef_name} and to net {other}"
                                    f" of line {line}")
            self.owners[node] = (net.spef_name, net.line)
        self.pins.update(net.connections)
        self.nets[net.spef_name] = SpefNet(net.spef_name, net.line, net.total, capacitance,
                                           net.rounding + rounding, dict(net.connections), couplings)
        self.open_net = None

    def check_mirrored(self):
        """Each coupling must stand in the other net's section too, with the same value."""
        waiting: dict[tuple[str, str], list[Coupling]] = {}
        for net in self.nets.values():
            for coupling in net.couplings:
                if coupling.other not in self.owners:
                    self.fail(coupling.line, f"coupling capacitor of net {net.name} reaches node {coupling.other},"
                                             f" which is a node of no *D_NET in the file")
                waiting.setdefault((coupling.own, coupling.other), []).append(coupling)
        # one mirror for each coupling, both ways
        for (own, other), couplings in waiting.items():
            mirrors = list(waiting.get((other, own), []))
            for coupling in sorted(couplings, key=lambda coupling: coupling.value):
                match = next((mirror for mirror in sorted(mirrors, key=lambda mirror: mirror.value)
                              if abs(mirror.value - coupling.value) <= mirror.rounding + coupling.rounding), None)
                if match is None:
                    self.fail(coupling.line, f"coupling capacitor {own} to {other} of net {self.owners[own][0]}"
                                             f" is not written with the same value in *D_NET {self.owners[other][0]}")
                mirrors.remove(match)


# OpenSTA's side

@dataclass(eq=False)
class OpenStaNets:
    # wire capacitance in farads, by net as OpenSTA names it (the highest net across hierarchy)
    wire_capacitance: dict[str, float]
    # wire and pin capacitance, for the precision of the wire's figure
    total_capacitance: dict[str, float]
    # every leaf pin to its net, "" where unconnected
    pins: dict[str, str]

    def precision(self, net: str) -> float:
        return OPENSTA_ULPS * SINGLE_PRECISION_ULP * self.total_capacitance[net]

    def agrees(self, net: str, value: float, rounding: float = 0.0) -> bool:
        """True where the net's wire capacitance is value within OpenSTA's precision and rounding."""
        return abs(self.wire_capacitance[net] - value) <= self.precision(net) + rounding


def run_net_capacitances(liberties, verilog, top: str, spef, work_dir=None) -> OpenStaNets:
    """Every net's wire capacitance as OpenSTA 3.1.0 holds it after read_spef.

    Each figure is held against the wire capacitance that report_net prints
    for the same net. Any sta message, crash or unparsed line raises OpenStaError.
    """
    settings = {"liberties": _paths(liberties, "Liberty"), "verilog": _paths(verilog, "Verilog"),
                "top": [top], "spef": _paths([spef], "SPEF")}
    script = sta_script(settings, ("liberties", "verilog"), SCRIPT)
    return in_work_dir(work_dir, "basalt-net-caps-", lambda folder: _run(folder, script))


def _run(folder: Path, script: str) -> OpenStaNets:
    where = f"OpenSTA net capacitance run in {folder}"
    return parse_output(run_sta(folder, script, "opensta_net_caps", where, "OpenSTA net capacitance run"), where)


def parse_output(text: str, where: str = "OpenSTA output") -> OpenStaNets:
    """Read the lines that tcl/opensta_net_caps.tcl prints."""
    tcl = tkinter.Tcl()
    records: dict[str, list] = {kind: [] for kind in RECORD_FIELDS}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if MESSAGE_LINE.match(line):
            raise OpenStaError(f"{where}, output line {number}: {line.strip()}")
        if line.startswith("basalt failed"):
            raise OpenStaError(f"{where}, output line {number}: {failure_message(tcl, line)}")
        if line == "basalt done" and not done:
            done = True
            continue
        if done or not line.startswith("basalt "):
            raise OpenStaError(f"{where}, output line {number}: unexpected line {line!r}")
        kind, fields = split_record(tcl, line, number, where, RECORD_FIELDS)
        records[kind].append((number, fields))
    if not done:
        raise OpenStaError(f"{where}: output ends before the run finished")
    if len(records["units"]) != 1:
        raise OpenStaError(f"{where}: expected one units record, found {len(records['units'])}")
    if not records["net"]:
        raise OpenStaError(f"{where}: no net records")

    number, (unit,) = records["units"][0]
    unit = _scale(unit, f"{where}, output line {number}")
    capacitances: dict[str, float] = {}
    totals: dict[str, float] = {}
    for number, (name, low, high, total, reported) in records["net"]:
        at = f"{where}, output line {number}"
        if name in capacitances:
            raise OpenStaError(f"{at}: net {name} twice")
        low, high, total = _float(low, at), _float(high, at), _float(total, at)
        if total < high:
            raise OpenStaError(f"{at}: net {name} has wire capacitance {high} above its total {total}")
        if abs(high - low) > OPENSTA_ULPS * SINGLE_PRECISION_ULP * total:
            raise OpenStaError(f"{at}: net {name} has wire capacitance {low} min and {high} max")
        _check_reported(name, (low, high), reported, unit, at)
        capacitances[name] = high
        totals[name] = total

    pins: dict[str, str] = {}
    for number, (name, net) in records["pin"]:
        if name in pins:
            raise OpenStaError(f"{where}, output line {number}: pin {name} twice")
        if net and net not in capacitances:
            raise OpenStaError(f"{where}, output line {number}: pin {name} is on net {net}, which has no net record")
        pins[name] = net
    return OpenStaNets(capacitances, totals, pins)


def _float(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OpenStaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise OpenStaError(f"{where}: wire capacitance {text}")
    return value


def _check_reported(name: str, figures: tuple[float, float], reported: str, unit: float, where: str):
    match = REPORTED_WIRE.fullmatch(reported)
    if match is None:
        raise OpenStaError(f"{where}: report_net line {reported!r} for net {name} is not understood")
    printed = (match["low"], match["high"] or match["low"])
    for figure, text in zip(figures, printed):
        value = _float(text, where)
        if abs(value - figure / unit) > 0.5 * REPORT_DECIMALS * 1.01:
            raise OpenStaError(f"{where}: net {name} has wire capacitance {figure} F where report_net"
                               f" prints {text} at a unit of {unit} F")


# our side

@dataclass(eq=False)
class OurNets:
    netlist: Netlist
    # total capacitance of each net's RC network in farads, couplings grounded at full value
    capacitance: dict[str, float]


def our_net_capacitances(liberties, verilog, top: str, spef) -> OurNets:
    """Net capacitances as the timing run reads them, netlist and SPEF read as load_design reads them."""
    from ..design.spef import read_spef
    from ..design.verilog import read_verilog
    from ..liberty.cache import load_liberty
    from ..timing.library import Libraries

    if isinstance(liberties, (str, os.PathLike)):
        liberties = [liberties]
    libraries = Libraries([load_liberty(path) for path in liberties])
    netlist = read_verilog(Path(verilog), top, libraries.pin_directions())
    parasitics = read_spef(Path(spef), netlist)
    return OurNets(netlist, {name: network.total_capacitance for name, network in parasitics.nets.items()})


# comparison

@dataclass(frozen=True)
class Departure:
    net: str
    theirs: float
    ours: float

    @property
    def shortfall(self) -> float:
        return self.ours - self.theirs


def compare_capacitances(theirs: dict[str, float], ours: dict[str, float], threshold: float) -> list[Departure]:
    """Nets whose figures part by more than threshold, the largest first; every net must be on both sides."""
    missing = sorted(set(ours) - set(theirs))
    extra = sorted(set(theirs) - set(ours))
    if missing or extra:
        raise CouplingError(f"nets differ: {len(missing)} of ours not in OpenSTA ({', '.join(missing[:5])}),"
                            f" {len(extra)} of OpenSTA not ours ({', '.join(extra[:5])})")
    departures = [Departure(net, theirs[net], ours[net]) for net in ours
                  if abs(theirs[net] - ours[net]) > threshold]
    return sorted(departures, key=lambda departure: (-abs(departure.shortfall), departure.net))


def format_departures(departures: Iterable[Departure]) -> str:
    lines = [f"{'net':<24} {'OpenSTA fF':>11} {'ours fF':>11} {'short fF':>11}"]
    for departure in departures:
        lines.append(f"{departure.net:<24} {departure.theirs / 1e-15:>11.4f} {departure.ours / 1e-15:>11.4f}"
                     f" {departure.shortfall / 1e-15:>11.4f}")
    return "\n".join(lines)


def compare_pins(netlist: Netlist, theirs: dict[str, str]) -> list[str]:
    """Leaf pins whose name or net differs between our flattened netlist and OpenSTA, one line each."""
    ours = {f"{instance.name}/{pin}": net or "" for instance in netlist.instances.values()
            for pin, net in instance.pins.items()}
    lines = [f"pin {pin} only in ours" for pin in sorted(set(ours) - set(theirs))]
    lines += [f"pin {pin} only in OpenSTA" for pin in sorted(set(theirs) - set(ours))]
    for pin in sorted(set(ours) & set(theirs)):
        if ours[pin] != theirs[pin]:
            lines.append(f"pin {pin} on net {ours[pin] or 'none'} in ours and {theirs[pin] or 'none'} in OpenSTA")
    return lines
