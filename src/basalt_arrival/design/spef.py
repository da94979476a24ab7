"""SPEF (IEEE 1481) detailed nets: reader and writer."""

from __future__ import annotations

import math
import os
import re
import string
from collections.abc import Iterable, Iterator
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

from basalt_arrival.design.netlist import Location, Netlist, split_pin
from basalt_arrival.errors import DesignError

UNITS = {
    "*T_UNIT": ("time", {"NS": 1e-9, "PS": 1e-12}),
    "*C_UNIT": ("capacitance", {"PF": 1e-12, "FF": 1e-15}),
    "*R_UNIT": ("resistance", {"OHM": 1.0, "KOHM": 1e3}),
    "*L_UNIT": ("inductance", {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}),
}
REQUIRED_HEADER = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", *UNITS)
OPTIONAL_HEADER = ("*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
SECTIONS = ("*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*PORTS", "*D_NET", "*CONN", "*CAP", "*RES", "*END")
REFUSED = ("*R_NET", "*R_PNET", "*D_PNET", "*INDUC", "*DEFINE", "*PDEFINE", "*PHYSICAL_PORTS",
           "*VARIATION_PARAMETERS")
NET_PARTS = ("*CONN", "*CAP", "*RES")
HIERARCHY_CHARACTERS = "./:|"
BUS_OPENINGS = "[{(<:."
BUS_CLOSINGS = "]})>"
PORT_DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}

KEYWORD = re.compile(r"\*[A-Za-z_]\w*")
INDEX = re.compile(r"\*(\d+)")
NAME_REFERENCE = re.compile(r"\*(\d+)(.*)", re.DOTALL)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
PLAIN_CHARACTERS = frozenset(string.ascii_letters + string.digits + "_/[]")

# units of the files we write
WRITTEN_CAPACITANCE = 1e-15
WRITTEN_RESISTANCE = 1.0


@dataclass(eq=False)
class RCNetwork:
    net: str
    declared_capacitance: float
    capacitance: dict[str, float]
    resistors: list[tuple[str, str, float]]
    pins: dict[str, str]
    driver: str | None
    location: Location | None = None

    @property
    def total_capacitance(self) -> float:
        return sum(self.capacitance.values())


@dataclass(eq=False)
class Parasitics:
    path: Path
    design: str
    nets: dict[str, RCNetwork]
    # SI scale of each SPEF unit: time, capacitance, resistance, inductance
    units: dict[str, float] = field(default_factory=dict)


def read_spef(path: str | Path, netlist: Netlist | None = None) -> Parasitics:
    return _Reader(Path(path), netlist).read()


def unreached_nodes(nodes: Iterable[str], resistors: Iterable[tuple[str, str, float]],
                    start: str | None) -> list[str]:
    """Nodes not joined to start through resistors, in the order given."""
    nodes = list(dict.fromkeys(nodes))
    if start is None:
        if not nodes:
            return []
        start = nodes[0]
    neighbours: dict[str, list[str]] = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    reached = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    return [node for node in nodes if node not in reached]


def _netlist_pins(netlist: Netlist, net: str) -> list[str]:
    entry = netlist.nets[net]
    return ([entry.driver] if entry.driver is not None else []) + list(entry.loads)


def _nets_needing_parasitics(netlist: Netlist) -> list[str]:
    return [name for name, net in netlist.nets.items() if net.driver is not None and net.loads]


def _missing_nets_message(missing: list[str], netlist: Netlist) -> str:
    if len(missing) == 1:
        return f"net {missing[0]} of the netlist {netlist.path} is missing from the SPEF"
    return f"nets {', '.join(missing)} of the netlist {netlist.path} are missing from the SPEF"


@dataclass
class _Coupling:
    line: int
    nodes: tuple[str, str]
    named_after_net: tuple[bool, bool]
    value: float


@dataclass
class _OpenNet:
    spef_name: str
    name: str
    line: int
    declared: float
    part: str = "*D_NET"
    connections: dict[str, tuple[str, str, int]] = field(default_factory=dict)
    coordinate_nodes: list[str] = field(default_factory=list)
    driver: tuple[str, str, int] | None = None
    # grounded entries as (node, value), coupling entries as _Coupling, in file order
    capacitors: list[tuple[str, float] | _Coupling] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)


class SpefSyntax:
    """What the SPEF readers share: tokens, numbers, names and the parts of a *D_NET.

    A reader adds keyword, name_map_entry, connection, capacitor, resistor and close;
    its open nets carry part, spef_name and line.
    """

    error = DesignError
    # sections besides *NAME_MAP whose lines go to listing()
    listings: tuple[str, ...] = ()

    def __init__(self, path: Path):
        self.path = path
        self.divider = "/"
        self.delimiter = ":"
        self.bus: tuple[str, str | None] = ("[", "]")
        # index: name and the line that maps it
        self.name_map: dict[int, tuple[str, int]] = {}
        self.section: str | None = None
        self.open_net = None

    def fail(self, line: int, message: str):
        raise self.error(f"{self.path}, line {line}: {message}")

    # tokens

    def tokenize(self, lines: Iterable[tuple[int, str]]) -> Iterator[tuple[int, list[str]]]:
        comment_line = 0
        for number, text in lines:
            if not comment_line and not any(mark in text for mark in ("\\", '"', "//", "/*")):
                tokens = text.split()
            else:
                tokens, comment_line = self.split(text, number, comment_line)
            if tokens:
                yield number, tokens
        if comment_line:
            self.fail(comment_line, "comment /* is never closed")

    def split(self, text: str, number: int, comment_line: int) -> tuple[list[str], int]:
        tokens: list[str] = []
        current: list[str] = []

        def flush():
            if current:
                tokens.append("".join(current))
                current.clear()

        index = 0
        while index < len(text):
            character = text[index]
            if comment_line:
                if text.startswith("*/", index):
                    comment_line = 0
                    index += 2
                else:
                    index += 1
            elif character == "\\":
                if index + 1 >= len(text) or text[index + 1] in "\r\n":
                    self.fail(number, "escape character \\ at the end of the line")
                current.append(text[index:index + 2])
                index += 2
            elif text.startswith("//", index):
                break
            elif text.startswith("/*", index):
                self.comment_opened(number)
                flush()
                comment_line = number
                index += 2
            elif character == '"' and not current:
                end = text.find('"', index + 1)
                if end < 0:
                    self.fail(number, "quoted string is never closed")
                tokens.append(text[index:end + 1])
                index = end + 1
            elif character.isspace():
                flush()
                index += 1
            else:
                current.append(character)
                index += 1
        flush()
        return tokens, comment_line

    def comment_opened(self, number: int):
        """Called at each /*; a reader that refuses block comments fails here."""

    def number(self, line: int, token: str, what: str) -> float:
        if NUMBER.fullmatch(token):
            return float(token)
        parts = token.split(":")
        if len(parts) == 3 and all(NUMBER.fullmatch(part) for part in parts):
            self.fail(line, f"{what} {token}: min:typ:max triplets are not supported")
        self.fail(line, f"{what} {token} is not a number")

    def index(self, line: int, token: str, what: str) -> int:
        if not (token.isascii() and token.isdigit()):
            self.fail(line, f"{what} index {token} is not a whole number")
        return int(token)

    def node_token(self, number: int, token: str) -> str:
        if NUMBER.fullmatch(token):
            self.fail(number, f"node {token} is a number, so the entry is garbled")
        return token

    # names

    def name_map_index(self, number: int, tokens: list[str]) -> int:
        if len(tokens) != 2 or not INDEX.fullmatch(tokens[0]):
            self.fail(number, f"a *NAME_MAP entry is *index name, found {' '.join(tokens)}")
        return int(tokens[0][1:])

    def expand(self, line: int, token: str) -> str:
        """Replaces a leading *N name-map reference, as in *12 or *12:A."""
        match = NAME_REFERENCE.fullmatch(token)
        if match is None:
            return token
        index = int(match.group(1))
        if index not in self.name_map:
            self.fail(line, f"undefined name-map index *{match.group(1)}")
        return self.name_map[index][0] + match.group(2)

    def unescape(self, raw: str) -> str:
        if "\\" not in raw:
            return raw
        return re.sub(r"\\(.)", r"\1", raw, flags=re.DOTALL)

    def netlist_name(self, raw: str) -> str:
        return netlist_name(raw, self.divider, self.bus)

    def split_last(self, raw: str) -> tuple[str, str] | None:
        return split_last(raw, self.delimiter)

    def separator(self, head: str, values: list[str]):
        """Takes a *DIVIDER, *DELIMITER or *BUS_DELIMITER that the reader has checked."""
        characters = "".join(values)
        if head == "*DIVIDER":
            self.divider = characters
        elif head == "*DELIMITER":
            self.delimiter = characters
        else:
            self.bus = (characters[0], characters[1] if len(characters) == 2 else None)

    def pin(self, number: int, kind: str, raw: str, node: str) -> str:
        """The netlist pin of a *P or *I node: a port, or inst/PIN."""
        if kind == "*P":
            return self.netlist_name(raw)
        parts = self.split_last(raw)
        if parts is None:
            self.fail(number, f"instance pin {node} lacks the delimiter {self.delimiter}")
        return f"{self.netlist_name(parts[0])}/{self.netlist_name(parts[1])}"

    # lines

    def line(self, number: int, tokens: list[str]):
        head = tokens[0]
        net = self.open_net
        if net is not None and net.part == "*CONN" and head in ("*P", "*I", "*N"):
            self.connection(number, tokens, net)
        elif KEYWORD.fullmatch(head):
            self.keyword(number, head, tokens[1:])
        elif net is not None and net.part == "*CAP":
            self.capacitor(number, tokens, net)
        elif net is not None and net.part == "*RES":
            self.resistor(number, tokens, net)
        elif net is None and self.section == "*NAME_MAP":
            self.name_map_entry(number, tokens)
        elif net is None and self.section in self.listings:
            self.listing(number, tokens)
        else:
            where = f"in {net.part} of *D_NET {net.spef_name}" if net is not None else "here"
            self.fail(number, f"unexpected line starting {head} {where}")

    def net_part(self, number: int, head: str, values: list[str]):
        """*CONN, *CAP, *RES or *END."""
        net = self.open_net
        if net is None:
            self.fail(number, f"{head} outside a *D_NET")
        if values:
            self.fail(number, f"{head} takes no values, found {len(values)}")
        if head == "*END":
            self.close(number, net)
            return
        order = ("*D_NET", *NET_PARTS)
        if order.index(head) <= order.index(net.part):
            self.fail(number, f"{head} after {net.part} in *D_NET {net.spef_name}")
        net.part = head

    def unclosed(self, line: int):
        net = self.open_net
        if net is not None:
            self.fail(line, f"file ends inside *D_NET {net.spef_name} of line {net.line}, no *END")

    def own_side(self, entry, members: set[str], net) -> int:
        """Which end of a coupling capacitor is on net: 0 or 1."""
        owned = [node in members or named for node, named in zip(entry.nodes, entry.named_after_net)]
        if all(owned):
            self.fail(entry.line, f"coupling capacitor joins {entry.nodes[0]} and {entry.nodes[1]},"
                                  f" both nodes of net {net.spef_name}")
        if not any(owned):
            self.fail(entry.line, f"coupling capacitor joins {entry.nodes[0]} and {entry.nodes[1]},"
                                  f" neither a node of net {net.spef_name}")
        return owned.index(True)


class _Reader(SpefSyntax):
    listings = ("*PORTS",)

    def __init__(self, path: Path, netlist: Netlist | None):
        super().__init__(path)
        self.netlist = netlist
        self.header: dict[str, int] = {}
        self.header_done = False
        self.design = ""
        self.units: dict[str, float] = {}
        self.ports: dict[str, int] = {}
        self.open_net: _OpenNet | None = None
        self.nets: dict[str, RCNetwork] = {}
        self.last_line = 0

    def read(self) -> Parasitics:
        first = True
        for number, tokens in self.lines():
            if first and tokens[0] != "*SPEF":
                self.fail(number, f"a SPEF file starts with *SPEF, found {tokens[0]}")
            first = False
            self.line(number, tokens)
        last = max(self.last_line, 1)
        if first:
            self.fail(last, "empty file, no *SPEF line")
        self.unclosed(last)
        self.end_header(last)

        if self.netlist is not None:
            missing = [name for name in _nets_needing_parasitics(self.netlist) if name not in self.nets]
            if missing:
                self.fail(last, _missing_nets_message(missing, self.netlist))
        return Parasitics(self.path, self.design, self.nets, dict(self.units))

    # tokens

    def lines(self) -> Iterator[tuple[int, list[str]]]:
        try:
            handle = open(self.path, "rb")
        except OSError as error:
            raise DesignError(f"{self.path}: cannot read SPEF: {error.strerror}") from None
        with handle:
            yield from self.tokenize(self.decoded(handle))

    def decoded(self, handle) -> Iterator[tuple[int, str]]:
        for number, raw in enumerate(handle, 1):
            self.last_line = number
            try:
                text = raw.decode("utf-8")
            except UnicodeDecodeError:
                self.fail(number, "not UTF-8 text")
            yield number, text

    # names

    def own_node(self, number: int, raw: str, node: str, net: _OpenNet):
        """A node of this net: a *CONN entry, or an internal node written net:N with N an integer."""
        if node in net.connections or node in net.coordinate_nodes:
            return
        parts = self.split_last(raw)
        if parts is not None and parts[1].isdigit() and self.named_after(raw, net):
            return
        self.fail(number, f"node {node} is neither in *CONN of net {net.spef_name} nor an internal node"
                          f" {net.spef_name}{self.delimiter}N with N an integer")

    def named_after(self, raw: str, net: _OpenNet) -> bool:
        """True for an internal node written net:N of this net."""
        parts = self.split_last(raw)
        if parts is None:
            return False
        prefix = self.netlist_name(parts[0])
        if prefix in (net.spef_name, net.name):
            return True
        return self.netlist is not None and self.netlist.net_name(prefix) == net.name

    # lines

    def keyword(self, number: int, head: str, values: list[str]):
        if head in REFUSED:
            self.fail(number, f"{head} is not supported, only *D_NET detailed nets are read")
        if head in REQUIRED_HEADER or head in OPTIONAL_HEADER:
            if self.header_done:
                self.fail(number, f"{head} after the header")
            if head in self.header:
                self.fail(number, f"{head} given twice, first at line {self.header[head]}")
            self.header[head] = number
            self.header_entry(number, head, values)
            return
        if head not in SECTIONS:
            self.fail(number, f"unknown keyword {head}")
        self.end_header(number)

        if head in NET_PARTS or head == "*END":
            self.net_part(number, head, values)
            return
        net = self.open_net
        if net is not None:
            self.fail(number, f"{head} inside *D_NET {net.spef_name} of line {net.line}, *END missing")
        if head == "*D_NET":
            self.open(number, values)
        elif head in ("*NAME_MAP", "*PORTS"):
            if values:
                self.fail(number, f"{head} takes no values, found {len(values)}")
            self.section = head
        else:
            if not values:
                self.fail(number, f"{head} names no net")
            self.section = None

    def header_entry(self, number: int, head: str, values: list[str]):
        if head in UNITS:
            quantity, scales = UNITS[head]
            if len(values) != 2:
                self.fail(number, f"{head} takes a number and a unit, found {len(values)} fields")
            scale = scales.get(values[1].upper())
            if not NUMBER.fullmatch(values[0]) or float(values[0]) <= 0 or scale is None:
                self.fail(number, f"unit not understood: {head} {' '.join(values)}"
                                  f" (units are {', '.join(scales)})")
            self.units[quantity] = float(values[0]) * scale
        elif head in ("*DIVIDER", "*DELIMITER"):
            if len(values) != 1 or len(values[0]) != 1 or values[0] not in HIERARCHY_CHARACTERS:
                self.fail(number, f"{head} takes one of {' '.join(HIERARCHY_CHARACTERS)}")
            self.separator(head, values)
        elif head == "*BUS_DELIMITER":
            characters = "".join(values)
            if (len(values) > 2 or not 1 <= len(characters) <= 2 or characters[0] not in BUS_OPENINGS
                    or (len(characters) == 2 and characters[1] not in BUS_CLOSINGS)):
                self.fail(number, f"{head} takes an opening and a closing bus character, as in [ ]")
            self.separator(head, values)
        else:
            quoted = [value for value in values if len(value) >= 2 and value[0] == value[-1] == '"']
            many = head == "*DESIGN_FLOW"
            if len(quoted) != len(values) or not values or (len(values) > 1 and not many):
                self.fail(number, f"{head} takes {'quoted strings' if many else 'one quoted string'}")
            if head == "*DESIGN":
                self.design = values[0][1:-1]

    def end_header(self, number: int):
        if self.header_done:
            return
        missing = [head for head in REQUIRED_HEADER if head not in self.header]
        if missing:
            self.fail(number, f"header lacks {', '.join(missing)}")
        self.header_done = True

    def name_map_entry(self, number: int, tokens: list[str]):
        index = self.name_map_index(number, tokens)
        if index in self.name_map:
            self.fail(number, f"name-map index {tokens[0]} given twice, first at line {self.name_map[index][1]}")
        if NAME_REFERENCE.fullmatch(tokens[1]) or tokens[1].startswith('"'):
            self.fail(number, f"name-map entry {tokens[0]} maps to {tokens[1]}, not a name")
        self.name_map[index] = (tokens[1], number)

    def listing(self, number: int, tokens: list[str]):
        self.port(number, tokens)

    def port(self, number: int, tokens: list[str]):
        if len(tokens) < 2:
            self.fail(number, f"a *PORTS entry is name direction, found {' '.join(tokens)}")
        name = self.netlist_name(self.expand(number, tokens[0]))
        self.direction(number, tokens[1])
        self.attributes(number, tokens[2:])
        if name in self.ports:
            self.fail(number, f"port {name} given twice, first at line {self.ports[name]}")
        if self.netlist is not None and name not in self.netlist.ports:
            self.fail(number, f"unknown port {name}: not a port of the netlist {self.netlist.path}")
        self.ports[name] = number

    def direction(self, number: int, token: str) -> str:
        if token not in ("I", "O", "B"):
            self.fail(number, f"direction {token} is not I, O or B")
        return token

    def attributes(self, number: int, tokens: list[str]):
        counts = {"*C": (2, 2), "*L": (1, 1), "*S": (2, 4)}
        index = 0
        while index < len(tokens):
            key = tokens[index]
            index += 1
            if key == "*D":
                if index >= len(tokens) or tokens[index].startswith("*"):
                    self.fail(number, "*D takes a cell name")
                index += 1
                continue
            if key not in counts:
                self.fail(number, f"unexpected {key} among connection attributes (*C, *L, *S, *D)")
            least, most = counts[key]
            taken = 0
            while taken < most and index < len(tokens) and not KEYWORD.fullmatch(tokens[index]):
                self.number(number, tokens[index], f"{key} value")
                taken += 1
                index += 1
            if taken not in (least, most):
                self.fail(number, f"{key} takes {least}{'' if least == most else f' or {most}'} numbers,"
                                  f" found {taken}")

    # nets

    def open(self, number: int, values: list[str]):
        if len(values) not in (2, 4) or (len(values) == 4 and values[2] != "*V"):
            self.fail(number, "a *D_NET line is *D_NET net total [*V confidence]")
        if len(values) == 4:
            self.index(number, values[3], "*V confidence")
        spef_name = self.netlist_name(self.expand(number, values[0]))
        declared = self.number(number, values[1], "total capacitance")
        if declared < 0:
            self.fail(number, f"negative capacitance {values[1]} on net {spef_name}")

        name = spef_name
        if self.netlist is not None:
            name = self.netlist.net_name(spef_name)
            if name not in self.netlist.nets:
                self.fail(number, f"unknown net {spef_name}: not a net of the netlist {self.netlist.path}")
        if name in self.nets:
            self.fail(number, f"net {name} given twice, first at line {self.nets[name].location.line}")
        self.section = "*D_NET"
        self.open_net = _OpenNet(spef_name, name, number, declared * self.units["capacitance"])

    def connection(self, number: int, tokens: list[str], net: _OpenNet):
        kind = tokens[0]
        if len(tokens) < 2:
            self.fail(number, f"{kind} names no node")
        raw = self.expand(number, tokens[1])
        node = self.unescape(raw)
        if node in net.connections or node in net.coordinate_nodes:
            self.fail(number, f"node {node} listed twice in *CONN of net {net.spef_name}")
        if kind == "*N":
            if len(tokens) != 5 or tokens[2] != "*C":
                self.fail(number, "an *N entry is *N node *C x y")
            self.attributes(number, tokens[2:])
            net.coordinate_nodes.append(node)
            return

        if len(tokens) < 3:
            self.fail(number, f"{kind} {tokens[1]} has no direction")
        direction = self.direction(number, tokens[2])
        self.attributes(number, tokens[3:])
        pin = self.pin(number, kind, raw, node)

        if self.netlist is not None and pin not in _netlist_pins(self.netlist, net.name):
            self.fail(number, f"unknown pin {pin}: not a pin of net {net.name} in the netlist {self.netlist.path}")
        if (kind, direction) in (("*I", "O"), ("*P", "I")):
            if net.driver is not None:
                self.fail(number, f"net {net.spef_name} has two drivers, {net.driver[0]} (line {net.driver[2]})"
                                  f" and {pin}")
            net.driver = (pin, node, number)
        net.connections[node] = (pin, direction, number)

    def capacitor(self, number: int, tokens: list[str], net: _OpenNet):
        if len(tokens) not in (3, 4):
            self.fail(number, f"a *CAP entry has 3 or 4 fields, found {len(tokens)}")
        self.index(number, tokens[0], "*CAP")
        value = self.number(number, tokens[-1], "capacitance")
        if value < 0:
            self.fail(number, f"negative capacitance {tokens[-1]}")
        value *= self.units["capacitance"]
        raws = [self.expand(number, self.node_token(number, token)) for token in tokens[1:-1]]
        nodes = [self.unescape(raw) for raw in raws]
        if len(nodes) == 1:
            self.own_node(number, raws[0], nodes[0], net)
            net.capacitors.append((nodes[0], value))
            return
        if nodes[0] == nodes[1]:
            self.fail(number, f"coupling capacitor from node {nodes[0]} to itself")
        net.capacitors.append(_Coupling(number, (nodes[0], nodes[1]),
                                        (self.named_after(raws[0], net), self.named_after(raws[1], net)), value))

    def resistor(self, number: int, tokens: list[str], net: _OpenNet):
        if len(tokens) != 4:
            self.fail(number, f"a *RES entry has 4 fields, found {len(tokens)}")
        self.index(number, tokens[0], "*RES")
        value = self.number(number, tokens[3], "resistance")
        if value < 0:
            self.fail(number, f"negative resistance {tokens[3]}")
        raws = [self.expand(number, self.node_token(number, token)) for token in tokens[1:3]]
        first, second = (self.unescape(raw) for raw in raws)
        for raw, node in zip(raws, (first, second)):
            self.own_node(number, raw, node, net)
        if first == second:
            self.fail(number, f"resistor from node {first} to itself")
        net.resistors.append((first, second, value * self.units["resistance"]))

    def close(self, number: int, net: _OpenNet):
        # coupling capacitors
        members = set(net.connections) | set(net.coordinate_nodes)
        members |= {entry[0] for entry in net.capacitors if isinstance(entry, tuple)}
        members |= {node for resistor in net.resistors for node in resistor[:2]}
        capacitance: dict[str, float] = {}
        for entry in net.capacitors:
            if isinstance(entry, tuple):
                node, value = entry
            else:
                node, value = entry.nodes[self.own_side(entry, members, net)], entry.value
            capacitance[node] = capacitance.get(node, 0.0) + value

        # one connected network
        nodes = [*net.connections, *net.coordinate_nodes, *capacitance,
                 *(node for resistor in net.resistors for node in resistor[:2])]
        start = net.driver[1] if net.driver is not None else None
        unreached = unreached_nodes(nodes, net.resistors, start)
        if unreached:
            origin = start if start is not None else nodes[0]
            self.fail(net.line, f"net {net.spef_name} is not one connected network: {', '.join(unreached)}"
                                f" not reached from {origin} through resistors")

        pins = {node: pin for node, (pin, _, _) in net.connections.items()}
        driver = net.driver[0] if net.driver is not None else None
        if self.netlist is not None:
            self.compare_with_netlist(net, pins, driver)

        self.nets[net.name] = RCNetwork(net.name, net.declared, capacitance, net.resistors, pins, driver,
                                        Location(self.path, net.line))
        self.open_net = None
        self.section = None

    def compare_with_netlist(self, net: _OpenNet, pins: dict[str, str], driver: str | None):
        listed = set(pins.values())
        missing = [pin for pin in _netlist_pins(self.netlist, net.name) if pin not in listed]
        if missing:
            self.fail(net.line, f"net {net.name} lacks pins {', '.join(missing)} of the netlist"
                                f" {self.netlist.path} in *CONN")

        # An inout pin in *CONN drives nothing here, so a netlist driver listed as B is accepted.
        expected = self.netlist.nets[net.name].driver
        directions = {pin: direction for pin, direction, _ in net.connections.values()}
        if driver != expected and not (driver is None and directions.get(expected) == "B"):
            self.fail(net.line, f"net {net.name} is driven by {driver or 'no pin'} in the SPEF and by"
                                f" {expected or 'no pin'} in the netlist {self.netlist.path}")


# writer

def _escape(name: str) -> str:
    return "".join(character if character in PLAIN_CHARACTERS else "\\" + character for character in name)


def _value(value: float) -> str:
    return f"{value:.12g}"


def write_spef(path: str | Path, design: str, networks: Iterable[RCNetwork],
               netlist: Netlist | None = None) -> None:
    path = Path(path)
    networks = list(networks)
    if '"' in design or not design:
        raise DesignError(f"{path}: design name {design!r} cannot be written")

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "basalt-arrival"',
        '*PROGRAM "basalt-arrival"',
        f'*VERSION "{metadata.version("basalt-arrival")}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]

    # ports
    if netlist is not None:
        ports = {name: PORT_DIRECTIONS[port.direction] for name, port in netlist.ports.items()}
    else:
        ports = {}
        for network in networks:
            for node, pin in network.pins.items():
                if node == pin and "/" not in pin:
                    ports[pin] = "I" if pin == network.driver else "O"
    if ports:
        lines += ["", "*PORTS"] + [f"{_escape(name)} {direction}" for name, direction in ports.items()]

    written: dict[str, RCNetwork] = {}
    for network in networks:
        if network.net in written:
            raise DesignError(f"{path}: net {network.net} given twice")
        written[network.net] = network
        lines += [""] + _net_lines(path, network, netlist, ports)

    if netlist is not None:
        missing = [name for name in _nets_needing_parasitics(netlist) if name not in written]
        if missing:
            raise DesignError(f"{path}: cannot write, {_missing_nets_message(missing, netlist)}")

    # Write beside the target and rename, so an interrupted run leaves no half file.
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n", encoding="utf-8")
    os.replace(partial, path)


def _net_lines(path: Path, network: RCNetwork, netlist: Netlist | None, ports: dict[str, str]) -> list[str]:
    def fail(message: str):
        source = f" (read from {network.location})" if network.location is not None else ""
        raise DesignError(f"{path}: cannot write net {network.net}{source}: {message}")

    # connections
    if netlist is not None:
        if network.net not in netlist.nets:
            fail(f"not a net of the netlist {netlist.path}")
        expected = _netlist_pins(netlist, network.net)
        extra = [pin for pin in network.pins.values() if pin not in expected]
        missing = [pin for pin in expected if pin not in network.pins.values()]
        if extra or missing:
            fail(f"pins differ from the netlist {netlist.path}: extra {', '.join(extra) or 'none'},"
                 f" missing {', '.join(missing) or 'none'}")
    if network.driver is not None and network.driver not in network.pins.values():
        fail(f"driver {network.driver} is not among its pins")

    names: dict[str, str] = {}
    connections: list[str] = []
    drivers: list[str] = []
    for node, pin in network.pins.items():
        if netlist is not None:
            is_port = pin in netlist.ports
        else:
            is_port = node == pin and "/" not in pin
        if is_port:
            spef_node, names[node] = pin, _escape(pin)
            direction = ports.get(pin) or ("I" if pin == network.driver else "O")
            drives = direction == "I"
        else:
            instance, pin_name = split_pin(pin)
            if not instance:
                fail(f"pin {pin} is neither a port nor inst/PIN")
            spef_node, names[node] = f"{instance}:{pin_name}", f"{_escape(instance)}:{_escape(pin_name)}"
            direction = "O" if pin == network.driver else "I"
            drives = direction == "O"
        if node != spef_node:
            fail(f"node {node} of pin {pin} must be named {spef_node}")
        if drives:
            drivers.append(pin)
        connections.append(f"*{'P' if is_port else 'I'} {names[node]} {direction}")
    if drivers != ([network.driver] if network.driver is not None else []):
        fail(f"driver {network.driver or 'none'} disagrees with the pin directions, which make"
             f" {', '.join(drivers) or 'no pin'} drive")

    # internal nodes
    def written_name(node: str) -> str:
        if node in names:
            return names[node]
        prefix, _, number = node.rpartition(":")
        owner = netlist.net_name(prefix) if netlist is not None else prefix
        if not number.isdigit() or owner != network.net:
            fail(f"internal node {node} is not named {network.net}:<number>")
        names[node] = f"{_escape(prefix)}:{number}"
        return names[node]

    def checked(value: float, what: str) -> float:
        if not math.isfinite(value) or value < 0:
            fail(f"{what} {value} is negative or not finite")
        return value

    checked(network.declared_capacitance, "total capacitance")
    capacitors = [f"{index} {written_name(node)} {_value(checked(value, 'capacitance') / WRITTEN_CAPACITANCE)}"
                  for index, (node, value) in enumerate(network.capacitance.items(), 1)]
    resistors = []
    for index, (first, second, value) in enumerate(network.resistors, 1):
        if first == second:
            fail(f"resistor from node {first} to itself")
        resistors.append(f"{index} {written_name(first)} {written_name(second)}"
                         f" {_value(checked(value, 'resistance') / WRITTEN_RESISTANCE)}")

    nodes = [*network.pins, *network.capacitance, *(node for resistor in network.resistors for node in resistor[:2])]
    start = next((node for node, pin in network.pins.items() if pin == network.driver), None)
    unreached = unreached_nodes(nodes, network.resistors, start)
    if unreached:
        fail(f"not one connected network, {', '.join(unreached)} not reached through resistors")

    lines = [f"*D_NET {_escape(network.net)} {_value(network.declared_capacitance / WRITTEN_CAPACITANCE)}"]
    if connections:
        lines += ["*CONN", *connections]
    if capacitors:
        lines += ["*CAP", *capacitors]
    if resistors:
        lines += ["*RES", *resistors]
    return lines + ["*END"]


def netlist_name(raw: str, divider: str, bus: tuple[str, str | None]) -> str:
    """SPEF name as the netlist spells it: hierarchy by /, bus bits in [ ]."""
    replacements = {divider: "/", bus[0]: "["}
    if bus[1] is not None:
        replacements[bus[1]] = "]"
    out: list[str] = []
    index = 0
    while index < len(raw):
        character = raw[index]
        if character == "\\":
            out.append(raw[index + 1])
            index += 2
        else:
            out.append(replacements.get(character, character))
            index += 1
    return "".join(out)


def split_last(raw: str, delimiter: str) -> tuple[str, str] | None:
    """Splits at the last delimiter that is not escaped."""
    position = -1
    index = 0
    while index < len(raw):
        if raw[index] == "\\":
            index += 2
            continue
        if raw[index] == delimiter:
            position = index
        index += 1
    if position <= 0 or position == len(raw) - 1:
        return None
    return raw[:position], raw[position + 1:]
