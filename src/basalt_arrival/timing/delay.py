"""Loads, slews and arc delays over the whole graph, apart from arrivals."""

from __future__ import annotations

from dataclasses import dataclass, field

from basalt_arrival.errors import TimingError
from basalt_arrival.liberty.table import LOAD_VARIABLE, SLEW_VARIABLES, Table
from basalt_arrival.timing import rails
from basalt_arrival.timing.clocks import ClockNetwork, propagated_clocks
from basalt_arrival.timing.graph import NET, Graph, sequential_clock_pins
from basalt_arrival.timing.library import EDGES, FALL, RISE, Arc, opposite
from basalt_arrival.timing.wires import Wires

MAX, MIN = "max", "min"
ANALYSES = (MAX, MIN)


@dataclass
class Lookup:
    """A table read off its grid or past a pin limit."""

    pin: str
    what: str


@dataclass(eq=False)
class Delays:
    graph: Graph
    # analysis -> pin -> edge -> slew
    slews: dict[str, list[dict[str, float]]] = field(default_factory=dict)
    # analysis -> driver pin -> edge -> capacitance
    loads: dict[str, dict[int, dict[str, float]]] = field(default_factory=dict)
    # analysis -> edge number -> (input edge, output edge) -> delay
    delays: dict[str, dict[int, dict[tuple[str, str], float]]] = field(default_factory=dict)
    # analysis -> input port -> edge -> driving cell delay
    port_delays: dict[str, dict[int, dict[str, float]]] = field(default_factory=dict)
    clock_pins: set[int] = field(default_factory=set)
    # register clock pins whose slew is a clock's transition rather than propagated
    ideal_clock_pins: set[int] = field(default_factory=set)
    network: "ClockNetwork | None" = None
    notes: "_Lookups" = field(default_factory=lambda: _Lookups())
    wires: Wires | None = None

    @property
    def lookups(self) -> list[Lookup]:
        return self.notes.items()


class _Lookups:
    """One note a pin and figure, naming every table that read there."""

    def __init__(self):
        self.notes: dict[tuple[str, str], list[str]] = {}

    def add(self, pin: str, what: str, table: str | None = None) -> None:
        tables = self.notes.setdefault((pin, what), [])
        if table is not None and table not in tables:
            tables.append(table)

    def items(self) -> list[Lookup]:
        return [
            Lookup(pin, what + (f" ({', '.join(tables)})" if tables else ""))
            for (pin, what), tables in self.notes.items()
        ]


def _show(variable: str, value: float) -> str:
    if "capacitance" in variable:
        return f"{value * 1e15:.2f} fF"
    return f"{value * 1e12:.1f} ps"


def lookup(table: Table, slew: float, load: float, pin: str, where: str, notes: _Lookups) -> float:
    point = {name: slew for name in SLEW_VARIABLES}
    point[LOAD_VARIABLE] = load
    for variable, value, low, high in table.outside_grid(point):
        notes.add(pin, f"{variable} {_show(variable, value)} off the grid {_show(variable, low)} to {_show(variable, high)}", where)
    return table.lookup(point)


def compute_delays(graph: Graph, constraints, parasitics=None, analyses=ANALYSES, result: Delays | None = None,
                   wires: Wires | None = None) -> Delays:
    """Fills result (or a new Delays) for the analyses asked for; wires times the nets that have parasitics."""
    result = result or Delays(graph)
    if wires is not None:
        result.wires = wires
        wires.output_load = lambda pin, edge, analysis: _load(graph, pin, edge, analysis, constraints, parasitics)
    notes = result.notes
    clocks = constraints.clocks if constraints is not None else {}
    result.clock_pins = sequential_clock_pins(graph)
    propagated = propagated_clocks(constraints)
    result.ideal_clock_pins = {
        pin for pin in result.clock_pins
        if not all(reach.clock in propagated for reach in graph.clocks[pin])
    }
    if propagated:
        # the capture clock runs early in set-up and late in hold
        analyses = ANALYSES

    for analysis in analyses:
        if analysis in result.slews:
            continue
        pick = max if analysis == MAX else min
        loads = result.loads[analysis] = {}
        delays = result.delays[analysis] = {}
        port_delays = result.port_delays[analysis] = {}
        slews: list[dict[str, float]] = [None] * len(graph.names)
        result.slews[analysis] = slews

        for pin in graph.order:
            # load on a driver
            if _is_driver(graph, pin):
                loads[pin] = {edge: _load(graph, pin, edge, analysis, constraints, parasitics) for edge in EDGES}

            if pin in result.ideal_clock_pins:
                slews[pin] = {
                    edge: pick(
                        _clock_transition(clocks[reach.clock], edge, reach.inverted, analysis)
                        for reach in graph.clocks[pin]
                    )
                    for edge in EDGES
                }
            elif graph.is_port(pin) and graph.port_direction[pin] == "input":
                slews[pin] = _port_slew(graph, pin, analysis, constraints, loads.get(pin), port_delays, notes)
            else:
                net_edges = [edge for edge in graph.fanin[pin] if edge.kind == NET]
                if net_edges:
                    edge = net_edges[0]
                    slews[pin] = {}
                    delays[edge.number] = {}
                    timed = result.wires is not None and result.wires.active(edge.source)
                    for rf in EDGES:
                        if timed:
                            figures = result.wires.time_net(edge.source, rf, slews[edge.source][rf], analysis)
                            load = figures.loads[graph.names[pin]]
                            delay, slew = load.delay, load.slew
                        else:
                            delay, slew = _net_transfer(graph, edge.source, pin, rf, slews[edge.source][rf])
                        slews[pin][rf] = slew
                        delays[edge.number][(rf, rf)] = delay
                else:
                    slews[pin] = _cell_output(graph, pin, analysis, pick, slews, loads, delays, notes, result.wires)

            _check_limits(graph, pin, slews[pin], loads.get(pin), analysis, notes)

    if result.network is None:
        result.network = ClockNetwork(graph, result, constraints)
    return result


def check_clock_slew(delays: Delays, constraints, pin: int, edge: str, analysis: str) -> float:
    """The clock pin's slew that a set-up or hold table is read at.

    OpenSTA reads a check at the capture clock's own slew, which is the other
    analysis's: the early (least) slew for set-up and the late (largest) for hold.
    """
    other = MIN if analysis == MAX else MAX
    graph = delays.graph
    if pin not in graph.clocks:
        # no clock, so no check is made at this pin
        return delays.slews[analysis][pin][edge]
    if pin in delays.ideal_clock_pins:
        clocks = constraints.clocks if constraints is not None else {}
        pick = max if other == MAX else min
        return pick(_clock_transition(clocks[reach.clock], edge, reach.inverted, other) for reach in graph.clocks[pin])
    return delays.slews[other][pin][edge]


def _is_driver(graph: Graph, pin: int) -> bool:
    view = graph.view[pin]
    if view is None:
        return graph.port_direction[pin] in ("input", "inout")
    return view.pin(graph.library_pin[pin]).direction in ("output", "inout")


def _clock_transition(clock, edge: str, inverted: bool, analysis: str) -> float:
    source_edge = opposite(edge) if inverted else edge
    return clock.transition.get((source_edge, analysis), 0.0)


def _load(graph: Graph, driver: int, edge: str, analysis: str, constraints, parasitics) -> float:
    # the driver's own pin capacitance counts too (a three-state output has one)
    view = graph.view[driver]
    total = 0.0 if view is None else view.capacitances[graph.library_pin[driver]][edge]
    for net_edge in graph.fanout[driver]:
        if net_edge.kind != NET:
            continue
        load = net_edge.target
        view = graph.view[load]
        if view is not None:
            total += view.capacitances[graph.library_pin[load]][edge]
        elif constraints is not None:
            total += constraints.port_loads.get(graph.names[load], {}).get(analysis, 0.0)
    if graph.is_port(driver) and constraints is not None:
        total += constraints.port_loads.get(graph.names[driver], {}).get(analysis, 0.0)
    net = graph.net[driver]
    if net is not None:
        # a net's set_load stands in for its parasitics, as in OpenSTA
        net_load = constraints.net_loads.get(net, {}).get(analysis) if constraints is not None else None
        network = parasitics.nets.get(net) if parasitics is not None else None
        if net_load is not None:
            total += net_load
        elif network is not None:
            total += network.total_capacitance
    return total


def _port_slew(graph, pin, analysis, constraints, load, port_delays, notes) -> dict[str, float]:
    name = graph.names[pin]
    if constraints is None:
        return {RISE: 0.0, FALL: 0.0}
    driving = constraints.driving_cells.get(name)
    if driving:
        slews = {}
        port_delays[pin] = {}
        for edge in EDGES:
            cell = driving.get((edge, analysis))
            if cell is None:
                slews[edge] = constraints.input_transitions.get(name, {}).get((edge, analysis), 0.0)
                port_delays[pin][edge] = 0.0
                continue
            delay, slew = _driving_cell(graph, name, cell, edge, load[edge], notes)
            slews[edge] = slew
            port_delays[pin][edge] = delay
        return slews
    transitions = constraints.input_transitions.get(name, {})
    return {edge: transitions.get((edge, analysis), 0.0) for edge in EDGES}


def _driving_cell(graph, port, driving, out_edge, load, notes) -> tuple[float, float]:
    view = graph.libraries.cell(driving.cell)
    arcs = [
        arc for arc in view.arcs
        if (driving.pin is None or arc.to_pin == driving.pin)
        and (driving.from_pin is None or arc.from_pin == driving.from_pin)
        and not arc.launch
    ]
    if not arcs:
        raise TimingError(f"driving cell {driving.cell} of port {port} has no arc to use")
    best = None
    for arc in arcs:
        delay_table, slew_table = arc.tables(out_edge)
        if delay_table is None or slew_table is None:
            continue
        for in_edge, edge in arc.transitions:
            if edge != out_edge:
                continue
            in_slew = driving.input_transition.get(in_edge, 0.0)
            where = f"driving cell {driving.cell} {arc.from_pin}->{arc.to_pin}"
            # as OpenSTA: only the part of the delay that the port's load adds
            delay = lookup(delay_table, in_slew, load, port, where, notes) - delay_table.delay_lookup(in_slew, 0.0)
            slew = lookup(slew_table, in_slew, load, port, where, notes)
            if best is None or delay > best[0]:
                best = (delay, slew)
    if best is None:
        raise TimingError(f"driving cell {driving.cell} of port {port} has no {out_edge} arc")
    return best


def _net_transfer(graph: Graph, driver: int, load: int, edge: str, slew: float) -> tuple[float, float]:
    driver_view, load_view = graph.view[driver], graph.view[load]
    if driver_view is None or load_view is None:
        return 0.0, slew
    driver_rail = driver_view.rails[graph.library_pin[driver]]
    load_rail = load_view.rails[graph.library_pin[load]]
    if driver_rail is None or load_rail is None:
        return 0.0, slew
    driver_side = rails.Side.driver(driver_view.library, driver_rail)
    load_side = rails.Side.receiver(load_view.library, load_rail)
    if rails.same(driver_side, load_side):
        return 0.0, slew
    try:
        return rails.transfer(slew, edge, driver_side, load_side)
    except Exception as error:
        raise TimingError(f"{graph.names[driver]} to {graph.names[load]}: {error}") from None


def _cell_output(graph, pin, analysis, pick, slews, loads, delays, notes, wires=None) -> dict[str, float]:
    """Every arc's delay, and the merged slew over every arc.

    Constants and when conditions only take arcs out of the arrival pass, as in OpenSTA,
    so a disabled arc still sets the slew. A latch's D to Q never does: Q's slew
    comes from its enable arc.

    Where a wire model times the output's net and its receivers have a receiver
    model, the delay is looked up with the receivers at their first capacitance,
    and the slew is the mean of the slews with the receivers at their first and at
    their second capacitance, since each half of the 20% to 80% swing sees one.
    """
    merged: dict[str, float] = {}
    load = loads.get(pin) or {RISE: 0.0, FALL: 0.0}
    name = graph.names[pin]
    receivers = wires if wires is not None and wires.active(pin) else None
    for edge in graph.fanin[pin]:
        arc: Arc = edge.arc
        own = {}
        for in_edge, out_edge in arc.transitions:
            delay_table, slew_table = arc.tables(out_edge)
            if delay_table is None:
                continue
            in_slew = slews[edge.source][in_edge]
            where = f"{arc.cell} {arc.from_pin}->{arc.to_pin}"
            first = second = load[out_edge]
            if receivers is not None and slew_table is not None:
                first, second = receivers.receiver_loads(pin, out_edge, analysis, load[out_edge],
                                                         lambda total: slew_table.delay_lookup(in_slew, total))
            own[(in_edge, out_edge)] = lookup(delay_table, in_slew, first, name, where, notes)
            if arc.latch_data:
                continue
            # an arc with no transition table gives a zero slew, as in OpenSTA
            if slew_table is None:
                slew = 0.0
            elif first == second:
                slew = lookup(slew_table, in_slew, first, name, where, notes)
            else:
                slew = 0.5 * (lookup(slew_table, in_slew, first, name, where, notes)
                              + lookup(slew_table, in_slew, second, name, where, notes))
            merged[out_edge] = slew if out_edge not in merged else pick(merged[out_edge], slew)
        delays[edge.number] = own
    return {edge: merged.get(edge, 0.0) for edge in EDGES}


def _check_limits(graph, pin, slews, load, analysis, notes) -> None:
    if analysis != MAX:
        return
    view = graph.view[pin]
    if view is None:
        return
    library_pin = view.pin(graph.library_pin[pin])
    limit = library_pin.max_transition
    if limit is not None:
        worst = max(slews.values())
        if worst > limit * (1 + 1e-9):
            notes.add(graph.names[pin], f"slew {worst * 1e12:.1f} ps above max_transition {limit * 1e12:.1f} ps")
    limit = library_pin.max_capacitance
    if limit is not None and load is not None:
        worst = max(load.values())
        if worst > limit * (1 + 1e-9):
            notes.add(graph.names[pin], f"load {worst * 1e15:.2f} fF above max_capacitance {limit * 1e15:.2f} fF")
