"""Timing graph: pins are nodes, cell arcs and driver-to-load connections are edges."""

from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

from basalt_arrival.design.netlist import Netlist
from basalt_arrival.errors import TimingError
from basalt_arrival.timing.functions import parse_function
from basalt_arrival.timing.library import Arc, CellView, Check, Libraries, opposite

NET, CELL = "net", "cell"


@dataclass(eq=False)
class Edge:
    number: int
    source: int
    target: int
    kind: str
    arc: Arc | None = None
    disabled: bool = False
    # (input edge, output edge) pairs left under constants, where fewer than the arc's
    transitions: tuple[tuple[str, str], ...] | None = None


@dataclass(eq=False)
class Endpoint:
    """A check on a data pin, against the related clock or enable pin."""

    pin: int
    clock_pin: int
    check: Check


@dataclass
class ClockReach:
    """An ideal clock at a pin; inverted where the clock network inverts it."""

    clock: str
    inverted: bool


@dataclass(eq=False)
class Graph:
    netlist: Netlist
    libraries: Libraries
    names: list[str] = field(default_factory=list)
    index: dict[str, int] = field(default_factory=dict)
    instance: list[str | None] = field(default_factory=list)
    library_pin: list[str | None] = field(default_factory=list)
    view: list[CellView | None] = field(default_factory=list)
    port_direction: list[str | None] = field(default_factory=list)
    net: list[str | None] = field(default_factory=list)
    edges: list[Edge] = field(default_factory=list)
    fanout: list[list[Edge]] = field(default_factory=list)
    fanin: list[list[Edge]] = field(default_factory=list)
    order: list[int] = field(default_factory=list)
    checks: list[Endpoint] = field(default_factory=list)
    constants: dict[int, int] = field(default_factory=dict)
    # set_case_analysis rise or fall: the one edge a pin may carry
    only_edge: dict[int, str] = field(default_factory=dict)
    clocks: dict[int, list[ClockReach]] = field(default_factory=dict)
    # latches whose enable is neither constant nor clocked
    cut_latches: list[str] = field(default_factory=list)
    clocked_latches: set[str] = field(default_factory=set)

    def pin(self, name: str) -> int:
        try:
            return self.index[name]
        except KeyError:
            raise TimingError(f"no pin or port {name} in {self.netlist.top}") from None

    def is_port(self, pin: int) -> bool:
        return self.port_direction[pin] is not None


def build_graph(netlist: Netlist, libraries: Libraries) -> Graph:
    graph = Graph(netlist, libraries)

    def add(name, instance, library_pin, view, direction, net):
        graph.index[name] = len(graph.names)
        graph.names.append(name)
        graph.instance.append(instance)
        graph.library_pin.append(library_pin)
        graph.view.append(view)
        graph.port_direction.append(direction)
        graph.net.append(net)
        graph.fanout.append([])
        graph.fanin.append([])

    # nodes
    for port in netlist.ports.values():
        add(port.name, None, None, None, port.direction, port.net)
    for instance in netlist.instances.values():
        view = libraries.cell(instance.cell)
        for pin_name, net_name in instance.pins.items():
            add(f"{instance.name}/{pin_name}", instance.name, pin_name, view, None, net_name)

    def connect(source, target, kind, arc=None):
        edge = Edge(len(graph.edges), source, target, kind, arc)
        graph.edges.append(edge)
        graph.fanout[source].append(edge)
        graph.fanin[target].append(edge)

    # net edges, driver to each load
    for net in netlist.nets.values():
        if net.driver is None:
            continue
        driver = graph.index[net.driver]
        for load in net.loads:
            connect(driver, graph.index[load], NET)

    # cell arcs and checks
    for instance in netlist.instances.values():
        view = libraries.cell(instance.cell)
        for arc in view.arcs:
            source = graph.index.get(f"{instance.name}/{arc.from_pin}")
            target = graph.index.get(f"{instance.name}/{arc.to_pin}")
            if source is not None and target is not None:
                connect(source, target, CELL, arc)
        for check in view.checks:
            graph.checks.append(Endpoint(
                graph.index[f"{instance.name}/{check.pin}"],
                graph.index[f"{instance.name}/{check.clock_pin}"],
                check,
            ))

    graph.order = _levelise(graph)
    return graph


def _levelise(graph: Graph) -> list[int]:
    count = len(graph.names)
    waiting = [len(edges) for edges in graph.fanin]
    ready = deque(pin for pin in range(count) if waiting[pin] == 0)
    order = []
    while ready:
        pin = ready.popleft()
        order.append(pin)
        for edge in graph.fanout[pin]:
            waiting[edge.target] -= 1
            if waiting[edge.target] == 0:
                ready.append(edge.target)
    if len(order) < count:
        loop = _find_loop(graph, {pin for pin in range(count) if waiting[pin] > 0})
        where = f"{graph.netlist.path}"
        for pin in loop:
            instance = graph.netlist.instances.get(graph.instance[pin] or "")
            if instance is not None and instance.location is not None:
                where = str(instance.location)
                break
        raise TimingError(
            f"{where}: combinational loop through " + " -> ".join(graph.names[pin] for pin in loop)
        )
    return order


def _find_loop(graph: Graph, left: set[int]) -> list[int]:
    # walk back along fan-in inside the unlevelled pins until one repeats
    start = min(left)
    seen: dict[int, int] = {}
    walk = []
    pin = start
    while pin not in seen:
        seen[pin] = len(walk)
        walk.append(pin)
        pin = next(edge.source for edge in graph.fanin[pin] if edge.source in left)
    loop = walk[seen[pin]:]
    loop.reverse()
    return loop + [loop[0]]


# constants

def propagate_constants(graph: Graph, case_analysis: dict[str, str]) -> None:
    values: dict[int, int] = {}
    for pin_name, value in graph.netlist.constants.items():
        values[graph.pin(pin_name)] = int(value)
    forced: dict[int, int] = {}
    for pin_name, value in case_analysis.items():
        pin = graph.pin(pin_name)
        if value in ("0", "1"):
            forced[pin] = int(value)
        else:
            graph.only_edge[pin] = value

    for pin in graph.order:
        if pin in forced:
            values[pin] = forced[pin]
            continue
        view = graph.view[pin]
        net_edges = [edge for edge in graph.fanin[pin] if edge.kind == NET]
        if net_edges:
            driver_value = values.get(net_edges[0].source)
            if driver_value is not None:
                values[pin] = driver_value
            continue
        if view is None or pin in values:
            continue
        function = view.functions.get(graph.library_pin[pin])
        if function is None or view.cell.sequential is not None:
            continue
        instance = graph.instance[pin]
        inputs = {
            name: values.get(graph.index.get(f"{instance}/{name}", -1))
            for name in function.pins()
        }
        result = function.evaluate(inputs)
        if result is not None:
            values[pin] = result
    graph.constants = values

    # arcs off a constant, into a constant, under a false when, or against the function
    for edge in graph.edges:
        if edge.source in values or edge.target in values:
            edge.disabled = True
            continue
        arc = edge.arc
        if arc is None:
            continue
        instance = graph.instance[edge.source]
        if arc.when is not None:
            state = {
                name: values.get(graph.index.get(f"{instance}/{name}", -1))
                for name in arc.when.pins()
            }
            if arc.when.evaluate(state) == 0:
                edge.disabled = True
                continue
        view = graph.view[edge.source]
        function = view.functions.get(arc.to_pin)
        if function is None or view.cell.sequential is not None or arc.launch:
            continue
        state = {
            name: values.get(graph.index.get(f"{instance}/{name}", -1))
            for name in function.pins()
        }
        if not any(value is not None for name, value in state.items() if name != arc.from_pin):
            continue
        _apply_sense(edge, arc, function, state)


def _apply_sense(edge: Edge, arc: Arc, function, state: dict) -> None:
    """As OpenSTA's simulated sense: an arc the output no longer follows is off, a non-unate one narrows."""
    unknown = [name for name, value in state.items() if value is None and name != arc.from_pin]
    rises = falls = False
    for number in range(1 << len(unknown)):
        trial = dict(state)
        trial.update({name: (number >> bit) & 1 for bit, name in enumerate(unknown)})
        low = function.evaluate({**trial, arc.from_pin: 0})
        high = function.evaluate({**trial, arc.from_pin: 1})
        if low is None or high is None or low == high:
            continue
        if high > low:
            rises = True
        else:
            falls = True
    if not rises and not falls:
        edge.disabled = True
        return
    if rises and falls:
        return
    if arc.sense == "positive_unate" and not rises or arc.sense == "negative_unate" and not falls:
        edge.disabled = True
        return
    if arc.sense == "non_unate":
        same = rises
        edge.transitions = tuple(
            (in_edge, out_edge) for in_edge, out_edge in arc.transitions
            if (in_edge == out_edge) == same
        )


# clocks

def trace_clocks(graph: Graph, sources: dict[str, list[str]]) -> None:
    """Marks every pin an ideal clock reaches, up to and including sequential clock pins."""
    reach: dict[int, list[ClockReach]] = {}
    for clock, pins in sources.items():
        for pin_name in pins:
            start = graph.pin(pin_name)
            queue = deque([(start, False)])
            seen = set()
            while queue:
                pin, inverted = queue.popleft()
                if (pin, inverted) in seen:
                    continue
                seen.add((pin, inverted))
                reach.setdefault(pin, []).append(ClockReach(clock, inverted))
                for edge in graph.fanout[pin]:
                    if edge.disabled:
                        continue
                    if edge.kind == NET:
                        queue.append((edge.target, inverted))
                        continue
                    arc = edge.arc
                    if arc.launch or arc.latch_data:
                        continue
                    if arc.sense == "negative_unate":
                        queue.append((edge.target, not inverted))
                    elif arc.sense == "positive_unate":
                        queue.append((edge.target, inverted))
                    else:
                        queue.append((edge.target, inverted))
                        queue.append((edge.target, not inverted))
    graph.clocks = reach


def sequential_clock_pins(graph: Graph) -> set[int]:
    """Pins an ideal clock reaches that launch (clock to output) or clock a check."""
    checked = {endpoint.clock_pin for endpoint in graph.checks}
    return {
        pin for pin in graph.clocks
        if pin in checked or any(edge.arc is not None and edge.arc.launch for edge in graph.fanout[pin])
    }


def clock_edge_at_source(edge: str, inverted: bool) -> str:
    return opposite(edge) if inverted else edge


def apply_latch_rules(graph: Graph) -> None:
    """D to Q of a latch, as OpenSTA 3.1.0 times it.

    Enable held open: D to Q passes, in max analysis only. Held closed: nothing passes.
    Clocked: Q launches from the enable, and D to Q is taken only by the arrival pass
    when D borrows time. Neither: the path is cut.
    """
    for edge in graph.edges:
        arc = edge.arc
        if arc is None or not arc.latch_data or edge.disabled:
            continue
        instance = graph.instance[edge.source]
        enable = parse_function(graph.view[edge.source].cell.sequential.clock)
        pins = {name: graph.index.get(f"{instance}/{name}") for name in enable.pins()}
        state = enable.evaluate({name: graph.constants.get(pin) for name, pin in pins.items()})
        if state == 1:
            continue
        edge.disabled = True
        if state == 0:
            continue
        if any(pin in graph.clocks for pin in pins.values()):
            graph.clocked_latches.add(instance)
        elif instance not in graph.cut_latches:
            graph.cut_latches.append(instance)
