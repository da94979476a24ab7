"""Small designs on tests/cases/timing/cells.lib, built without the readers."""

import re
from pathlib import Path

from basalt_arrival.design.netlist import Instance, Net, Netlist, Port
from basalt_arrival.design.sdc import Clock, Constraints, PortDelay
from basalt_arrival.liberty.reader import read_liberty
from basalt_arrival.timing import graph as graph_module
from basalt_arrival.timing.delay import compute_delays
from basalt_arrival.timing.library import Libraries

CELLS = Path(__file__).parent / "cases" / "timing" / "cells.lib"
NS, PF = 1e-9, 1e-12
EDGES = ("rise", "fall")
ANALYSES = ("min", "max")

_libraries = None


def libraries() -> Libraries:
    global _libraries
    if _libraries is None:
        _libraries = Libraries([read_liberty(CELLS)])
    return _libraries


def both(value: float) -> dict:
    return {(edge, analysis): value for edge in EDGES for analysis in ANALYSES}


def netlist(ports: dict[str, str], instances: list[tuple[str, str, dict[str, str]]]) -> Netlist:
    """ports: name -> direction; instances: (name, cell, {pin: net}); a port's net is its name."""
    design = Netlist("top", Path("top.v"))
    directions = libraries().pin_directions()
    for name, direction in ports.items():
        design.ports[name] = Port(name, direction, name)
        net = design.nets.setdefault(name, Net(name))
        if direction == "input":
            net.driver = name
        else:
            net.loads.append(name)
    for name, cell, pins in instances:
        design.instances[name] = Instance(name, cell, dict(pins))
        for pin, net_name in pins.items():
            net = design.nets.setdefault(net_name, Net(net_name))
            if directions[cell][pin] == "output":
                net.driver = f"{name}/{pin}"
            else:
                net.loads.append(f"{name}/{pin}")
    return design


def clock(name="clk", period=1.0, transition=0.0, sources=("clk",)) -> Clock:
    return Clock(name, period * NS, (0.0, period * NS / 2), list(sources), both(transition * NS))


def input_delay(pin: str, value: float, clock_name: str | None = "clk") -> PortDelay:
    return PortDelay(pin, clock_name, False, both(value * NS), None)


def timed(design: Netlist, constraints: Constraints):
    graph = graph_module.build_graph(design, libraries())
    graph_module.propagate_constants(graph, constraints.case_analysis)
    graph_module.trace_clocks(graph, {name: entry.sources for name, entry in constraints.clocks.items()})
    graph_module.apply_latch_rules(graph)
    return graph, compute_delays(graph, constraints)


def report_blocks(report: str) -> dict[str, list[str]]:
    """Each path's report lines up to its slack, by endpoint pin; notes after the last path are left out.

    Paths of equal slack may come in another order in OpenSTA, which keeps slacks in single precision.
    """
    blocks = {}
    for block in report.split("Startpoint: ")[1:]:
        lines = block[:block.index("slack (")].splitlines()
        arrival = next(number for number, line in enumerate(lines) if line.strip().endswith("data arrival time"))
        endpoint = lines[arrival - 1].split()[-2]
        blocks[endpoint] = lines
    return blocks


NUMBER = re.compile(r"-?\d+\.\d+")


def report_differences(ours: str, theirs: str, last_digit: float = 1e-4) -> list[str]:
    """Lines that differ in text, or in a number by more than one in the last printed digit."""
    mine, other = report_blocks(ours), report_blocks(theirs)
    differences = [f"path to {endpoint} on one side only" for endpoint in mine.keys() ^ other.keys()]
    for endpoint in mine.keys() & other.keys():
        if len(mine[endpoint]) != len(other[endpoint]):
            differences.append(f"{endpoint}: {len(mine[endpoint])} lines against {len(other[endpoint])}")
            continue
        for our_line, their_line in zip(mine[endpoint], other[endpoint]):
            our_numbers = [float(text) for text in NUMBER.findall(our_line)]
            their_numbers = [float(text) for text in NUMBER.findall(their_line)]
            same_text = NUMBER.sub("#", our_line) == NUMBER.sub("#", their_line)
            close = len(our_numbers) == len(their_numbers) and all(
                abs(a - b) <= last_digit * 1.01 for a, b in zip(our_numbers, their_numbers))
            if not (same_text and close):
                differences.append(f"{endpoint}:\n  ours:   {our_line}\n  theirs: {their_line}")
    return differences
