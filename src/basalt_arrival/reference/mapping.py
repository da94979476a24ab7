"""Yosys maps the mapping case onto one Liberty file, and only that library's cells may remain."""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..config import ROOT
from ..errors import BasaltError
from ..liberty import Library, read_liberty
from ..timing.functions import parse_function

SCRIPT = ROOT / "tcl" / "yosys_map.tcl"
CASE = ROOT / "tests" / "cases" / "mapping"
DESIGN = CASE / "design.v"
TOP = "mapping_case"
LATCH_CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCHES = 1
WORK = ROOT / "build" / "mapping"

LATCH_INFERRED = re.compile(r"^Warning: Latch inferred for signal ")
# ABC's scorr says so of every network without registers, and after dfflibmap ABC sees only logic
ABC_COMBINATIONAL = re.compile(r"^ABC: Warning: The network is combinational ")
MESSAGE = re.compile(r"^(?:ABC: )?(?:Warning|Error|ERROR)\b", re.IGNORECASE)


class MappingError(BasaltError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[str, ...]


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    log: Path
    instances: list[Instance]
    faults: list[str] = field(default_factory=list)

    @property
    def passes(self) -> bool:
        return not self.faults

    def counts(self) -> Counter:
        return Counter(instance.cell for instance in self.instances)


def buffer_cell(library: Library) -> tuple[str, str, str] | None:
    """The smallest cell whose one output copies its one input: (cell, input, output)."""
    found = []
    for cell in library.cells.values():
        inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
        outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
        if cell.sequential is not None or len(inputs) != 1 or len(outputs) != 1 or not outputs[0].function:
            continue
        function = parse_function(outputs[0].function)
        if function.operator == "pin" and function.name == inputs[0].name:
            found.append((cell.area if cell.area is not None else float("inf"), cell.name,
                          inputs[0].name, outputs[0].name))
    if not found:
        return None
    _, name, input_pin, output_pin = min(found)
    return name, input_pin, output_pin


def run_yosys(liberty: Path, design: Path, top: str, work: Path, buffer: tuple[str, str, str] | None) -> tuple[Path, Path]:
    """Run the mapping script; the JSON netlist and the log."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    for path, what in ((liberty, "Liberty"), (design, "design"), (SCRIPT, "Yosys script")):
        if not path.is_file():
            raise MappingError(f"{what} {path} does not exist")
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{top}.json"
    log = work / "yosys.log"
    for stale in (netlist, netlist.with_suffix(".v"), log):
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, MAP_LIBERTY=str(liberty.resolve()), MAP_DESIGN=str(design.resolve()),
                       MAP_TOP=top, MAP_NETLIST=str(netlist.resolve()),
                       MAP_BUFFER=" ".join(buffer) if buffer else "")
    result = subprocess.run([yosys, "-c", str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"^(?:ERROR|ABC: Error)|cannot be used", line)]
        shown = "\n  ".join(errors) or (result.stdout + result.stderr).strip()[-1500:]
        raise MappingError(f"yosys exited {result.returncode} (log {log}):\n  {shown}")
    return netlist, log


def log_faults(text: str, latches: int) -> list[str]:
    """Every message of the log but the design's own latches and ABC's note on combinational networks."""
    faults = []
    inferred = 0
    for line in text.splitlines():
        if LATCH_INFERRED.match(line):
            inferred += 1
        elif ABC_COMBINATIONAL.match(line):
            continue
        elif MESSAGE.match(line):
            faults.append(f"yosys says: {line.strip()}")
    if inferred != latches:
        faults.append(f"yosys inferred {inferred} latches, the design has {latches}")
    return faults


def read_netlist(path: Path, top: str) -> tuple[list[Instance], dict]:
    """The top module's instances, and every module of the JSON netlist."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MappingError(f"no mapped netlist at {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: not a Yosys JSON netlist: {error}") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: no modules")
    if top not in modules:
        raise MappingError(f"{path}: no module {top} (modules: {', '.join(modules) or 'none'})")
    cells = modules[top].get("cells")
    if not isinstance(cells, dict):
        raise MappingError(f"{path}: module {top} has no cells section")
    instances = []
    for name, cell in cells.items():
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str) \
                or not isinstance(cell.get("connections"), dict):
            raise MappingError(f"{path}: instance {name} has no type or connections")
        instances.append(Instance(name, cell["type"], tuple(sorted(cell["connections"]))))
    return instances, modules


def netlist_faults(instances: list[Instance], modules: dict, top: str, library: Library,
                   latch_cell: str, latches: int) -> list[str]:
    faults = []
    if not instances:
        faults.append(f"module {top} holds no cell")

    # modules
    for name, module in modules.items():
        if name == top:
            continue
        blackbox = str(module.get("attributes", {}).get("blackbox", "0")).lstrip("0") != ""
        if name not in library.cells or not blackbox:
            faults.append(f"module {name} is neither {top} nor a cell of {library.path.name}")

    # instances
    for instance in instances:
        cell = library.cells.get(instance.cell)
        if instance.cell.startswith("$"):
            faults.append(f"{instance.name} is the internal cell {instance.cell}, left unmapped")
        elif cell is None:
            faults.append(f"{instance.name} is a {instance.cell}, which is not a cell of {library.path.name}")
        elif set(instance.pins) != set(cell.pins):
            faults.append(f"{instance.name} ({instance.cell}) connects {', '.join(instance.pins)}, "
                          f"and the cell's pins are {', '.join(sorted(cell.pins))}")

    # latches
    sequential = [instance for instance in instances
                  if instance.cell in library.cells and library.cells[instance.cell].sequential is not None]
    faults += [f"{instance.name} is a {instance.cell}, where the design's latches map to {latch_cell}"
               for instance in sequential if instance.cell != latch_cell]
    mapped = sum(instance.cell == latch_cell for instance in instances)
    if mapped != latches:
        faults.append(f"{mapped} instances of {latch_cell}, and the design has {latches} latches")
    return faults


def check_mapping(liberty: Path, design: Path = DESIGN, top: str = TOP, work: Path = WORK,
                  latch_cell: str = LATCH_CELL, latches: int = LATCHES) -> Mapping:
    library = read_liberty(liberty)
    latch = library.cells.get(latch_cell)
    if latch is None or latch.sequential is None or latch.sequential.kind != "latch":
        raise MappingError(f"{liberty}: {latch_cell} is not a latch cell of the library")
    netlist, log = run_yosys(Path(liberty), Path(design), top, Path(work), buffer_cell(library))
    instances, modules = read_netlist(netlist, top)
    faults = log_faults(log.read_text(), latches)
    faults += netlist_faults(instances, modules, top, library, latch_cell, latches)
    return Mapping(Path(liberty), netlist, log, instances, faults)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--latch-cell", default=LATCH_CELL)
    parser.add_argument("--latches", type=int, default=LATCHES)
    parser.add_argument("--work", type=Path, default=WORK)
    arguments = parser.parse_args(argv)
    try:
        mapping = check_mapping(arguments.liberty, arguments.design, arguments.top, arguments.work,
                                arguments.latch_cell, arguments.latches)
    except BasaltError as error:
        print(f"mapping: FAIL: {error}")
        return 1
    print(f"mapping of {arguments.design.name} onto {mapping.liberty} (netlist {mapping.netlist})")
    for cell, count in sorted(mapping.counts().items()):
        print(f"  {count:3d}  {cell}")
    for fault in mapping.faults:
        print(f"  fault: {fault}")
    print("mapping: pass" if mapping.passes else f"mapping: FAIL, {len(mapping.faults)} faults")
    return 0 if mapping.passes else 1


if __name__ == "__main__":
    sys.exit(main())
