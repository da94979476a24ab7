"""Arrivals by launching clock edge, latest for max and earliest for min, over stored delays."""

from __future__ import annotations

from dataclasses import dataclass

from basalt_arrival.errors import TimingError
from basalt_arrival.timing.delay import MAX, MIN, Delays
from basalt_arrival.timing.graph import NET, Edge, Graph, clock_edge_at_source
from basalt_arrival.timing.library import EDGES, FALL, RISE

# launching clock, its edge at the source, and how many -through pins were passed
Tag = tuple[str, str, int]


@dataclass(slots=True)
class Arrival:
    time: float
    previous: tuple[int, str, Tag] | None = None
    edge: Edge | None = None


def clock_edge_time(clock, edge: str) -> float:
    return clock.waveform[0] if edge == RISE else clock.waveform[1]


def derate(constraints, kind: str, edge: str, analysis: str) -> float:
    if constraints is None:
        return 1.0
    return constraints.derates.get((kind, "data", edge, "late" if analysis == MAX else "early"), 1.0)


def startpoints(graph: Graph, delays: Delays, constraints) -> set[int]:
    starts = set(delays.clock_pins)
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
                for edge in EDGES:
                    value = entry.values.get((edge, analysis))
                    if value is None:
                        continue
                    tag = (entry.clock, source_edge, stage_at(pin, 0))
                    drive_delay = drive.get(edge, 0.0) * derate(constraints, "cell_delay", edge, analysis)
                    offer(pin, edge, tag, Arrival(base + value + drive_delay))

    # clock pins of sequential cells, ideal clocks
    for pin in delays.clock_pins:
        if start is not None and pin != start:
            continue
        for reach in graph.clocks[pin]:
            for edge in EDGES:
                source_edge = clock_edge_at_source(edge, reach.inverted)
                time = clock_edge_time(clocks[reach.clock], source_edge)
                offer(pin, edge, (reach.clock, source_edge, stage_at(pin, 0)), Arrival(time))

    if start is not None and arrivals[start] is None:
        raise TimingError(f"{graph.names[start]} is not a startpoint")

    edge_delays = delays.delays[analysis]
    for pin in graph.order:
        at_pin = arrivals[pin]
        if at_pin is None:
            continue
        in_clock_network = pin in graph.clocks
        for edge in graph.fanout[pin]:
            if edge.disabled:
                continue
            arc = edge.arc
            if in_clock_network and (arc is None or not arc.launch):
                continue
            if arc is not None and arc.latch_data and analysis == MIN:
                continue
            table = edge_delays.get(edge.number)
            if table is None:
                continue
            kind = "net_delay" if edge.kind == NET else "cell_delay"
            target = edge.target
            for (in_edge, out_edge), delay in table.items():
                sources = at_pin[in_edge]
                if not sources:
                    continue
                delay *= derate(constraints, kind, out_edge, analysis)
                for tag, arrival in sources.items():
                    new_tag = (tag[0], tag[1], stage_at(target, tag[2]))
                    offer(target, out_edge, new_tag, Arrival(arrival.time + delay, (pin, in_edge, tag), edge))
    return arrivals
