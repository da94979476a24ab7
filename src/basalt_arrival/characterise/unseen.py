import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import BasaltError
from ..liberty.reader import read_liberty
from . import grid

SEED = 20261219
PER_TABLE = 20
LINE_CLEARANCE = 0.01
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class UnseenError(BasaltError):
    pass


@dataclass
class TableWorst(grid.AgainstSimulation):
    cell: str
    table: str
    related: str
    slew: float
    load: float
    library: float
    simulated: float


def input_edge(sense: str, out_edge: str) -> str:
    if sense == "positive_unate":
        return out_edge
    if sense == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    raise UnseenError(f"timing_sense {sense!r} has no single input edge")


def table_key(timing, out_edge: str) -> str:
    """Name of the table pair of one output edge, as `Arc.key` gives it."""
    if timing.timing_type in EDGE_TYPES:
        return f"{timing.related_pin}/{EDGE_TYPES[timing.timing_type]}/{out_edge}"
    return f"{timing.related_pin}/{input_edge(timing.timing_sense, out_edge)}"


def _clear_of_lines(value: float, lines: np.ndarray) -> bool:
    if not lines[0] < value < lines[-1]:
        return False
    position = np.searchsorted(lines, value)
    low, high = lines[position - 1], lines[position]
    share = (value - low) / (high - low)
    return LINE_CLEARANCE < share < 1.0 - LINE_CLEARANCE


def generate(library_path: Path, seed: int = SEED, count: int = PER_TABLE) -> dict:
    """Draw points log-uniformly inside each table's grid, clear of every grid line."""
    library = read_liberty(library_path)
    generator = np.random.default_rng(seed)
    cells = {}
    for cell_name in sorted(library.cells):
        cell = library.cells[cell_name]
        for pin_name in sorted(cell.pins):
            for timing in cell.pins[pin_name].timings:
                for out_edge, (delay_name, _) in EDGE_TABLES.items():
                    table = getattr(timing, delay_name)
                    if table is None:
                        continue
                    slews = table.indices[table.variables.index("input_net_transition")]
                    loads = table.indices[table.variables.index("total_output_net_capacitance")]
                    points = []
                    while len(points) < count:
                        slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
                        load = math.exp(generator.uniform(math.log(loads[0]), math.log(loads[-1])))
                        if _clear_of_lines(slew, slews) and _clear_of_lines(load, loads):
                            points.append([float(f"{slew:.6g}"), float(f"{load:.6g}")])
                    key = table_key(timing, out_edge)
                    cells.setdefault(cell_name, {})[key] = points
    return {"seed": seed, "per_table": count, "units": "seconds, farads", "cells": cells}


def dump_points(data: dict) -> str:
    """JSON with one point a line, so that a change of grid reads well in a diff."""
    header = {key: value for key, value in data.items() if key != "cells"}
    lines = ["{"]
    for key in sorted(header):
        lines.append(f" {json.dumps(key)}: {json.dumps(header[key])},")
    lines.append(' "cells": {')
    cells = sorted(data["cells"])
    for cell_index, cell in enumerate(cells):
        lines.append(f"  {json.dumps(cell)}: {{")
        tables = sorted(data["cells"][cell])
        for table_index, table in enumerate(tables):
            lines.append(f"   {json.dumps(table)}: [")
            points = data["cells"][cell][table]
            for index, point in enumerate(points):
                lines.append(f"    {json.dumps(point)}" + ("," if index < len(points) - 1 else ""))
            lines.append("   ]" + ("," if table_index < len(tables) - 1 else ""))
        lines.append("  }" + ("," if cell_index < len(cells) - 1 else ""))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def load_points(path: Path) -> dict[str, dict[str, list[tuple[float, float]]]]:
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"unseen point file missing: {path}")
    try:
        data = json.loads(path.read_text())
        cells = data["cells"]
        points = {}
        for cell, tables in cells.items():
            for key, entries in tables.items():
                related, *edges = key.split("/")
                if not related or not 1 <= len(edges) <= 2 or any(edge not in ("rise", "fall") for edge in edges):
                    raise ValueError(f"bad table key {key!r}")
                parsed = [(float(slew), float(load)) for slew, load in entries]
                if len(parsed) != data["per_table"]:
                    raise ValueError(f"{cell} {key}: {len(parsed)} points, expected {data['per_table']}")
                if any(not (math.isfinite(s) and math.isfinite(l) and s > 0 and l > 0) for s, l in parsed):
                    raise ValueError(f"{cell} {key}: a point is not a positive number")
                points.setdefault(cell, {})[key] = parsed
    except (ValueError, KeyError, TypeError) as error:
        raise UnseenError(f"garbled unseen point file {path}: {error}") from None
    if not points:
        raise UnseenError(f"unseen point file {path} holds no points")
    return points


def load_results(path: Path, what: str) -> dict:
    """Simulated figures by cell, as the run wrote them; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"{what} missing: {path}")
    try:
        results = json.loads(path.read_text())
    except ValueError as error:
        raise UnseenError(f"garbled {what} {path}: {error}") from None
    if not isinstance(results, dict):
        raise UnseenError(f"garbled {what} {path}: not a table of cells")
    return results


def worst_of(rows: list[grid.AgainstSimulation], source: Path | str = "unseen points") -> grid.AgainstSimulation:
    if not rows:
        raise UnseenError(f"{source}: no unseen points to judge")
    return max(rows, key=lambda row: row.ratio)


def judge(library_path: Path, points_path: Path, results_path: Path) -> list[TableWorst]:
    """Worst error of each delay and slew table at the committed unseen points.

    Every table of the point file must be in the library too, so that a build
    on fewer cells than the committed library fails here.
    """
    library = read_liberty(library_path)
    points = load_points(points_path)
    results = load_results(results_path, "unseen results")

    worst, judged = [], set()
    for cell_name in sorted(library.cells):
        if cell_name not in points:
            raise UnseenError(f"{points_path}: no points for cell {cell_name} of {library_path}")
        cell = library.cells[cell_name]
        for pin_name in sorted(cell.pins):
            for timing in cell.pins[pin_name].timings:
                for out_edge, names in EDGE_TABLES.items():
                    if getattr(timing, names[0]) is None:
                        continue
                    try:
                        key = table_key(timing, out_edge)
                    except UnseenError as error:
                        raise UnseenError(f"{library_path}: {cell_name} {pin_name}: {error}") from None
                    wanted = points[cell_name].get(key)
                    if wanted is None:
                        raise UnseenError(f"{points_path}: no points for {cell_name} {key}")
                    cell_results = results.get(cell_name, {})
                    if not isinstance(cell_results, dict):
                        raise UnseenError(f"garbled unseen results {results_path}: {cell_name} is not a table")
                    measured = cell_results.get(key)
                    if measured is None:
                        raise UnseenError(f"{results_path}: no results for {cell_name} {key}")
                    judged.add((cell_name, key))
                    for table_name, field in zip(names, ("delay", "transition")):
                        worst.append(_table_worst(cell_name, table_name, timing, wanted, measured, field,
                                                  (library_path, points_path, results_path)))

    absent = sorted(f"{cell} {key}" for cell, tables in points.items() for key in tables
                    if (cell, key) not in judged)
    if absent:
        raise UnseenError(f"{library_path} lacks tables that {points_path} holds points for: {', '.join(absent)}")
    return worst


def _table_worst(cell_name, table_name, timing, wanted, measured, field, sources) -> TableWorst:
    library_path, points_path, results_path = sources
    table = getattr(timing, table_name)
    if table is None:
        raise UnseenError(f"{library_path}: {cell_name}: no {table_name} table for {timing.related_pin}")
    slews = table.indices[table.variables.index("input_net_transition")]
    loads = table.indices[table.variables.index("total_output_net_capacitance")]
    try:
        by_point = {(grid.key(entry["slew"]), grid.key(entry["load"])): entry for entry in measured}
    except (KeyError, TypeError, ValueError) as error:
        raise UnseenError(f"garbled unseen results {results_path}: {cell_name} {table_name}: {error}") from None
    rows = []
    for slew, load in wanted:
        entry = by_point.get((grid.key(slew), grid.key(load)))
        if entry is None:
            raise UnseenError(f"{results_path}: {cell_name} {table_name}: point ({slew:.4g} s, {load:.4g} F) "
                              f"was not simulated")
        if not (_clear_of_lines(slew, slews) and _clear_of_lines(load, loads)):
            raise UnseenError(f"{points_path}: {cell_name} {table_name}: point ({slew:.4g} s, {load:.4g} F) is on "
                              f"or outside the grid of {library_path}, so the fit has seen it; "
                              f"regenerate the point list")
        value = table.at(input_net_transition=slew, total_output_net_capacitance=load)
        try:
            simulated = float(entry[field])
        except (KeyError, TypeError, ValueError) as error:
            raise UnseenError(f"garbled unseen results {results_path}: {cell_name} {table_name}: {error}") from None
        rows.append(TableWorst(cell_name, table_name, timing.related_pin, slew, load, float(value), simulated))
    return worst_of(rows, points_path)


def report(rows: list[TableWorst]) -> str:
    lines = [f"{'cell':42} {'pin':8} {'table':16} {'slew ps':>8} {'load fF':>8} {'lib ps':>9} {'spice ps':>9} "
             f"{'error ps':>8} {'error %':>7} {'bound ps':>8}  verdict"]
    for row in rows:
        percent = 100.0 * row.error / abs(row.simulated) if row.simulated else math.inf
        lines.append(f"{row.cell:42} {row.related:8} {row.table:16} {row.slew * 1e12:8.2f} {row.load * 1e15:8.2f} "
                     f"{row.library * 1e12:9.2f} {row.simulated * 1e12:9.2f} {row.error * 1e12:8.3f} "
                     f"{percent:7.2f} {row.bound * 1e12:8.3f}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
