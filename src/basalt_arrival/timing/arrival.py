"""Arrivals by launching clock edge, latest for max and earliest for min, over stored delays."""

from __future__ import annotations

import math
from dataclasses import dataclass

from basalt_arrival.errors import TimingError
from basalt_arrival.timing.clocks import edge_time as clock_edge_time
from basalt_arrival.timing.clocks import launch_side
from basalt_arrival.timing.delay import MAX, MIN, Delays, check_clock_slew
from basalt_arrival.timing.graph import NET, Edge, Graph, clock_edge_at_source
from basalt_arrival.timing.library import EDGES, FALL, RISE, opposite

# launching clock, its edge at the source, how many -through pins were passed, and
# the launching register's clock pin and edge there, for pessimism removal
Tag = tuple[str, str, int, tuple[int, str] | None]


@dataclass(slots=True)
class Arrival:
    time: float
    previous: tuple[int, str, Tag] | None = None
    edge: Edge | None = None
    # a latch output timed from its D: D's pin, edge and the time given to it
    borrowed: tuple[int, str, float] | None = None


@dataclass(frozen=True)
class LatchWindow:
    """One enable pulse of a clocked latch, for the D arriving on a given launch."""

    clock: str
    opening: float
    closing: float
    setup: float
    # the opening edge at the clock's source
    opening_edge: str
    closing_edge: str
    inverted: bool

    @property
    def max_borrow(self) -> float:
        return self.closing - self.setup - self.opening


def capture_times(launch_clock, launch_edge: str, capture_clock, capture_edge: str) -> tuple[float, float]:
    """Set-up and hold capture edges, relative to the first launch."""
    setup, hold, _, _ = capture_pairs(launch_clock, launch_edge, capture_clock, capture_edge)
    return setup, hold


def capture_pairs(launch_clock, launch_edge: str, capture_clock, capture_edge: str):
    """Set-up and hold capture edges as OpenSTA pairs them, and which launch each pairs with.

    Over the clocks' common period, every launch edge meets the first capture edge after it
    (set-up) and the last one at or before it (hold); the tightest pair of each kind stands.
    The edges are given relative to the first launch, and the launches by their count.
    """
    first_launch = clock_edge_time(launch_clock, launch_edge)
    first_capture = clock_edge_time(capture_clock, capture_edge)
    launch_period, capture_period = launch_clock.period, capture_clock.period
    setup_pair = hold_pair = None
    for number in range(_launches_in_common_period(launch_period, capture_period)):
        launch = first_launch + number * launch_period
        before = math.floor((launch - first_capture) / capture_period + 1e-9)
        setup = first_capture + (before + 1) * capture_period - launch
        hold = first_capture + before * capture_period - launch
        if setup_pair is None or setup < setup_pair[0] - 1e-15:
            setup_pair = (setup, number)
        if hold_pair is None or hold > hold_pair[0] + 1e-15:
            hold_pair = (hold, number)
    return first_launch + setup_pair[0], first_launch + hold_pair[0], setup_pair[1], hold_pair[1]


def _launches_in_common_period(launch_period: float, capture_period: float) -> int:
    # periods with no common multiple within a thousand launches are paired one launch deep
    for count in range(1, 1001):
        ratio = count * launch_period / capture_period
        if abs(ratio - round(ratio)) < 1e-6:
            return count
    return 1


def latch_windows(graph: Graph, delays: Delays, constraints, endpoint, data_edge: str, tag: Tag) -> list[LatchWindow]:
    """The pulse a D launched by tag falls into: it closes at the set-up capture edge."""
    check = endpoint.check
    table = check.table(data_edge)
    if table is None:
        return []
    slews = delays.slews[MAX]
    setup = table.lookup({
        "related_pin_transition": check_clock_slew(delays, constraints, endpoint.clock_pin, check.clock_edge, MAX),
        "constrained_pin_transition": slews[endpoint.pin][data_edge],
    }) * constraints.derates.get(("cell_check", "data", data_edge, "late"), 1.0)
    clocks = constraints.clocks
    windows = []
    for reach in graph.clocks.get(endpoint.clock_pin, []):
        clock = clocks[reach.clock]
        closing_edge = clock_edge_at_source(check.clock_edge, reach.inverted)
        opening_edge = opposite(closing_edge)
        closing, _ = capture_times(clocks[tag[0]], tag[1], clock, closing_edge)
        first = clock_edge_time(clock, opening_edge)
        opening = first + (math.ceil((closing - first) / clock.period - 1e-9) - 1) * clock.period
        windows.append(LatchWindow(reach.clock, opening, closing, setup, opening_edge, closing_edge, reach.inverted))
    return windows


def derate(constraints, kind: str, edge: str, analysis: str) -> float:
    """Derate by the arc's input edge, as OpenSTA applies -rise and -fall."""
    if constraints is None:
        return 1.0
    return constraints.derates.get((kind, "data", edge, "late" if analysis == MAX else "early"), 1.0)


def clock_sources(graph: Graph, constraints) -> dict[int, list[str]]:
    sources: dict[int, list[str]] = {}
    if constraints is not None:
        for name, clock in constraints.clocks.items():
            for pin_name in clock.sources:
                sources.setdefault(graph.pin(pin_name), []).append(name)
    return sources


def startpoints(graph: Graph, delays: Delays, constraints) -> set[int]:
    starts = set(delays.clock_pins) | set(clock_sources(graph, constraints))
    if constraints is not None:
        for name, entries in constraints.input_delays.items():
            if any(entry.clock is not None for entry in entries):
                starts.add(graph.pin(name))
    return starts


def propagate_arrivals(
    graph: Graph,
    delays: Delays,
    constraints,
    analysis: str,
    start: int | None = None,
    throughs: tuple[int, ...] = (),
) -> list[dict[str, dict[Tag, Arrival]] | None]:
    better = (lambda new, old: new > old) if analysis == MAX else (lambda new, old: new < old)
    arrivals: list[dict[str, dict[Tag, Arrival]] | None] = [None] * len(graph.names)
    clocks = constraints.clocks if constraints is not None else {}
    stages = len(throughs)

    def stage_at(pin: int, stage: int) -> int:
        return stage + 1 if stage < stages and throughs[stage] == pin else stage

    def offer(pin: int, edge: str, tag: Tag, arrival: Arrival) -> None:
        only = graph.only_edge.get(pin)
        if only is not None and not only.startswith(edge):
            return
        at_pin = arrivals[pin]
        if at_pin is None:
            at_pin = arrivals[pin] = {RISE: {}, FALL: {}}
        old = at_pin[edge].get(tag)
        if old is None or better(arrival.time, old.time):
            at_pin[edge][tag] = arrival

    network = delays.network
    launch = launch_side(analysis)

    # input ports with an input delay
    if constraints is not None:
        for name, entries in constraints.input_delays.items():
            pin = graph.pin(name)
            if start is not None and pin != start:
                continue
            drive = delays.port_delays[analysis].get(pin, {})
            for entry in entries:
                if entry.clock is None:
                    continue
                source_edge = FALL if entry.clock_fall else RISE
                base = clock_edge_time(clocks[entry.clock], source_edge)
                base += network.port_latency(entry.clock, source_edge, launch)
                for edge in EDGES:
                    value = entry.values.get((edge, analysis))
                    if value is None:
                        continue
                    tag = (entry.clock, source_edge, stage_at(pin, 0), None)
                    drive_delay = drive.get(edge, 0.0) * derate(constraints, "cell_delay", edge, analysis)
                    offer(pin, edge, tag, Arrival(base + value + drive_delay))

    # a clock used as data starts at its source, at its edges and source latency
    for pin, names in clock_sources(graph, constraints).items():
        if (start is not None and pin != start) or pin in delays.clock_pins:
            continue
        for name in names:
            for edge in EDGES:
                time = clock_edge_time(clocks[name], edge) + network.source_latency(name, edge, launch)
                source = (pin, edge) if network.is_propagated(name) else None
                offer(pin, edge, (name, edge, stage_at(pin, 0), source), Arrival(time))

    # clock pins of sequential cells
    for pin in delays.clock_pins:
        if start is not None and pin != start:
            continue
        for reach in graph.clocks[pin]:
            propagated = network.is_propagated(reach.clock)
            for edge in EDGES:
                source_edge = clock_edge_at_source(edge, reach.inverted)
                latency = network.pin_latency(pin, edge, reach.clock, source_edge, launch)
                if latency is None:
                    continue
                time = clock_edge_time(clocks[reach.clock], source_edge) + latency
                tag = (reach.clock, source_edge, stage_at(pin, 0), (pin, edge) if propagated else None)
                offer(pin, edge, tag, Arrival(time))

    if start is not None and arrivals[start] is None:
        raise TimingError(f"{graph.names[start]} is not a startpoint")

    edge_delays = delays.delays[analysis]
    borrowing = _borrowing_latches(graph) if analysis == MAX and constraints is not None else {}
    for pin in graph.order:
        at_pin = arrivals[pin]
        if at_pin is None:
            continue
        # a D that arrives while its latch is open passes on to Q, launched by the opening edge
        for endpoint, latch_edge in borrowing.get(pin, ()):
            table = edge_delays.get(latch_edge.number, {})
            for (in_edge, out_edge), delay in table.items():
                for tag, arrival in at_pin[in_edge].items():
                    for window in latch_windows(graph, delays, constraints, endpoint, in_edge, tag):
                        if arrival.time <= window.opening:
                            continue
                        given = min(arrival.time, window.opening + window.max_borrow)
                        delay_here = delay * derate(constraints, "cell_delay", in_edge, analysis)
                        target = latch_edge.target
                        new_tag = (window.clock, window.opening_edge, stage_at(target, stage_at(pin, 0)), None)
                        offer(target, out_edge, new_tag,
                              Arrival(given + delay_here, None, latch_edge, (pin, in_edge, given)))
        is_clock_pin = pin in delays.clock_pins
        for edge in graph.fanout[pin]:
            if edge.disabled or edge.target in delays.clock_pins:
                continue
            arc = edge.arc
            # register clock pins launch and nothing else; launch arcs start only at them
            if is_clock_pin and (arc is None or not arc.launch) or arc is not None and arc.launch and not is_clock_pin:
                continue
            if arc is not None and arc.latch_data and analysis == MIN:
                continue
            table = edge_delays.get(edge.number)
            if table is None:
                continue
            kind = "net_delay" if edge.kind == NET else "cell_delay"
            target = edge.target
            allowed = edge.transitions
            for (in_edge, out_edge), delay in table.items():
                sources = at_pin[in_edge]
                if not sources or allowed is not None and (in_edge, out_edge) not in allowed:
                    continue
                delay *= derate(constraints, kind, in_edge, analysis)
                # no pessimism credit through a latch
                through_latch = arc is not None and arc.latch_data
                for tag, arrival in sources.items():
                    new_tag = (tag[0], tag[1], stage_at(target, tag[2]), None if through_latch else tag[3])
                    offer(target, out_edge, new_tag, Arrival(arrival.time + delay, (pin, in_edge, tag), edge))
    return arrivals


def _borrowing_latches(graph: Graph) -> dict[int, list]:
    """D pins of clocked latches: their set-up check and their D to Q edge."""
    found: dict[int, list] = {}
    setups = {endpoint.pin: endpoint for endpoint in graph.checks if endpoint.check.kind == "setup"
              and not endpoint.check.asynchronous}
    for edge in graph.edges:
        arc = edge.arc
        if arc is None or not arc.latch_data or graph.instance[edge.source] not in graph.clocked_latches:
            continue
        endpoint = setups.get(edge.source)
        if endpoint is not None:
            found.setdefault(edge.source, []).append((endpoint, edge))
    return found
