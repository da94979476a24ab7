"""Small designs on tests/cases/timing/cells.lib, built without the readers."""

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
