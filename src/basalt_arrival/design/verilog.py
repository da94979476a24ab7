"""Structural Verilog reader, flattened into a Netlist."""

from __future__ import annotations

import os
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING

import pyslang
from pyslang import ast, syntax

from basalt_arrival.design.netlist import Instance, Location, Net, Netlist, Port
from basalt_arrival.errors import DesignError

if TYPE_CHECKING:
    from basalt_arrival.liberty.reader import Library

CELL_PIN_DIRECTIONS = ("input", "output", "inout", "internal", "pg")
SIGNAL_DIRECTIONS = ("input", "output", "inout")

_LIBRARY_BUFFER = "library cell declarations"
_REPORTED_ERRORS = 5

_Kind = ast.ExpressionKind
_Symbol = ast.SymbolKind
_NET_SYMBOLS = (_Symbol.Net, _Symbol.Variable)
_LITERALS = (_Kind.IntegerLiteral, _Kind.UnbasedUnsizedIntegerLiteral)
_IGNORED_MEMBERS = (_Symbol.Port, _Symbol.Parameter, _Symbol.EmptyMember)
_PORT_DIRECTIONS = {
    ast.ArgumentDirection.In: "input",
    ast.ArgumentDirection.Out: "output",
    ast.ArgumentDirection.InOut: "inout",
}
_ERROR_SEVERITIES = (pyslang.DiagnosticSeverity.Error, pyslang.DiagnosticSeverity.Fatal)


@dataclass(frozen=True)
class _Tie:
    value: str


_TIES = {value: _Tie(value) for value in "01xz"}


def library_pins(libraries: Iterable[Library]) -> dict[str, dict[str, str]]:
    """Pin directions of every cell; the first library that holds a cell wins."""
    cells: dict[str, dict[str, str]] = {}
    for library in libraries:
        for name, cell in library.cells.items():
            if name in cells:
                continue
            pins = {}
            for pin in cell.pins.values():
                if pin.direction not in ("input", "output", "inout", "internal"):
                    raise DesignError(
                        f"{library.path}: cell {name}, pin {pin.name}: direction is "
                        f"{pin.direction!r}, expected input, output, inout or internal"
                    )
                pins[pin.name] = pin.direction
            for pg_name in cell.pg_pins:
                pins[pg_name] = "pg"
            cells[name] = pins
    return cells


def read_verilog(
    path: str | os.PathLike, top: str, cells: Mapping[str, Mapping[str, str]]
) -> Netlist:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DesignError(f"{path}: cannot read: {error.strerror or error}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        raise DesignError(f"{path}, line {line}: not UTF-8 text") from None
    return _Reader(path, top, cells).read(text)


def _escape(name: str) -> str:
    return f"\\{name} "


def _indices(left: int, right: int) -> range:
    return range(left, right - 1, -1) if left >= right else range(left, right + 1)


def _text(expression) -> str:
    node = expression.syntax
    return str(node).strip() if node is not None else expression.kind.name


class _Reader:
    def __init__(self, path: Path, top: str, cells: Mapping[str, Mapping[str, str]]):
        self.path = path
        self.top = top
        self.cells = cells
        self.sources = pyslang.SourceManager()
        self.engine = pyslang.DiagnosticEngine(self.sources)

        # union-find over flat bit names
        self.parent: dict[str, str] = {}
        self.rank: dict[str, tuple[int, int]] = {}
        self.owner: dict[str, tuple[str, str]] = {}
        self.symbol_cache: dict[tuple[str, str], list[str]] = {}
        self.declared: set[tuple[str, str]] = set()
        self.port_bits: set[str] = set()
        self.assigned: set[str] = set()
        self.ties: list[tuple[str, str, int]] = []

        self.leaf_cells: set[str] = set()
        self.ports: list[tuple[str, str, int]] = []
        self.instances: dict[str, Instance] = {}
        self.connections: list[tuple[Instance, str, str, str, int]] = []
        self.constants: dict[str, str] = {}

    # errors and locations

    def line(self, location) -> int:
        return self.sources.getLineNumber(self.sources.getFullyOriginalLoc(location))

    def error(self, line: int, message: str) -> DesignError:
        return DesignError(f"{self.path}, line {line}: {message}")

    def diagnostic_text(self, diagnostic) -> str:
        message = self.engine.formatMessage(diagnostic)
        if diagnostic.code == pyslang.Diags.UnknownModule:
            message += " (neither a library cell nor a module of this file)"
        location = diagnostic.location
        if location == pyslang.SourceLocation.NoLocation:
            return f"{self.path}: {message}"
        location = self.sources.getFullyOriginalLoc(location)
        if self.sources.getFileName(location) == _LIBRARY_BUFFER:
            return f"{self.path}: in the library cell declarations: {message}"
        return f"{self.path}, line {self.sources.getLineNumber(location)}: {message}"

    def raise_errors(self, diagnostics) -> None:
        errors = [
            diagnostic for diagnostic in diagnostics
            if self.engine.getSeverity(diagnostic.code, diagnostic.location) in _ERROR_SEVERITIES
        ]
        if not errors:
            return
        lines = [self.diagnostic_text(diagnostic) for diagnostic in errors[:_REPORTED_ERRORS]]
        if len(errors) > _REPORTED_ERRORS:
            more = len(errors) - _REPORTED_ERRORS
            lines.append(f"and {more} more error{'s' if more > 1 else ''}")
        raise DesignError("\n".join(lines))

    # reading

    def read(self, text: str) -> Netlist:
        for cell, pins in self.cells.items():
            for pin, direction in pins.items():
                if direction not in CELL_PIN_DIRECTIONS:
                    raise DesignError(
                        f"cell {cell}, pin {pin}: direction {direction!r} is not one of "
                        f"{', '.join(CELL_PIN_DIRECTIONS)}"
                    )
                if not pin or any(character.isspace() for character in pin):
                    raise DesignError(f"cell {cell}: pin name {pin!r} cannot be written in Verilog")

        tree = syntax.SyntaxTree.fromText(text, self.sources, str(self.path), str(self.path))
        self.raise_errors(tree.diagnostics)
        self.survey(tree)

        options = ast.CompilationOptions()
        options.topModules = {self.top}
        compilation = ast.Compilation(pyslang.Bag([options]))
        compilation.addSyntaxTree(tree)
        if self.leaf_cells:
            declarations = "\n".join(self.blackbox(cell) for cell in sorted(self.leaf_cells))
            compilation.addSyntaxTree(
                syntax.SyntaxTree.fromText(declarations, self.sources, _LIBRARY_BUFFER)
            )
        self.raise_errors(compilation.getAllDiagnostics())

        tops = compilation.getRoot().topInstances
        if len(tops) != 1:
            raise DesignError(f"{self.path}: module {self.top} did not elaborate")
        body = tops[0].body
        self.read_ports(body)
        self.walk(body, "", 0)
        return self.netlist()

    def survey(self, tree) -> None:
        modules: dict[str, int] = {}
        instantiations: list[tuple[str, int, int | None]] = []

        def module(node):
            name = node.header.name
            modules.setdefault(name.valueText, self.line(name.location))

        def instantiation(node):
            ordered_line = None
            for instance in node.instances:
                if instance.kind != syntax.SyntaxKind.HierarchicalInstance:
                    continue
                for connection in instance.connections:
                    if connection.kind in (
                        syntax.SyntaxKind.OrderedPortConnection,
                        syntax.SyntaxKind.EmptyPortConnection,
                    ):
                        ordered_line = self.line(connection.sourceRange.start)
                        break
            instantiations.append((node.type.valueText, self.line(node.type.location), ordered_line))

        tree.root.visit(lookup_table={
            syntax.SyntaxKind.ModuleDeclaration: module,
            syntax.SyntaxKind.HierarchyInstantiation: instantiation,
        })

        if self.top not in modules:
            defined = ", ".join(modules) or "none"
            raise DesignError(f"{self.path}: no module {self.top} in the file (modules: {defined})")
        for name, line in modules.items():
            if name in self.cells:
                raise self.error(line, f"module {name} has the name of a library cell")
        for cell, line, ordered_line in instantiations:
            if cell not in self.cells:
                continue
            # Liberty gives no port order (the kit's Verilog has X, SLEEP, A where
            # Liberty lists A, SLEEP, X), so an ordered list would be wired by guess.
            if ordered_line is not None:
                raise self.error(
                    ordered_line,
                    f"library cell {cell} is connected by position; connect its pins by name",
                )
            self.leaf_cells.add(cell)

    def blackbox(self, cell: str) -> str:
        pins = {pin: direction for pin, direction in self.cells[cell].items() if direction != "internal"}
        lines = [f"module {_escape(cell)}({', '.join(_escape(pin) for pin in pins)});"]
        for pin, direction in pins.items():
            # pg pins are inputs because an inout port refuses a constant such as .VPWR(1'b1)
            lines.append(f"  {'input' if direction == 'pg' else direction} {_escape(pin)};")
        lines.append("endmodule")
        return "\n".join(lines)

    # nets

    def symbol_bits(self, symbol, prefix: str, depth: int) -> list[str]:
        key = (prefix, symbol.name)
        bits = self.symbol_cache.get(key)
        if bits is not None:
            return bits

        name = prefix + symbol.name
        symbol_type = symbol.type
        if symbol_type.isScalar:
            bits = [name]
        elif symbol_type.isPackedArray and symbol_type.arrayElementType.isScalar:
            fixed = symbol_type.fixedRange
            bits = [f"{name}[{index}]" for index in _indices(fixed.left, fixed.right)]
        else:
            raise self.error(
                self.line(symbol.location),
                f"{symbol.name} has type {symbol_type}; only scalars and one-dimensional vectors are read",
            )

        for bit in bits:
            previous = self.owner.get(bit)
            if previous is not None:
                raise self.error(
                    self.line(symbol.location),
                    f"net {bit} is a second net of that name once the hierarchy is flattened",
                )
            self.owner[bit] = key
            self.parent[bit] = bit
            self.rank[bit] = (depth, len(self.rank))
        self.symbol_cache[key] = bits
        return bits

    def find(self, name: str) -> str:
        root = name
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[name] != root:
            self.parent[name], name = root, self.parent[name]
        return root

    def union(self, first: str, second: str) -> None:
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[first] = second

    def tie(self, bit: str, tie: _Tie, line: int) -> None:
        if tie.value == "x":
            raise self.error(line, f"net {bit} is tied to x")
        if tie.value != "z":
            self.ties.append((bit, tie.value, line))

    # expressions

    def bits(self, expression, prefix: str, depth: int) -> list[str | _Tie]:
        kind = expression.kind
        if kind == _Kind.NamedValue:
            symbol = expression.symbol
            if symbol.kind in _NET_SYMBOLS:
                return self.symbol_bits(symbol, prefix, depth)
            if expression.constant is not None:
                return self.constant_bits(expression.constant.value)
        elif kind == _Kind.ElementSelect or kind == _Kind.RangeSelect:
            return self.select_bits(expression, prefix, depth)
        elif kind == _Kind.Concatenation:
            return [bit for operand in expression.operands for bit in self.bits(operand, prefix, depth)]
        elif kind == _Kind.Replication:
            count = expression.count.constant
            if count is not None:
                return self.bits(expression.concat, prefix, depth) * int(count.value)
        elif kind == _Kind.Conversion:
            return self.converted_bits(expression, prefix, depth)
        elif kind in _LITERALS:
            return self.constant_bits(expression.value)
        elif kind == _Kind.Assignment:
            return self.bits(expression.left, prefix, depth)
        raise self.error(
            self.line(expression.sourceRange.start),
            f"'{_text(expression)}' is not structural; a netlist connects only nets, "
            "selects, concatenations and constants",
        )

    def constant_bits(self, value) -> list[_Tie]:
        return [_TIES[str(value[index])] for index in reversed(range(value.bitWidth))]

    def converted_bits(self, expression, prefix: str, depth: int) -> list[str | _Tie]:
        width = expression.type.bitWidth
        operand = expression.operand
        while operand.kind == _Kind.Conversion:
            operand = operand.operand
        unsized = operand.kind == _Kind.UnbasedUnsizedIntegerLiteral or (
            operand.kind == _Kind.IntegerLiteral and operand.isDeclaredUnsized
        )
        if unsized and expression.constant is not None:
            return self.constant_bits(expression.constant.value)
        bits = self.bits(operand, prefix, depth)
        if len(bits) != width:
            raise self.error(
                self.line(expression.sourceRange.start),
                f"'{_text(operand)}' is {len(bits)} bits wide where {width} are connected",
            )
        return bits

    def select_bits(self, expression, prefix: str, depth: int) -> list[str]:
        value = expression.value
        line = self.line(expression.sourceRange.start)
        if value.kind != _Kind.NamedValue or value.symbol.kind not in _NET_SYMBOLS:
            raise self.error(line, f"'{_text(expression)}' selects from something other than a net")
        symbol = value.symbol
        declared = self.symbol_bits(symbol, prefix, depth)
        if not symbol.type.isPackedArray:
            raise self.error(line, f"'{_text(expression)}' selects from scalar {symbol.name}")
        fixed = symbol.type.fixedRange

        if expression.kind == _Kind.ElementSelect:
            selector = expression.selector.constant
            if selector is None:
                raise self.error(line, f"'{_text(expression)}' has a select that is not constant")
            indices = [int(selector.value)]
        else:
            selected = expression.type.fixedRange
            indices = list(_indices(selected.left, selected.right))
        low, high = min(fixed.left, fixed.right), max(fixed.left, fixed.right)
        for index in indices:
            if not low <= index <= high:
                raise self.error(
                    line, f"'{_text(expression)}' selects bit {index} outside {symbol.name}[{fixed.left}:{fixed.right}]"
                )
        if fixed.left >= fixed.right:
            return [declared[fixed.left - index] for index in indices]
        return [declared[index - fixed.left] for index in indices]

    # hierarchy

    def read_ports(self, body) -> None:
        for port in body.portList:
            line = self.line(port.location)
            internal = port.internalSymbol if port.kind == _Symbol.Port else None
            if internal is None or internal.kind not in _NET_SYMBOLS or internal.name != port.name:
                raise self.error(line, f"port {port.name} is not a plain net; port expressions are not read")
            direction = _PORT_DIRECTIONS.get(port.direction)
            if direction is None:
                raise self.error(line, f"port {port.name} has direction {port.direction.name}")
            for bit in self.symbol_bits(internal, "", 0):
                self.port_bits.add(bit)
                self.ports.append((bit, direction, line))

    def walk(self, body, prefix: str, depth: int) -> None:
        for member in body:
            kind = member.kind
            if kind == _Symbol.Instance:
                if member.definition.name in self.leaf_cells:
                    self.leaf(member, prefix, depth)
                else:
                    self.hierarchy(member, prefix, depth)
            elif kind in _NET_SYMBOLS:
                self.declare(member, prefix, depth)
            elif kind == _Symbol.ContinuousAssign:
                self.assign(member, prefix, depth)
            elif kind not in _IGNORED_MEMBERS:
                raise self.error(
                    self.line(member.location),
                    f"{self.describe(member)} is not structural; a netlist holds only nets, "
                    "instances and assigns of nets",
                )

    def describe(self, member) -> str:
        kind = member.kind
        if kind == _Symbol.ProceduralBlock:
            return f"{member.procedureKind.name.lower()} block"
        if kind == _Symbol.PrimitiveInstance:
            return f"gate primitive {member.primitiveType.name} {member.name}".rstrip()
        if kind == _Symbol.InstanceArray:
            return f"instance array {member.name}"
        return f"{kind.name} {member.name}".rstrip()

    def declare(self, member, prefix: str, depth: int) -> None:
        key = (prefix, member.name)
        if key in self.declared:
            raise self.error(self.line(member.location), f"net {member.name} is declared twice")
        self.declared.add(key)
        bits = self.symbol_bits(member, prefix, depth)
        if member.kind == _Symbol.Net:
            net_kind = member.netType.netKind
            if net_kind in (ast.NetType.Supply0, ast.NetType.Supply1):
                value = _TIES["1" if net_kind == ast.NetType.Supply1 else "0"]
                for bit in bits:
                    self.tie(bit, value, self.line(member.location))

    def assign(self, member, prefix: str, depth: int) -> None:
        assignment = member.assignment
        line = self.line(member.location)
        left = self.bits(assignment.left, prefix, depth)
        right = self.bits(assignment.right, prefix, depth)
        if len(left) != len(right):
            raise self.error(line, f"assign of {len(right)} bits to {len(left)} bits")
        for target, source in zip(left, right):
            self.assigned.add(target)
            if isinstance(source, _Tie):
                self.tie(target, source, line)
            else:
                self.union(target, source)

    def leaf(self, member, prefix: str, depth: int) -> None:
        cell = member.definition.name
        directions = self.cells[cell]
        name = prefix + member.name
        line = self.line(member.location)
        if name in self.instances:
            raise self.error(line, f"instance {name} is defined twice (first on line {self.instances[name].location.line})")
        instance = Instance(
            name,
            cell,
            {pin: None for pin, direction in directions.items() if direction in SIGNAL_DIRECTIONS},
            Location(self.path, line),
        )
        self.instances[name] = instance

        for connection in member.portConnections:
            pin = connection.port.name
            direction = directions[pin]
            expression = connection.expression
            if direction == "pg" or expression is None:
                continue
            bits = self.bits(expression, prefix, depth)
            if len(bits) != 1:
                raise self.error(line, f"pin {name}/{pin} is connected to {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, _Tie):
                if bit.value == "x":
                    raise self.error(line, f"pin {name}/{pin} is tied to x")
                if bit.value != "z":
                    self.constants[f"{name}/{pin}"] = bit.value
                continue
            self.connections.append((instance, pin, bit, direction, line))

    def hierarchy(self, member, prefix: str, depth: int) -> None:
        child_prefix = f"{prefix}{member.name}/"
        line = self.line(member.location)
        for connection in member.portConnections:
            port = connection.port
            internal = port.internalSymbol if port.kind == _Symbol.Port else None
            if internal is None or internal.kind not in _NET_SYMBOLS:
                raise self.error(
                    line,
                    f"port {port.name} of module {member.definition.name} is not a plain net; "
                    "port expressions are not read",
                )
            inner = self.symbol_bits(internal, child_prefix, depth + 1)
            if connection.expression is None:
                continue
            outer = self.bits(connection.expression, prefix, depth)
            if len(outer) != len(inner):
                raise self.error(
                    line, f"port {member.name}/{port.name} of {len(inner)} bits is connected to {len(outer)} bits"
                )
            for inner_bit, outer_bit in zip(inner, outer):
                if isinstance(outer_bit, _Tie):
                    self.tie(inner_bit, outer_bit, line)
                else:
                    self.union(inner_bit, outer_bit)
        self.walk(member.body, child_prefix, depth + 1)

    # netlist

    def netlist(self) -> Netlist:
        netlist = Netlist(top=self.top, path=self.path, instances=self.instances, constants=self.constants)

        # kept name: shallowest, then a top port, then one no assign drives, then first declared
        def preference(bit: str) -> tuple[int, bool, bool, int]:
            depth, order = self.rank[bit]
            return depth, bit not in self.port_bits, bit in self.assigned, order

        groups: dict[str, list[str]] = {}
        for bit in self.rank:
            groups.setdefault(self.find(bit), []).append(bit)
        kept: dict[str, str] = {}
        for root, bits in groups.items():
            name = min(bits, key=preference)
            kept[root] = name
            netlist.nets[name] = Net(name)
            for bit in bits:
                if bit != name:
                    netlist.aliases[bit] = name

        ties: dict[str, tuple[str, int]] = {}
        for bit, value, line in self.ties:
            net = kept[self.find(bit)]
            if net in ties:
                first_value, first_line = ties[net]
                raise self.error(
                    line,
                    f"net {net} has two drivers, constant {first_value} (line {first_line}) and constant {value}",
                )
            ties[net] = (value, line)

        drivers: dict[str, tuple[str, int]] = {}

        def drive(net: str, pin: str, line: int) -> None:
            first = drivers.get(net)
            if first is None and net in ties:
                first = (f"constant {ties[net][0]}", ties[net][1])
            if first is not None:
                raise self.error(
                    line, f"net {net} has two drivers, {first[0]} (line {first[1]}) and {pin}"
                )
            drivers[net] = (pin, line)
            netlist.nets[net].driver = pin

        for bit, direction, line in self.ports:
            net = kept[self.find(bit)]
            netlist.ports[bit] = Port(bit, direction, net)
            if direction == "input":
                drive(net, bit, line)
            else:
                netlist.nets[net].loads.append(bit)
                if net in ties:
                    self.constants[bit] = ties[net][0]

        for instance, pin, bit, direction, line in self.connections:
            net = kept[self.find(bit)]
            pin_name = f"{instance.name}/{pin}"
            if net in ties and direction != "output":
                self.constants[pin_name] = ties[net][0]
                continue
            instance.pins[pin] = net
            if direction != "input":
                drive(net, pin_name, line)
            if direction != "output":
                netlist.nets[net].loads.append(pin_name)

        # An inout port drives its net only when no cell pin or constant does, so that
        # a bidirectional port driven from inside reads as an output.
        for bit, direction, line in self.ports:
            net = netlist.ports[bit].net
            if direction == "inout" and net not in drivers and net not in ties:
                netlist.nets[net].driver = bit
        return netlist
