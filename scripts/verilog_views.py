#!/usr/bin/env python3
"""Verilog views of the lpflow cells, with specify delays and limits taken from one Liberty file."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from liberty.parser import parse_liberty  # noqa: E402

from basalt_arrival.config import load_settings  # noqa: E402
from basalt_arrival.errors import BasaltError  # noqa: E402
from basalt_arrival.liberty import Cell, Library, Table, Timing, read_liberty  # noqa: E402
from basalt_arrival.liberty.reader import CAPACITANCE_VARIABLES, TIME_VARIABLES  # noqa: E402
from basalt_arrival.timing.functions import Expression, parse_function  # noqa: E402

# the entry each delay and limit is taken from: the index nearest these, axis by axis
SLEW_TARGET = 50e-12
LOAD_TARGET = 5e-15
NS = 1e-9
PF = 1e-12
OUTPUT = ROOT / "verilog"

EDGE_WORDS = {"rise": "posedge", "fall": "negedge"}
DELAY_TYPES = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_TYPES = {
    "setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
    "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge"),
}
LATCH_KEYS = {"enable", "data_in"}


class ViewError(BasaltError):
    pass


@dataclass(frozen=True)
class Entry:
    """One table value and where it stands."""

    table: str
    value: float
    position: tuple[int, ...]
    variables: tuple[str, ...]
    index: tuple[float, ...]

    def where(self) -> str:
        """The axis values of the entry, in the library's ns and pF."""
        parts = []
        for variable, value, position in zip(self.variables, self.index, self.position):
            unit, scale = ("ns", NS) if variable in TIME_VARIABLES else ("pF", PF)
            parts.append(f"{variable}[{position}] = {value / scale:.9g} {unit}")
        return ", ".join(parts) or "scalar"


def nearest(index, target: float) -> int:
    """Position of the index entry nearest the target; the lower one where two are equally near."""
    distances = [abs(float(value) - target) for value in index]
    return distances.index(min(distances))


def target_of(variable: str, where: str) -> float:
    if variable in TIME_VARIABLES:
        return SLEW_TARGET
    if variable in CAPACITANCE_VARIABLES:
        return LOAD_TARGET
    raise ViewError(f"{where}: no rule picks an entry along {variable}")


def entry(table: Table | None, name: str, where: str) -> Entry:
    if table is None:
        raise ViewError(f"{where}: no {name} table")
    position = tuple(nearest(index, target_of(variable, f"{where}, {name}"))
                     for variable, index in zip(table.variables, table.indices))
    value = float(table.values[position]) if position else float(table.values)
    index = tuple(float(axis[spot]) for axis, spot in zip(table.indices, position))
    return Entry(name, value, position, table.variables, index)


def ns(seconds: float) -> str:
    return f"{seconds / NS:.9g}"


# behaviour

def verilog_expression(expression: Expression, names: dict[str, str]) -> str:
    operator = expression.operator
    if operator == "pin":
        if expression.name not in names:
            raise ViewError(f"function names {expression.name}, which is no input pin or state of the cell")
        return names[expression.name]
    if operator == "const":
        return f"1'b{expression.name}"
    if operator == "not":
        return f"!{verilog_expression(expression.operands[0], names)}"
    symbol = {"and": " & ", "or": " | ", "xor": " ^ "}[operator]
    return "(" + symbol.join(verilog_expression(operand, names) for operand in expression.operands) + ")"


def function_of(text: str, names: dict[str, str], where: str) -> str:
    try:
        expression = parse_function(text)
    except BasaltError as error:
        raise ViewError(f"{where}: {error}") from None
    try:
        return verilog_expression(expression, names)
    except ViewError as error:
        raise ViewError(f"{where}: {error}") from None


def latch_groups(path: Path) -> dict[str, tuple[list[str], list[str]]]:
    """Each cell's latch group as the text gives it: its state names and its attribute names.

    The library reader keeps only the enable and data of a latch, so the state
    names and any clear or preset are read here from the text itself.
    """
    try:
        top = parse_liberty(path.read_text(encoding="utf-8", errors="replace"))
    except Exception as error:
        raise ViewError(f"{path}: does not parse: {error}") from None
    found = {}
    for cell in top.get_groups("cell"):
        for group in cell.get_groups("latch"):
            names = [str(getattr(argument, "value", argument)) for argument in group.args]
            found[str(getattr(cell.args[0], "value", cell.args[0]))] = (names, [item.name for item in group.attributes])
    return found


def latch_states(cell: Cell, latch: tuple[list[str], list[str]] | None, where: str) -> tuple[str, str | None] | None:
    """The latch's state name and its inverse's, or None for a combinational cell."""
    if cell.sequential is None:
        return None
    if cell.sequential.kind != "latch":
        raise ViewError(f"{where}: has an {cell.sequential.kind} group; only latches are written")
    if latch is None:
        raise ViewError(f"{where}: latch group not found in the text")
    names, keys = latch
    if set(keys) != LATCH_KEYS or not cell.sequential.clock or not cell.sequential.data:
        raise ViewError(f"{where}: latch group has {', '.join(keys) or 'nothing'}; "
                        f"only {' and '.join(sorted(LATCH_KEYS))} are written")
    if not 1 <= len(names) <= 2:
        raise ViewError(f"{where}: latch group names {len(names)} states")
    return names[0], names[1] if len(names) == 2 else None


# views

def view(library: Library, name: str, source: str, latches: dict | None = None) -> str:
    where = f"{library.path}: cell {name}"
    if name not in library.cells:
        raise ViewError(f"{library.path}: no cell {name} (cells: {', '.join(library.cells) or 'none'})")
    cell = library.cells[name]
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins.values() if pin.direction == "output"]
    others = [f"{pin.name} ({pin.direction})" for pin in cell.pins.values() if pin.direction not in ("input", "output")]
    if others:
        raise ViewError(f"{where}: pins that are neither input nor output: {', '.join(others)}")
    if not inputs or not outputs:
        raise ViewError(f"{where}: needs inputs and outputs, has inputs {inputs} and outputs {outputs}")

    lines = [
        f"// Generated by scripts/verilog_views.py from {source}; not edited by hand.",
        f"// Every delay and limit is the Liberty entry nearest {SLEW_TARGET / 1e-12:g} ps of transition "
        f"and {LOAD_TARGET / 1e-15:g} fF of load.",
        "`timescale 1ns/1fs",
        "",
        f"module {name} ({', '.join(outputs + inputs)});",
    ]
    lines += [f"    output {pin};" for pin in outputs]
    lines += [f"    input {pin};" for pin in inputs]
    lines.append("")

    # behaviour
    names = {pin: pin for pin in inputs}
    if latches is None:
        latches = latch_groups(library.path)
    states = latch_states(cell, latches.get(name), where)
    if states is not None:
        state, inverse = states
        names[state] = state
        if inverse:
            names[inverse] = f"!{state}"
        enable = function_of(cell.sequential.clock, {pin: pin for pin in inputs}, f"{where}, latch enable")
        data = function_of(cell.sequential.data, {pin: pin for pin in inputs}, f"{where}, latch data_in")
        lines += [
            f"    reg {state};",
            "",
            f"    always @({' or '.join(inputs)})",
            f"        if ({enable})",
            f"            {state} = {data};",
            "",
        ]
    for pin in outputs:
        function = cell.pins[pin].function
        if function is None:
            raise ViewError(f"{where}, pin {pin}: output has no function")
        lines.append(f"    assign {pin} = {function_of(function, names, f'{where}, pin {pin}')};")
    lines.append("")

    lines.append("    specify")
    lines += specify(cell, inputs, outputs, where)
    lines += ["    endspecify", "endmodule", ""]
    return "\n".join(lines)


def specify(cell: Cell, inputs: list[str], outputs: list[str], where: str) -> list[str]:
    lines = []

    # paths
    for output in outputs:
        for (related, timing_type), timings in arc_groups(cell, output, inputs, where).items():
            group_where = f"{where}, pin {output}, timing from {related} ({timing_type})"
            if timing_type not in DELAY_TYPES:
                raise ViewError(f"{group_where}: no path form for timing_type {timing_type}")
            tables = merged(timings, ("cell_rise", "cell_fall"), group_where)
            rise = entry(tables.get("cell_rise"), "cell_rise", group_where)
            fall = entry(tables.get("cell_fall"), "cell_fall", group_where)
            for delay in (rise, fall):
                if delay.value < 0:
                    raise ViewError(f"{group_where}: {delay.table} is {ns(delay.value)} ns at {delay.where()}, "
                                    "and a path delay cannot be negative")
            edge = DELAY_TYPES[timing_type]
            if edge is None:
                path = f"({related} => {output})"
            elif cell.sequential is not None and cell.sequential.data:
                data = function_of(cell.sequential.data, {pin: pin for pin in inputs}, f"{where}, latch data_in")
                path = f"({edge} {related} => ({output} +: {data}))"
            else:
                raise ViewError(f"{group_where}: an edge arc on a cell with no latch data_in")
            lines += entry_comments([rise, fall])
            lines.append(f"        {path} = ({ns(rise.value)}, {ns(fall.value)});")

    # setup, hold and pulse width
    checks: dict[tuple[str, str, str, str], dict[str, Entry]] = {}
    widths, width_edges = [], set()
    for pin in inputs:
        for (related, timing_type), timings in arc_groups(cell, pin, inputs, where).items():
            group_where = f"{where}, pin {pin}, timing from {related} ({timing_type})"
            tables = merged(timings, ("rise_constraint", "fall_constraint"), group_where)
            if timing_type == "min_pulse_width":
                if related != pin:
                    raise ViewError(f"{group_where}: a pulse width related to another pin")
                if not tables:
                    raise ViewError(f"{group_where}: neither rise_constraint nor fall_constraint")
                for edge in ("rise", "fall"):
                    if f"{edge}_constraint" in tables:
                        limit = entry(tables[f"{edge}_constraint"], f"{timing_type} {edge}_constraint", group_where)
                        widths += entry_comments([limit])
                        widths.append(f"        $width({EDGE_WORDS[edge]} {pin}, {ns(limit.value)});")
                        width_edges.add((pin, EDGE_WORDS[edge]))
                continue
            if timing_type not in CHECK_TYPES:
                raise ViewError(f"{group_where}: no check form for timing_type {timing_type}")
            kind, reference_edge = CHECK_TYPES[timing_type]
            for edge in ("rise", "fall"):
                limit = entry(tables.get(f"{edge}_constraint"), f"{timing_type} {edge}_constraint", group_where)
                checks.setdefault((pin, EDGE_WORDS[edge], related, reference_edge), {})[kind] = limit
    if cell.sequential is not None:
        latch_complete(cell, checks, width_edges, where)
    elif checks or width_edges:
        raise ViewError(f"{where}: setup, hold and pulse width are written for latches only")
    for (pin, edge, related, reference_edge), limits in checks.items():
        if set(limits) != {"setup", "hold"}:
            raise ViewError(f"{where}: {' and '.join(limits)} of {edge} {pin} at {reference_edge} {related} "
                            "without its partner")
        lines += check_lines(pin, edge, related, reference_edge, limits)
    return lines + widths


def latch_complete(cell: Cell, checks: dict, width_edges: set, where: str) -> None:
    """A latch needs setup and hold of its data at the closing edge of its enable, and the enable's pulse width."""
    enable, data = (parse_function(text) for text in (cell.sequential.clock, cell.sequential.data))
    if enable.operator == "pin":
        pin, closing, pulse = enable.name, "negedge", "posedge"
    elif enable.operator == "not" and enable.operands[0].operator == "pin":
        pin, closing, pulse = enable.operands[0].name, "posedge", "negedge"
    else:
        raise ViewError(f"{where}: latch enable {cell.sequential.clock!r} is not one pin")
    if data.operator != "pin":
        raise ViewError(f"{where}: latch data_in {cell.sequential.data!r} is not one pin")
    missing = [f"{kind} of {edge} {data.name} at {closing} {pin}"
               for edge in ("posedge", "negedge") for kind in ("setup", "hold")
               if kind not in checks.get((data.name, edge, pin, closing), {})]
    if (pin, pulse) not in width_edges:
        missing.append(f"pulse width of {pulse} {pin}")
    if missing:
        raise ViewError(f"{where}: the latch lacks {', '.join(missing)}")


def arc_groups(cell: Cell, pin: str, inputs: list[str], where: str) -> dict[tuple[str, str], list[Timing]]:
    """The pin's timing groups by related pin and timing_type, in the order of the file."""
    groups: dict[tuple[str, str], list[Timing]] = {}
    for timing in cell.pins[pin].timings:
        timing_where = f"{where}, pin {pin}, timing from {timing.related_pin} ({timing.timing_type})"
        groups.setdefault((single_related(timing, inputs, timing_where), timing.timing_type), []).append(timing)
    return groups


def merged(timings: list[Timing], names: tuple[str, ...], where: str) -> dict[str, Table]:
    """The named tables of timing groups that share a related pin and a timing_type, each given once."""
    found = {}
    for timing in timings:
        for name in names:
            table = getattr(timing, name)
            if table is None:
                continue
            if name in found:
                raise ViewError(f"{where}: {name} is given by more than one timing group")
            found[name] = table
    return found


def check_lines(pin: str, edge: str, related: str, reference_edge: str, limits: dict[str, Entry]) -> list[str]:
    """$setup and $hold, or one $setuphold where a limit is negative, which only $setuphold allows."""
    data = f"{edge} {pin}"
    reference = f"{reference_edge} {related}"
    setup, hold = limits["setup"].value, limits["hold"].value
    lines = entry_comments([limits["setup"], limits["hold"]])
    if setup >= 0 and hold >= 0:
        lines.append(f"        $setup({data}, {reference}, {ns(setup)});")
        lines.append(f"        $hold({reference}, {data}, {ns(hold)});")
    else:
        lines.append(f"        $setuphold({reference}, {data}, {ns(setup)}, {ns(hold)});")
    return lines


def single_related(timing: Timing, inputs: list[str], where: str) -> str:
    if timing.when is not None:
        raise ViewError(f"{where}: conditional arcs (when {timing.when!r}) are not written")
    related = timing.related_pin.split()
    if len(related) != 1 or related[0] not in inputs:
        raise ViewError(f"{where}: related_pin {timing.related_pin!r} is not one input pin of the cell")
    return related[0]


def entry_comments(entries: list[Entry]) -> list[str]:
    """One label line per distinct place, naming the tables taken there."""
    places: dict[str, list[str]] = {}
    for item in entries:
        places.setdefault(item.where(), []).append(item.table)
    return [f"        // {', '.join(tables)} at {place}" for place, tables in places.items()]


def write(path: Path, text: str) -> None:
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--cells", nargs="+", help="default: the cells of signoff/basalt.toml")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        cells = arguments.cells or load_settings().cells
        library = read_liberty(arguments.liberty)
        source = arguments.liberty.resolve()
        source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        latches = latch_groups(arguments.liberty)
        texts = {cell: view(library, cell, str(source), latches) for cell in cells}
        arguments.output.mkdir(parents=True, exist_ok=True)
        for cell, text in texts.items():
            write(arguments.output / f"{cell}.v", text)
    except BasaltError as error:
        print(f"verilog_views: {error}", file=sys.stderr)
        return 1
    for cell in texts:
        print(arguments.output / f"{cell}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
