from dataclasses import dataclass
from pathlib import Path

from ..errors import BasaltError
from ..liberty.table import LibertyError
from .grid import MAX_TRANSITION

CAPACITANCE_BOUND = 0.10


@dataclass
class CapacitanceRow:
    cell: str
    pin: str
    edge: str
    liberty: float
    second: float

    @property
    def error(self) -> float:
        return abs(self.liberty - self.second) / self.second

    @property
    def passed(self) -> bool:
        return self.error <= CAPACITANCE_BOUND


def capacitance_rows(summary: dict | None, source: Path | str = "summary") -> list[CapacitanceRow]:
    """Pin capacitance (charge from the ramp source) against charge through a resistor."""
    if not summary:
        raise BasaltError(f"{source}: no characterisation summary")
    cells = summary.get("cells") if isinstance(summary, dict) else None
    if not isinstance(cells, dict):
        raise BasaltError(f"{source}: garbled summary, no table of cells")
    rows = []
    for cell, entry in sorted(cells.items()):
        try:
            first, second = entry["capacitance"], entry["capacitance_second"]
            for pin in sorted(first):
                for edge in ("rise", "fall"):
                    liberty = float(first[pin][f"{edge}_cap"])
                    other = float(second[pin][f"{edge}_cap"])
                    if not (liberty > 0 and other > 0):
                        raise ValueError(f"{pin} {edge}: capacitance not positive")
                    rows.append(CapacitanceRow(cell, pin, edge, liberty, other))
        except (KeyError, TypeError, ValueError) as error:
            raise BasaltError(f"{source}: {cell}: garbled capacitance entry ({error})") from None
    if not rows:
        raise BasaltError(f"{source}: no pin capacitance to compare")
    return rows


def capacitance_report(rows: list[CapacitanceRow]) -> str:
    lines = [f"{'cell':42} {'pin':4} {'edge':5} {'liberty fF':>10} {'second fF':>10} {'error %':>8}  verdict"]
    for row in rows:
        lines.append(f"{row.cell:42} {row.pin:4} {row.edge:5} {row.liberty * 1e15:10.4f} {row.second * 1e15:10.4f} "
                     f"{100 * row.error:8.2f}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)


MAX_CAPACITANCE_BOUND = 0.02


@dataclass
class MaxCapacitanceRow:
    cell: str
    pin: str
    max_capacitance: float
    rise: float
    fall: float

    @property
    def worst(self) -> float:
        return max(self.rise, self.fall)

    @property
    def error(self) -> float:
        return abs(self.worst - MAX_TRANSITION) / MAX_TRANSITION

    @property
    def passed(self) -> bool:
        return self.error <= MAX_CAPACITANCE_BOUND


def max_capacitance_rows(library) -> list[MaxCapacitanceRow]:
    """Slower output slew at the fastest input slew and max_capacitance, read from the written tables."""
    source = library.path
    rows = []
    for cell_name in sorted(library.cells):
        cell = library.cells[cell_name]
        for pin_name in sorted(cell.pins):
            pin = cell.pins[pin_name]
            if pin.direction != "output":
                continue
            if pin.max_capacitance is None:
                raise BasaltError(f"{source}: {cell_name} {pin_name}: no max_capacitance")
            slews = {}
            for edge in ("rise", "fall"):
                tables = [getattr(timing, f"{edge}_transition") for timing in pin.timings]
                tables = [table for table in tables if table is not None]
                if not tables:
                    raise BasaltError(f"{source}: {cell_name} {pin_name}: no {edge}_transition table")
                try:
                    slews[edge] = max(table.at(input_net_transition=min(table.index("input_net_transition")),
                                               total_output_net_capacitance=pin.max_capacitance)
                                      for table in tables)
                except LibertyError as error:
                    raise BasaltError(f"{source}: {cell_name} {pin_name} {edge}_transition: {error}") from None
            rows.append(MaxCapacitanceRow(cell_name, pin_name, pin.max_capacitance, slews["rise"], slews["fall"]))
    if not rows:
        raise BasaltError(f"{source}: no output pin with max_capacitance to check")
    return rows


def max_capacitance_report(rows: list[MaxCapacitanceRow]) -> str:
    lines = [f"{'cell':42} {'pin':4} {'max_cap fF':>10} {'rise ps':>8} {'fall ps':>8} {'error %':>8}  verdict"]
    for row in rows:
        lines.append(f"{row.cell:42} {row.pin:4} {row.max_capacitance * 1e15:10.2f} {row.rise * 1e12:8.1f} "
                     f"{row.fall * 1e12:8.1f} {100 * row.error:8.2f}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
