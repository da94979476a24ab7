"""Clock arrivals at register pins, ideal or propagated, with uncertainty and pessimism removal."""

from __future__ import annotations

from dataclasses import dataclass

from basalt_arrival.errors import TimingError
from basalt_arrival.timing.graph import NET, Graph
from basalt_arrival.timing.library import EDGES, RISE

EARLY, LATE = "early", "late"
MAX, MIN = "max", "min"

# clock name and its edge at the source
ClockKey = tuple[str, str]


@dataclass(slots=True)
class ClockArrival:
    time: float
    previous: tuple[int, str] | None = None


def edge_time(clock, edge: str) -> float:
    return clock.waveform[0] if edge == RISE else clock.waveform[1]


def propagated_clocks(constraints) -> set[str]:
    """Clocks named by set_propagated_clock, directly or through their source pins."""
    if constraints is None:
        return set()
    pins = constraints.propagated_pins
    return {
        name for name, clock in constraints.clocks.items()
        if clock.propagated or any(source in pins for source in clock.sources)
    }


def launch_side(analysis: str) -> str:
    """The launch clock is late for set-up and early for hold; the capture clock the other way."""
    return LATE if analysis == MAX else EARLY


def capture_side(analysis: str) -> str:
    return EARLY if analysis == MAX else LATE


class ClockNetwork:
    """Where each clock edge reaches each pin of the clock network, late and early."""

    def __init__(self, graph: Graph, delays, constraints):
        self.graph = graph
        self.delays = delays
        self.constraints = constraints
        self.clocks = constraints.clocks if constraints is not None else {}
        self.propagated = propagated_clocks(constraints)
        self._arrivals: dict[str, list] = {}
        self._levels: list[int] | None = None
        self._check_support()

    def _check_support(self) -> None:
        if self.constraints is None:
            return
        sources = {source for clock in self.clocks.values() for source in clock.sources}
        for pin, location in sorted(self.constraints.propagated_pins.items()):
            if pin not in sources:
                raise TimingError(f"{location}: set_propagated_clock on {pin}: only clocks and clock source pins "
                                  "are supported")

        # latch windows are timed at the ideal clock edge
        graph = self.graph
        between = {clock for key in self.constraints.clock_uncertainties for clock in (key[0], key[2])}
        for pin in sorted(self.delays.clock_pins):
            instance = graph.instance[pin]
            if instance not in graph.clocked_latches:
                continue
            for reach in graph.clocks.get(pin, []):
                clock = self.clocks[reach.clock]
                if (reach.clock in self.propagated or clock.source_latency or clock.network_latency
                        or clock.uncertainty or reach.clock in between):
                    raise TimingError(
                        f"latch {instance}: a clocked latch under a propagated clock, clock latency or "
                        f"uncertainty ({reach.clock}) is not supported")

    def is_propagated(self, clock: str) -> bool:
        return clock in self.propagated

    # latency

    def source_latency(self, clock: str, edge: str, side: str) -> float:
        min_max = MAX if side == LATE else MIN
        return self.clocks[clock].source_latency.get((edge, min_max, side), 0.0)

    def ideal_latency(self, clock: str, edge: str, side: str) -> float:
        min_max = MAX if side == LATE else MIN
        network = self.clocks[clock].network_latency.get((edge, min_max), 0.0)
        return self.source_latency(clock, edge, side) + network

    def port_latency(self, clock: str, edge: str, side: str) -> float:
        """Clock latency under a port's input or output delay: the source's only when propagated."""
        if self.is_propagated(clock):
            return self.source_latency(clock, edge, side)
        return self.ideal_latency(clock, edge, side)

    def pin_latency(self, pin: int, pin_edge: str, clock: str, edge: str, side: str) -> float | None:
        """A clock pin's arrival past its clock edge; None where a propagated edge does not reach it."""
        if not self.is_propagated(clock):
            return self.ideal_latency(clock, edge, side)
        arrival = self.arrival(pin, pin_edge, (clock, edge), side)
        if arrival is None:
            return None
        return arrival.time - edge_time(self.clocks[clock], edge)

    # uncertainty

    def uncertainty(self, launch: ClockKey, capture: ClockKey, check: str) -> tuple[float, bool]:
        """Between the two clock edges where set, else the capture clock's own; and whether between."""
        constraints = self.constraints
        if constraints is None:
            return 0.0, False
        between = constraints.clock_uncertainties.get((launch[0], launch[1], capture[0], capture[1], check))
        if between is not None:
            return between, True
        return self.clocks[capture[0]].uncertainty.get(check, 0.0), False

    # propagated arrivals

    def arrival(self, pin: int, pin_edge: str, key: ClockKey, side: str) -> ClockArrival | None:
        arrivals = self._arrivals.get(side)
        if arrivals is None:
            arrivals = self._arrivals[side] = self._propagate(side)
        at_pin = arrivals[pin]
        if at_pin is None:
            return None
        return at_pin[pin_edge].get(key)

    def _propagate(self, side: str) -> list:
        graph, constraints = self.graph, self.constraints
        analysis = MAX if side == LATE else MIN
        later = side == LATE
        arrivals: list[dict | None] = [None] * len(graph.names)

        def offer(pin: int, edge: str, key: ClockKey, arrival: ClockArrival) -> None:
            at_pin = arrivals[pin]
            if at_pin is None:
                at_pin = arrivals[pin] = {edge: {} for edge in EDGES}
            old = at_pin[edge].get(key)
            if old is None or (arrival.time > old.time if later else arrival.time < old.time):
                at_pin[edge][key] = arrival

        for name in sorted(self.propagated):
            clock = self.clocks[name]
            for source in clock.sources:
                for edge in EDGES:
                    time = edge_time(clock, edge) + self.source_latency(name, edge, side)
                    offer(graph.pin(source), edge, (name, edge), ClockArrival(time))

        edge_delays = self.delays.delays[analysis]
        for pin in graph.order:
            at_pin = arrivals[pin]
            if at_pin is None:
                continue
            for edge in graph.fanout[pin]:
                if edge.disabled or edge.target not in graph.clocks:
                    continue
                arc = edge.arc
                if arc is not None and (arc.launch or arc.latch_data):
                    continue
                table = edge_delays.get(edge.number)
                if table is None:
                    continue
                kind = "net_delay" if edge.kind == NET else "cell_delay"
                for (in_edge, out_edge), delay in table.items():
                    if edge.transitions is not None and (in_edge, out_edge) not in edge.transitions:
                        continue
                    delay *= constraints.derates.get((kind, "clock", in_edge, side), 1.0)
                    for key, arrival in at_pin[in_edge].items():
                        offer(edge.target, out_edge, key, ClockArrival(arrival.time + delay, (pin, in_edge)))
        return arrivals

    # pessimism removal

    def pessimism(self, launch: tuple[int, str, str, str] | None, capture: tuple[int, str, str, str],
                  analysis: str) -> float:
        """OpenSTA's same_pin rule at the last pin the launch and capture clock paths share.

        launch and capture are (clock pin, edge there, clock, clock edge at the source).
        Same edges at that pin credit that edge's late-minus-early difference, opposite
        edges the smaller of the two. Ideal clocks and paths without a launching
        register clock pin get none.
        """
        if launch is None:
            return 0.0
        launch_clock, capture_clock = launch[2], capture[2]
        if not (self.is_propagated(launch_clock) and self.is_propagated(capture_clock)):
            return 0.0
        if launch_clock != capture_clock and not (
                set(self.clocks[launch_clock].sources) & set(self.clocks[capture_clock].sources)):
            return 0.0

        launch_side_name, capture_side_name = launch_side(analysis), capture_side(analysis)
        launch_step = self._step(launch, launch_side_name)
        capture_step = self._step(capture, capture_side_name)
        levels = self.levels()
        while launch_step is not None and capture_step is not None and launch_step[0] != capture_step[0]:
            launch_level, capture_level = levels[launch_step[0]], levels[capture_step[0]]
            if launch_level >= capture_level:
                launch_step = self._previous(launch_step, launch[2:], launch_side_name)
            if capture_level >= launch_level:
                capture_step = self._previous(capture_step, capture[2:], capture_side_name)
        if launch_step is None or capture_step is None:
            return 0.0
        shared = launch_step[0]
        return min(self._spread(shared, launch_step[1], (launch[2], launch[3])),
                   self._spread(shared, capture_step[1], (capture[2], capture[3])))

    def _step(self, point: tuple[int, str, str, str], side: str) -> tuple[int, str] | None:
        pin, edge, clock, source_edge = point
        if self.arrival(pin, edge, (clock, source_edge), side) is None:
            return None
        return pin, edge

    def _previous(self, step: tuple[int, str], key: tuple[str, str], side: str) -> tuple[int, str] | None:
        arrival = self.arrival(step[0], step[1], (key[0], key[1]), side)
        return None if arrival is None else arrival.previous

    def _spread(self, pin: int, edge: str, key: ClockKey) -> float:
        late, early = self.arrival(pin, edge, key, LATE), self.arrival(pin, edge, key, EARLY)
        if late is None or early is None:
            return 0.0
        return abs(late.time - early.time)

    def levels(self) -> list[int]:
        if self._levels is None:
            graph = self.graph
            levels = [0] * len(graph.names)
            for pin in graph.order:
                for edge in graph.fanin[pin]:
                    levels[pin] = max(levels[pin], levels[edge.source] + 1)
            self._levels = levels
        return self._levels
