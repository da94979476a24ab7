from dataclasses import dataclass
from pathlib import Path

from ..errors import BasaltError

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
    rows = []
    for cell, entry in sorted(summary.items()):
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
