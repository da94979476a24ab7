"""Endpoints, their checks and slack, and paths traced back along the edges that set each arrival."""

from __future__ import annotations

import math
from dataclasses import dataclass

from basalt_arrival.timing.arrival import (
    Arrival, Tag, capture_pairs, capture_times, clock_edge_time, clock_sources, latch_windows,
)
from basalt_arrival.timing.clocks import capture_side, launch_side
from basalt_arrival.timing.delay import MAX, Delays, check_clock_slew
from basalt_arrival.timing.functions import parse_function
from basalt_arrival.timing.graph import Endpoint, Graph, clock_edge_at_source
from basalt_arrival.timing.library import EDGES, FALL, RISE, opposite

ASYNCHRONOUS = "asynchronous"
GATED_CLOCK = "gated clock"
OWN_GROUPS = (ASYNCHRONOUS, GATED_CLOCK)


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
    # setup, hold, recovery or removal from the library, or output for an output delay
    check_kind: str
    check_value: float
    start_kind: str
    end_kind: str
    group: str = ""
    launch_inverted: bool = False
    capture_inverted: bool = False
    input_delay: float | None = None
    # latch set-up: opening and closing edges, library setup time, borrow
    latch: dict | None = None
    # a path launched at a latch's D: the arrival the latch gives it
    given: float | None = None
    # added to every time in the text report only
    report_shift: float = 0.0
    # the clock pin of the check and its edge there
    capture_pin: str | None = None
    capture_pin_edge: str | None = None
    # the level a gating cell holds its clock at while gated
    gating_held: int | None = None
    # clock network delay at launch and capture, ideal latency or propagated
    launch_latency: float = 0.0
    capture_latency: float = 0.0
    launch_propagated: bool = False
    capture_propagated: bool = False
    uncertainty: float = 0.0
    inter_clock: bool = False
    # clock reconvergence pessimism credit
    pessimism: float = 0.0


@dataclass
class _Candidate:
    slack: float
    data_edge: str
    tag: Tag
    arrival: Arrival
    required: float
    capture_clock: str
    capture_edge: str
    capture_time: float
    check_kind: str
    value: float
    group: str
    latch: dict | None = None
    capture_inverted: bool = False
    # the clock pin the check is made at, and its edge there
    clock_pin: int | None = None
    pin_edge: str | None = None
    held: int | None = None
    latency: float = 0.0
    uncertainty: float = 0.0
    pessimism: float = 0.0
    inter_clock: bool = False


def _worse(candidate: _Candidate, worst: _Candidate | None, analysis: str) -> bool:
    """Smaller slack; at equal slack (a latch borrowing to zero) the later arrival, or earlier for min."""
    if worst is None:
        return True
    if abs(candidate.slack - worst.slack) > 1e-16:
        return candidate.slack < worst.slack
    if analysis == MAX:
        return candidate.arrival.time > worst.arrival.time
    return candidate.arrival.time < worst.arrival.time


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
    """The worst path to each of the count worst endpoints of every path group."""
    clocks = constraints.clocks if constraints is not None else {}
    ends: list[tuple[_Candidate, str, int, str]] = []
    for pin, worst in _check_ends(graph, delays, arrivals, constraints, analysis, stages, end):
        ends.append((worst, graph.names[pin], pin, "check"))
    for pin, worst in _output_ends(graph, delays, arrivals, constraints, analysis, stages, end):
        ends.append((worst, graph.names[pin], pin, "output"))
    for pin, worst in _gating_ends(graph, delays, arrivals, constraints, analysis, stages, end):
        ends.append((worst, graph.names[pin], pin, "gating"))

    # OpenSTA's order: its own groups, then the clocks by name; trace only what is reported
    ends.sort(key=lambda entry: (entry[0].group not in OWN_GROUPS, entry[0].group, entry[0].slack, entry[1]))
    chosen = []
    per_group: dict[str, int] = {}
    for entry in ends:
        group = entry[0].group
        if count is None or per_group.get(group, 0) < count:
            chosen.append(entry)
            per_group[group] = per_group.get(group, 0) + 1
    return [
        _trace(graph, delays, arrivals, analysis, pin, worst, clocks, kind, constraints)
        for worst, _, pin, kind in chosen
    ]


def checked_without_arrival(graph: Graph, arrivals, analysis: str) -> list[str]:
    """Data pins with a check of this analysis that no arrival reaches."""
    wanted = "setup" if analysis == MAX else "hold"
    return sorted({
        graph.names[endpoint.pin] for endpoint in graph.checks
        if endpoint.check.kind == wanted and endpoint.clock_pin in graph.clocks and arrivals[endpoint.pin] is None
    })


def _capture(network, tag: Tag, pin: int, pin_edge: str, clock: str, edge: str, analysis: str):
    """Capture clock latency, uncertainty and pessimism credit at a clock pin; None where the edge misses it."""
    latency = network.pin_latency(pin, pin_edge, clock, edge, capture_side(analysis))
    if latency is None:
        return None
    check = "setup" if analysis == MAX else "hold"
    uncertainty, inter_clock = network.uncertainty((tag[0], tag[1]), (clock, edge), check)
    launch = None if tag[3] is None else (*tag[3], tag[0], tag[1])
    pessimism = network.pessimism(launch, (pin, pin_edge, clock, edge), analysis)
    return latency, uncertainty, pessimism, inter_clock


def _check_ends(graph, delays, arrivals, constraints, analysis, stages, end):
    clocks = constraints.clocks if constraints is not None else {}
    network = delays.network
    slews = delays.slews[analysis]
    wanted = "setup" if analysis == MAX else "hold"
    late_or_early = "late" if analysis == MAX else "early"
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
            check = endpoint.check
            for data_edge in EDGES:
                table = check.table(data_edge)
                if table is None:
                    continue
                value = table.lookup({
                    "related_pin_transition": check_clock_slew(delays, constraints, endpoint.clock_pin,
                                                               check.clock_edge, analysis),
                    "constrained_pin_transition": slews[pin][data_edge],
                })
                if constraints is not None:
                    value *= constraints.derates.get(("cell_check", "data", data_edge, late_or_early), 1.0)
                for tag, arrival in at_pin[data_edge].items():
                    if tag[2] != stages:
                        continue
                    if analysis == MAX and is_latch and not check.asynchronous:
                        # required at the opening edge, later by the time D borrows
                        for window in latch_windows(graph, delays, constraints, endpoint, data_edge, tag):
                            borrow = min(max(arrival.time - window.opening, 0.0), window.max_borrow)
                            required = window.opening + borrow
                            candidate = _Candidate(
                                required - arrival.time, data_edge, tag, arrival, required, window.clock,
                                window.opening_edge, window.opening, check.label, window.setup, window.clock,
                                {"opening": window.opening, "closing": window.closing, "setup": window.setup,
                                 "borrow": borrow},
                                window.inverted,
                            )
                            candidate.clock_pin = endpoint.clock_pin
                            candidate.pin_edge = opposite(check.clock_edge)
                            if _worse(candidate, worst, analysis):
                                worst = candidate
                        continue
                    for reach in graph.clocks.get(endpoint.clock_pin, []):
                        capture_edge = clock_edge_at_source(check.clock_edge, reach.inverted)
                        capture = _capture(network, tag, endpoint.clock_pin, check.clock_edge, reach.clock,
                                           capture_edge, analysis)
                        if capture is None:
                            continue
                        latency, uncertainty, pessimism, _ = capture
                        capture_clock = clocks[reach.clock]
                        setup_time, hold_time = capture_times(clocks[tag[0]], tag[1], capture_clock, capture_edge)
                        group = ASYNCHRONOUS if check.asynchronous else reach.clock
                        if analysis == MAX:
                            required = setup_time + latency - uncertainty + pessimism - value
                            candidate = _Candidate(
                                required - arrival.time, data_edge, tag, arrival, required, reach.clock,
                                capture_edge, setup_time, check.label, value, group,
                            )
                        else:
                            required = hold_time + latency + uncertainty - pessimism + value
                            candidate = _Candidate(
                                arrival.time - required, data_edge, tag, arrival, required, reach.clock,
                                capture_edge, hold_time, check.label, value, group,
                            )
                        candidate.capture_inverted = reach.inverted
                        candidate.clock_pin = endpoint.clock_pin
                        candidate.pin_edge = check.clock_edge
                        candidate.latency, candidate.uncertainty, candidate.pessimism, candidate.inter_clock = capture
                        if _worse(candidate, worst, analysis):
                            worst = candidate
        if worst is not None:
            yield pin, worst


def clock_tree(graph: Graph, clock_pins: set[int]) -> set[int]:
    """Pins of the clock network that lead to a register's clock pin."""
    found = set(clock_pins)
    stack = list(clock_pins)
    while stack:
        pin = stack.pop()
        for edge in graph.fanin[pin]:
            if edge.source in graph.clocks and edge.source not in found:
                found.add(edge.source)
                stack.append(edge.source)
    return found


def gating_cells(graph: Graph, clock_pins: set[int]):
    """Combinational cells that gate a clock, as OpenSTA infers them.

    Yields the gating pin, the clock pin, and whether the gated clock is held low
    (an and-like cell, checked around the clock's rising edge) or high (or-like).
    """
    tree = clock_tree(graph, clock_pins)
    for instance_name, instance in graph.netlist.instances.items():
        pins = [graph.index[f"{instance_name}/{name}"] for name in instance.pins]
        view = graph.view[pins[0]] if pins else None
        if view is None or view.cell.sequential is not None:
            continue
        outputs = [pin for pin in pins if view.pin(graph.library_pin[pin]).direction == "output"]
        inputs = [pin for pin in pins if view.pin(graph.library_pin[pin]).direction == "input"]
        clocked = [pin for pin in inputs if pin in graph.clocks]
        if len(outputs) != 1 or len(clocked) != 1 or outputs[0] not in tree:
            continue
        function = view.functions.get(graph.library_pin[outputs[0]])
        if function is None:
            continue
        clock_pin = clocked[0]
        for gate in inputs:
            if gate == clock_pin:
                continue
            held = _held_value(function, graph.library_pin[clock_pin], graph.library_pin[gate])
            if held is not None:
                yield gate, clock_pin, held


def _held_value(function, clock: str, gate: str) -> int | None:
    for value in (0, 1):
        low = function.evaluate({gate: value, clock: 0})
        high = function.evaluate({gate: value, clock: 1})
        if low is not None and low == high:
            return low
    return None


def _gating_ends(graph, delays, arrivals, constraints, analysis, stages, end):
    if constraints is None:
        return
    clocks = constraints.clocks
    for gate, clock_pin, held in gating_cells(graph, delays.clock_pins):
        if end is not None and gate != end or arrivals[gate] is None:
            continue
        # held low: enable set up before the rise, held past the fall; held high the other way
        setup_edge = RISE if held == 0 else FALL
        pin_edge = setup_edge if analysis == MAX else opposite(setup_edge)
        worst = None
        for data_edge in EDGES:
            for tag, arrival in arrivals[gate][data_edge].items():
                if tag[2] != stages:
                    continue
                for reach in graph.clocks[clock_pin]:
                    capture_edge = clock_edge_at_source(pin_edge, reach.inverted)
                    capture_clock = _capture(delays.network, tag, clock_pin, pin_edge, reach.clock, capture_edge,
                                             analysis)
                    if capture_clock is None:
                        continue
                    latency, uncertainty, pessimism, inter_clock = capture_clock
                    capture, _ = capture_times(clocks[tag[0]], tag[1], clocks[reach.clock], capture_edge)
                    if analysis == MAX:
                        required = capture + latency - uncertainty + pessimism
                        slack = required - arrival.time
                    else:
                        required = capture + latency + uncertainty - pessimism
                        slack = arrival.time - required
                    kind = "clock gating setup" if analysis == MAX else "clock gating hold"
                    candidate = _Candidate(slack, data_edge, tag, arrival, required, reach.clock, capture_edge,
                                           capture, kind, 0.0, GATED_CLOCK, None, reach.inverted,
                                           clock_pin, pin_edge, held, latency, uncertainty, pessimism, inter_clock)
                    if _worse(candidate, worst, analysis):
                        worst = candidate
        if worst is not None:
            yield gate, worst


def _output_ends(graph, delays, arrivals, constraints, analysis, stages, end):
    if constraints is None:
        return
    clocks = constraints.clocks
    network = delays.network
    check = "setup" if analysis == MAX else "hold"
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
                latency = network.port_latency(entry.clock, capture_edge, capture_side(analysis))
                for tag, arrival in at_pin[data_edge].items():
                    if tag[2] != stages:
                        continue
                    uncertainty, inter_clock = network.uncertainty((tag[0], tag[1]), (entry.clock, capture_edge), check)
                    setup_time, hold_time = capture_times(clocks[tag[0]], tag[1], clocks[entry.clock], capture_edge)
                    if analysis == MAX:
                        required = setup_time + latency - uncertainty - value
                        candidate = _Candidate(required - arrival.time, data_edge, tag, arrival, required,
                                               entry.clock, capture_edge, setup_time, "output", value, entry.clock)
                    else:
                        required = hold_time + latency + uncertainty - value
                        candidate = _Candidate(arrival.time - required, data_edge, tag, arrival, required,
                                               entry.clock, capture_edge, hold_time, "output", value, entry.clock)
                    candidate.latency, candidate.uncertainty, candidate.inter_clock = latency, uncertainty, inter_clock
                    if _worse(candidate, worst, analysis):
                        worst = candidate
        if worst is not None:
            yield pin, worst


def _trace(graph, delays, arrivals, analysis, pin, worst: _Candidate, clocks, end_kind, constraints) -> PathEnd:
    slews = delays.slews[analysis]
    loads = delays.loads[analysis]
    tag = worst.tag
    chain = []
    given = None
    step: tuple[int, str, Tag] | None = (pin, worst.data_edge, tag)
    while step is not None:
        at, edge, step_tag = step
        entry: Arrival = arrivals[at][edge][step_tag]
        chain.append((at, edge, entry))
        step = entry.previous
        if entry.borrowed is not None:
            # the path starts at the latch's D, with the time the latch gives it
            data_pin, data_edge, given = entry.borrowed
            chain.append((data_pin, data_edge, Arrival(given)))
    chain.reverse()

    # OpenSTA's report shows the launch its check pairs with, and a hold edge before time
    # zero moved whole launch periods later; the JSON keeps times from the first launch
    launch_clock = clocks[tag[0]]
    paired_edge = worst.capture_edge
    if worst.latch is not None:
        paired_edge = opposite(worst.capture_edge)
    _, _, setup_launch, hold_launch = capture_pairs(launch_clock, tag[1], clocks[worst.capture_clock], paired_edge)
    shift = (setup_launch if analysis == MAX else hold_launch) * launch_clock.period
    if analysis != MAX and worst.capture_time + shift < -1e-15:
        shift += math.ceil(-(worst.capture_time + shift) / launch_clock.period - 1e-9) * launch_clock.period

    points = []
    for at, edge, entry in chain:
        load = loads.get(at)
        kind = "start" if entry.edge is None else entry.edge.kind
        points.append(Point(
            graph.names[at], edge, entry.time, slews[at][edge],
            None if load is None else load[edge], kind,
        ))
    start = chain[0][0]
    if given is not None:
        start_kind = "latch"
    elif start in delays.clock_pins:
        start_kind = "clock"
    elif start in clock_sources(graph, constraints):
        start_kind = "clock source"
    else:
        start_kind = "input"
    input_delay = None
    if start_kind == "input":
        for entry in constraints.input_delays.get(graph.names[start], []):
            if entry.clock == tag[0] and (FALL if entry.clock_fall else RISE) == tag[1]:
                input_delay = entry.values.get((chain[0][1], analysis))

    network = delays.network
    launch_latency = 0.0
    if start_kind in ("clock", "clock source"):
        launch_latency = chain[0][2].time - clock_edge_time(clocks[tag[0]], tag[1])
    elif start_kind == "input":
        launch_latency = network.port_latency(tag[0], tag[1], launch_side(analysis))

    launch_inverted = False
    if start_kind in ("clock", "latch"):
        clock_pin = start
        if start_kind == "latch":
            sequential = graph.view[start].cell.sequential
            clock_pin = graph.index[f"{graph.instance[start]}/{next(iter(parse_function(sequential.clock).pins()))}"]
        reaches = [reach for reach in graph.clocks.get(clock_pin, []) if reach.clock == tag[0]]
        launch_inverted = bool(reaches) and reaches[0].inverted

    return PathEnd(
        endpoint=graph.names[pin],
        startpoint=graph.names[start],
        path_type=analysis,
        data_arrival_time=worst.arrival.time,
        required_time=worst.required,
        slack=worst.slack,
        points=points,
        launch_clock=tag[0],
        launch_edge=tag[1],
        launch_time=clock_edge_time(clocks[tag[0]], tag[1]),
        capture_clock=worst.capture_clock,
        capture_edge=worst.capture_edge,
        capture_time=worst.capture_time,
        report_shift=shift,
        check_kind=worst.check_kind,
        check_value=worst.value,
        start_kind=start_kind,
        end_kind=end_kind,
        group=worst.group,
        launch_inverted=launch_inverted,
        capture_inverted=worst.capture_inverted,
        input_delay=input_delay,
        latch=worst.latch,
        given=given,
        capture_pin=None if worst.clock_pin is None else graph.names[worst.clock_pin],
        capture_pin_edge=worst.pin_edge,
        gating_held=worst.held,
        launch_latency=launch_latency,
        capture_latency=worst.latency,
        launch_propagated=network.is_propagated(tag[0]) and start_kind in ("clock", "clock source", "input"),
        capture_propagated=network.is_propagated(worst.capture_clock),
        uncertainty=worst.uncertainty,
        inter_clock=worst.inter_clock,
        pessimism=worst.pessimism,
    )
