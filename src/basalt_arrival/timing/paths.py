"""Endpoints, their checks and slack, and paths traced back along the edges that set each arrival."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from basalt_arrival.timing.arrival import Arrival, Tag, clock_edge_time
from basalt_arrival.timing.delay import MAX, Delays
from basalt_arrival.timing.graph import Endpoint, Graph, clock_edge_at_source
from basalt_arrival.timing.library import EDGES, FALL, RISE


@dataclass
class Point:
    pin: str
    edge: str
    arrival: float
    slew: float
    capacitance: float | None
    # cell arc, net or start
    kind: str


@dataclass
class PathEnd:
    endpoint: str
    startpoint: str
    path_type: str
    data_arrival_time: float
    required_time: float
    slack: float
    points: list[Point]
    launch_clock: str
    launch_edge: str
    launch_time: float
    capture_clock: str
    capture_edge: str
    capture_time: float
    # setup or hold from the library, or the output delay
    check_kind: str
    check_value: float
    start_kind: str
    end_kind: str
    input_delay: float | None = None
    # latch set-up: opening and closing edges, library setup time, borrow
    latch: dict | None = None
    notes: list[str] = field(default_factory=list)


def capture_times(launch_clock, launch_edge: str, capture_clock, capture_edge: str) -> tuple[float, float]:
    """The setup capture edge is the first one after the launch; the hold edge one period before it."""
    launch = clock_edge_time(launch_clock, launch_edge)
    first = clock_edge_time(capture_clock, capture_edge)
    period = capture_clock.period
    steps = math.floor((launch - first) / period + 1e-9) + 1
    setup = first + steps * period
    return setup, setup - period


def find_path_ends(
    graph: Graph,
    delays: Delays,
    arrivals,
    constraints,
    analysis: str,
    stages: int = 0,
    end: int | None = None,
    count: int | None = None,
) -> list[PathEnd]:
    """The worst path to each of the count worst endpoints, worst first."""
    clocks = constraints.clocks if constraints is not None else {}
    slews = delays.slews[analysis]
    other = "min" if analysis == MAX else "max"
    ends = []

    # checks on sequential data pins
    wanted = "setup" if analysis == MAX else "hold"
    by_pin: dict[int, list[Endpoint]] = {}
    for endpoint in graph.checks:
        if endpoint.check.kind == wanted and (end is None or endpoint.pin == end):
            by_pin.setdefault(endpoint.pin, []).append(endpoint)
    for pin, endpoints in by_pin.items():
        at_pin = arrivals[pin]
        if at_pin is None:
            continue
        sequential = graph.view[pin].cell.sequential
        is_latch = sequential is not None and sequential.kind == "latch"
        worst = None
        for endpoint in endpoints:
            reaches = graph.clocks.get(endpoint.clock_pin, [])
            check = endpoint.check
            for data_edge in EDGES:
                table = check.table(data_edge)
                if table is None:
                    continue
                for tag, arrival in at_pin[data_edge].items():
                    if tag[2] != stages:
                        continue
                    for reach in reaches:
                        capture_edge = clock_edge_at_source(check.clock_edge, reach.inverted)
                        setup_time, hold_time = capture_times(
                            clocks[tag[0]], tag[1], clocks[reach.clock], capture_edge
                        )
                        point = {
                            "related_pin_transition": slews[endpoint.clock_pin][check.clock_edge],
                            "constrained_pin_transition": slews[pin][data_edge],
                        }
                        value = table.lookup(point)
                        latch = None
                        edge_at_capture = capture_edge
                        if analysis == MAX and is_latch:
                            # required at the opening edge; later would borrow
                            latch_clock = clocks[reach.clock]
                            edge_at_capture = FALL if capture_edge == RISE else RISE
                            first = clock_edge_time(latch_clock, edge_at_capture)
                            steps = math.ceil((setup_time - first) / latch_clock.period - 1e-9) - 1
                            opening = first + steps * latch_clock.period
                            required = opening
                            slack = required - arrival.time
                            capture = opening
                            latch = {
                                "opening": opening,
                                "closing": setup_time,
                                "setup": value,
                                "borrows": arrival.time > opening,
                            }
                        elif analysis == MAX:
                            required = setup_time - value
                            slack = required - arrival.time
                            capture = setup_time
                        else:
                            required = hold_time + value
                            slack = arrival.time - required
                            capture = hold_time
                        if worst is None or slack < worst[0]:
                            worst = (slack, data_edge, tag, arrival, required, reach.clock, edge_at_capture, capture, wanted, value, latch)
        if worst is not None:
            ends.append((worst[0], graph.names[pin], pin, worst, "check"))

    # output ports with an output delay
    if constraints is not None:
        for name, entries in constraints.output_delays.items():
            pin = graph.pin(name)
            if end is not None and pin != end:
                continue
            at_pin = arrivals[pin]
            if at_pin is None:
                continue
            worst = None
            for entry in entries:
                if entry.clock is None:
                    continue
                capture_edge = FALL if entry.clock_fall else RISE
                for data_edge in EDGES:
                    value = entry.values.get((data_edge, analysis))
                    if value is None:
                        continue
                    for tag, arrival in at_pin[data_edge].items():
                        if tag[2] != stages:
                            continue
                        setup_time, hold_time = capture_times(
                            clocks[tag[0]], tag[1], clocks[entry.clock], capture_edge
                        )
                        if analysis == MAX:
                            required = setup_time - value
                            slack = required - arrival.time
                            capture = setup_time
                        else:
                            required = hold_time - value
                            slack = arrival.time - required
                            capture = hold_time
                        if worst is None or slack < worst[0]:
                            worst = (slack, data_edge, tag, arrival, required, entry.clock, capture_edge, capture, "output", value, None)
            if worst is not None:
                ends.append((worst[0], name, pin, worst, "output"))

    # by path group, the capture clock, in the order the clocks were made; trace only what is reported
    order = {name: number for number, name in enumerate(clocks)}
    ends.sort(key=lambda end_entry: (order.get(end_entry[3][5], len(order)), end_entry[0], end_entry[1]))
    chosen = []
    per_group: dict[str, int] = {}
    for end_entry in ends:
        group = end_entry[3][5]
        if count is None or per_group.get(group, 0) < count:
            chosen.append(end_entry)
            per_group[group] = per_group.get(group, 0) + 1
    return [
        _trace(graph, delays, arrivals, analysis, pin, worst, clocks, kind, constraints)
        for _, _, pin, worst, kind in chosen
    ]


def _trace(graph, delays, arrivals, analysis, pin, worst, clocks, end_kind, constraints) -> PathEnd:
    slack, data_edge, tag, arrival, required, capture_clock, capture_edge, capture, check_kind, value, latch = worst
    slews = delays.slews[analysis]
    loads = delays.loads[analysis]
    chain = []
    step: tuple[int, str, Tag] | None = (pin, data_edge, tag)
    while step is not None:
        at, edge, step_tag = step
        entry: Arrival = arrivals[at][edge][step_tag]
        chain.append((at, edge, entry))
        step = entry.previous
    chain.reverse()

    points = []
    for at, edge, entry in chain:
        load = loads.get(at)
        kind = "start" if entry.edge is None else entry.edge.kind
        points.append(Point(
            graph.names[at], edge, entry.time, slews[at][edge],
            None if load is None else load[edge], kind,
        ))
    start = chain[0][0]
    start_kind = "clock" if start in delays.clock_pins else "input"
    input_delay = None
    if start_kind == "input":
        entries = constraints.input_delays.get(graph.names[start], [])
        for entry in entries:
            if entry.clock == tag[0] and (FALL if entry.clock_fall else RISE) == tag[1]:
                input_delay = entry.values.get((chain[0][1], analysis))
    return PathEnd(
        endpoint=graph.names[pin],
        startpoint=graph.names[start],
        path_type=analysis,
        data_arrival_time=arrival.time,
        required_time=required,
        slack=slack,
        points=points,
        launch_clock=tag[0],
        launch_edge=tag[1],
        launch_time=clock_edge_time(clocks[tag[0]], tag[1]),
        capture_clock=capture_clock,
        capture_edge=capture_edge,
        capture_time=capture,
        check_kind=check_kind,
        check_value=value,
        start_kind=start_kind,
        end_kind=end_kind,
        input_delay=input_delay,
        latch=latch,
        notes=["time borrowing is not modelled: D arrives after the latch opens"] if latch and latch["borrows"] else [],
    )
