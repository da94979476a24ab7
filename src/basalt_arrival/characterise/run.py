import math
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..config import Corner, Settings, gmin
from ..errors import BasaltError
from ..liberty.table import Table
from ..spice.runner import run_all
from . import grid
from .cells import EXTRACTED, Arc, CellSpec
from .decks import (POINTS_PER_DECK, RC_EDGE, DeckContext, Point, arc_decks, capacitance_deck, capacitance_rc_deck,
                    receiver_capacitance_decks, receiver_capacitance_rc_deck, receiver_capacitance_series_deck)
from .constraint import ConstraintResult, characterise_constraints
from .power import PowerResult, characterise_power
from .receiver import (point_tag, receiver_loads, receiver_slews, receiver_tables, second_definition,
                       series_definition)

MAX_TRANSITION = grid.MAX_TRANSITION
MAXCAP_LOADS = [1e-15, 4e-15, 16e-15, 64e-15, 256e-15, 1024e-15, 4096e-15]
MAXCAP_STEPS = 4
MAXCAP_TOLERANCE = 0.002
CAP_SLEW = 50e-12
CAP_LOAD = 5e-15
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass
class ArcTables:
    arc: Arc
    in_edge: str
    slews: list[float]
    loads: list[float]
    delay: np.ndarray
    transition: np.ndarray
    rounds: int = 0
    unseen: list[dict] = field(default_factory=list)

    @property
    def out_edge(self) -> str:
        return self.arc.output_edge(self.in_edge)


@dataclass
class CellResult:
    spec: CellSpec
    corner: Corner
    max_capacitance: float
    max_capacitance_slews: dict[str, float]
    capacitance: dict[str, dict]
    capacitance_rc: dict[str, dict]
    tables: list[ArcTables]
    power: PowerResult | None = None
    constraints: ConstraintResult | None = None


class SlewModel:
    """Output slew, and delay where known, at the fastest input against load, for step and stop times."""

    def __init__(self, loads: list[float], slews: list[float], delays: list[float] | None = None):
        order = np.argsort(loads)
        self.loads = np.array(loads)[order]
        self.slews = np.array(slews)[order]
        self.delays = None if delays is None else np.array(delays)[order]

    def __call__(self, load: float) -> float:
        return _along(self.loads, self.slews, load)

    def delay(self, load: float) -> float:
        return 0.0 if self.delays is None else _along(self.loads, self.delays, load)


def _along(loads: np.ndarray, values: np.ndarray, load: float) -> float:
    if load <= loads[0]:
        return float(values[0])
    if load >= loads[-1]:
        slope = (values[-1] - values[-2]) / (loads[-1] - loads[-2])
        return float(values[-1] + slope * (load - loads[-1]))
    return float(np.interp(load, loads, values))


class _Guess:
    """Output edge before any run: 5 ps/fF is slower than the weakest cell here, and 1 ns longer than its delay."""

    def __call__(self, load: float) -> float:
        return 20e-12 + 5e-12 * load / 1e-15

    def delay(self, load: float) -> float:
        return 1e-9


_guess = _Guess()


def _edge_points(slew: float, loads: list[float], prefix: str) -> list[Point]:
    return [Point(slew, load, f"{prefix}{index}") for index, load in enumerate(loads)]


def find_max_capacitance(contexts: list[DeckContext], executor: Executor | None) -> dict[str, tuple]:
    """Load at which the slower output edge reaches max_transition at the fastest input."""
    # one deck a cell and edge, so results pair up by position
    if len(MAXCAP_LOADS) > POINTS_PER_DECK:
        raise BasaltError("max capacitance sweep does not fit one deck")
    coarse = {}
    decks = []
    for context in contexts:
        arc = context.cell.arcs[0]
        for edge in ("rise", "fall"):
            decks += arc_decks(context, arc, edge, _edge_points(grid.SLEW_MIN, MAXCAP_LOADS, "c"),
                               _guess, f"{context.cell.name}_maxcap_{edge}")
    results = run_all(decks, executor, "max capacitance, coarse")
    for index, context in enumerate(contexts):
        rise, fall = results[2 * index], results[2 * index + 1]
        worst = [max(rise[f"c{i}_slew"], fall[f"c{i}_slew"]) for i in range(len(MAXCAP_LOADS))]
        delays = [max(rise[f"c{i}_delay"], fall[f"c{i}_delay"]) for i in range(len(MAXCAP_LOADS))]
        coarse[context.cell.name] = (list(MAXCAP_LOADS), worst, delays)

    tried = {}
    for context in contexts:
        loads, worst, _ = coarse[context.cell.name]
        if worst[0] >= MAX_TRANSITION or worst[-1] < MAX_TRANSITION:
            raise BasaltError(f"{context.cell.name}: max_transition not bracketed by loads "
                              f"{MAXCAP_LOADS[0]:.3g} to {MAXCAP_LOADS[-1]:.3g} F")
        tried[context.cell.name] = [(load, value, None) for load, value in zip(loads, worst)]

    def converged(name):
        return any(edges is not None and abs(value - MAX_TRANSITION) <= MAXCAP_TOLERANCE * MAX_TRANSITION
                   for _, value, edges in tried[name])

    for step in range(MAXCAP_STEPS):
        pending = [context for context in contexts if not converged(context.cell.name)]
        if not pending:
            break
        decks, trials = [], {}
        for context in pending:
            points = tried[context.cell.name]
            below = max((p for p in points if p[1] < MAX_TRANSITION), key=lambda p: p[0])
            above = min((p for p in points if p[1] >= MAX_TRANSITION), key=lambda p: p[0])
            trial = below[0] + (MAX_TRANSITION - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
            trials[context.cell.name] = trial
            model = SlewModel(*coarse[context.cell.name])
            for edge in ("rise", "fall"):
                decks += arc_decks(context, context.cell.arcs[0], edge, [Point(grid.SLEW_MIN, trial, "m")],
                                   model, f"{context.cell.name}_maxcap_{edge}_s{step}")
        results = run_all(decks, executor, f"max capacitance, step {step + 1}")
        for index, context in enumerate(pending):
            edges = {"rise": results[2 * index]["m_slew"], "fall": results[2 * index + 1]["m_slew"]}
            tried[context.cell.name].append((trials[context.cell.name], max(edges.values()), edges))

    found = {}
    for context in contexts:
        name = context.cell.name
        if not converged(name):
            raise BasaltError(f"{name}: max_capacitance search not within {MAXCAP_TOLERANCE:.1%} of "
                              f"max_transition after {MAXCAP_STEPS} steps")
        load, _, edges = min((p for p in tried[name] if p[2] is not None),
                             key=lambda p: abs(p[1] - MAX_TRANSITION))
        found[name] = (load, edges, SlewModel(*coarse[name]))
    return found


@dataclass
class Sweep:
    """One cell, arc and input edge: its grid and every point simulated so far."""
    context: DeckContext
    arc: Arc
    in_edge: str
    model: SlewModel
    slews: list[float]
    loads: list[float]
    values: dict[tuple[float, float], tuple[float, float]] = field(default_factory=dict)
    open_slew: list[int] = field(default_factory=list)
    open_load: list[int] = field(default_factory=list)
    rounds: int = 0

    @property
    def label(self) -> str:
        return f"{self.context.cell.name}_{self.arc.key(self.in_edge).replace('/', '_')}"

    def missing(self, points: list[tuple[float, float]]) -> list[tuple[float, float]]:
        return [point for point in points if (grid.key(point[0]), grid.key(point[1])) not in self.values]

    def decks(self, points: list[tuple[float, float]], stage: str):
        tagged = [Point(slew, load, f"p{index}") for index, (slew, load) in enumerate(points)]
        return arc_decks(self.context, self.arc, self.in_edge, tagged, self.model, f"{self.label}_{stage}")

    def absorb(self, points, results):
        merged = {}
        for result in results:
            merged.update(result)
        for index, (slew, load) in enumerate(points):
            self.values[(grid.key(slew), grid.key(load))] = (merged[f"p{index}_delay"], merged[f"p{index}_slew"])

    def value(self, slew, load):
        return self.values[(grid.key(slew), grid.key(load))]

    def tables(self) -> tuple[np.ndarray, np.ndarray]:
        delay = np.array([[self.value(s, l)[0] for l in self.loads] for s in self.slews])
        transition = np.array([[self.value(s, l)[1] for l in self.loads] for s in self.slews])
        return delay, transition

    def candidates(self) -> list[tuple[float, float]]:
        """Midpoints of the open intervals on every line of the other axis, and their crossings."""
        slew_mids = list(grid.midpoints(self.slews, self.open_slew).values())
        load_mids = list(grid.midpoints(self.loads, self.open_load).values())
        points = [(slew, load) for slew in slew_mids for load in self.loads + load_mids]
        points += [(slew, load) for load in load_mids for slew in self.slews]
        unique = {(grid.key(slew), grid.key(load)): (slew, load) for slew, load in points}
        return list(unique.values())

    def refine(self) -> bool:
        """Split every open interval whose midpoint misses half the bound; True if any split.

        An interval is judged only on the lines of the other axis, where that
        axis interpolates exactly, so that curvature along one axis never splits
        the other. The crossings of two open midpoints are simulated all the
        same, because they become grid points when both intervals split.
        """
        tables = [Table(VARIABLES, (np.array(self.slews), np.array(self.loads)), values)
                  for values in self.tables()]

        def misses(slew, load):
            for table, value in zip(tables, self.value(slew, load)):
                estimate = table.at(input_net_transition=slew, total_output_net_capacitance=load)
                if abs(estimate - value) > grid.allowed_error(value, 0.5):
                    return True
            return False

        slew_mids = grid.midpoints(self.slews, self.open_slew)
        load_mids = grid.midpoints(self.loads, self.open_load)
        split_slew = sorted(i for i, slew in slew_mids.items() if any(misses(slew, l) for l in self.loads))
        split_load = sorted(j for j, load in load_mids.items() if any(misses(s, load) for s in self.slews))
        self.slews, self.open_slew = grid.split(self.slews, split_slew)
        self.loads, self.open_load = grid.split(self.loads, split_load)
        self.rounds += 1
        return bool(split_slew or split_load)


def pin_arc(spec: CellSpec, pin: str) -> Arc:
    """The arc whose side levels and held state a pin's capacitance is measured under."""
    for arc in spec.arcs:
        if arc.related == pin:
            return arc
    raise BasaltError(f"{spec.name}: input {pin} has no arc to measure its capacitance under")


def receiver_arcs(spec: CellSpec) -> list[Arc]:
    """One arc a timing group, whose side levels and held state the group's receiver model is measured under."""
    first = {}
    for arc in spec.arcs:
        first.setdefault(arc.group(), arc)
    return list(first.values())


def characterise(settings: Settings, corner: Corner, specs: list[CellSpec], executor: Executor | None,
                 unseen: dict[str, dict[str, list[tuple[float, float]]]],
                 netlists: Path = EXTRACTED, constraint_points: dict | None = None) -> list[CellResult]:
    """Characterise cells at one corner: max capacitance, pin and receiver capacitance, refined grids, unseen points,
    the latch's constraints, power and leakage."""
    contexts = [DeckContext(spec, corner, settings.spice_options, netlists=netlists) for spec in specs]

    # The constraint bisections wait on their own rounds, so they run beside the delay grids from a thread of their
    # own and share the executor's workers.
    with ThreadPoolExecutor(max_workers=1) as side:
        constraints = {context.cell.name: side.submit(characterise_constraints, context, executor,
                                                      (constraint_points or {}).get(context.cell.name, {}))
                       for context in contexts if context.cell.latch is not None}
        results = _characterise(settings, contexts, executor, unseen)
        for result in results:
            if result.spec.name in constraints:
                result.constraints = constraints[result.spec.name].result()
    return results


def _characterise(settings: Settings, contexts: list[DeckContext], executor: Executor | None,
                  unseen: dict[str, dict[str, list[tuple[float, float]]]]) -> list[CellResult]:
    maxcap = find_max_capacitance(contexts, executor)

    sweeps: list[Sweep] = []
    for context in contexts:
        value, _, model = maxcap[context.cell.name]
        for arc in context.cell.arcs:
            for edge in arc.input_edges():
                sweeps.append(Sweep(context, arc, edge, model,
                                    grid.log_grid(grid.SLEW_MIN, grid.SLEW_MAX),
                                    grid.log_grid(grid.LOAD_MIN, value),
                                    open_slew=list(range(grid.START_POINTS - 1)),
                                    open_load=list(range(grid.START_POINTS - 1))))

    # start grid, unseen points, capacitance
    batches = []
    for sweep in sweeps:
        points = [(s, l) for s in sweep.slews for l in sweep.loads]
        extra = unseen.get(sweep.context.cell.name, {}).get(sweep.arc.key(sweep.in_edge), [])
        points += [tuple(point) for point in extra]
        batches.append((sweep, points, sweep.decks(points, "r0")))
    cap_decks, receiver_decks, receiver_grids = [], [], []
    receiver_index = receiver_slews()
    for context in contexts:
        value, _, model = maxcap[context.cell.name]
        for pin in context.cell.inputs:
            arc = pin_arc(context.cell, pin)
            cap_decks.append(capacitance_deck(context, pin, dict(arc.side), CAP_SLEW, CAP_LOAD, model(CAP_LOAD), arc))
        loads = receiver_loads(value)
        for arc in receiver_arcs(context.cell):
            points = [Point(slew, load, point_tag(i, j)) for i, slew in enumerate(receiver_index)
                      for j, load in enumerate(loads)]
            decks = receiver_capacitance_decks(context, arc, points, model,
                                               f"{context.cell.name}_{arc.related}_{arc.output}_receiver")
            receiver_decks += decks
            receiver_grids.append((context.cell.name, arc, loads, len(decks)))
    extra_results = _run_batches(batches, executor, "start grid", cap_decks + receiver_decks)
    cap_results, receiver_results = extra_results[:len(cap_decks)], extra_results[len(cap_decks):]
    receivers: dict[tuple[str, str], dict[str, dict]] = {}
    cursor = 0
    for name, arc, loads, count in receiver_grids:
        merged = {}
        for result in receiver_results[cursor:cursor + count]:
            merged.update(result)
        cursor += count
        receivers.setdefault((name, arc.related), {})[arc.output] = receiver_tables(merged, receiver_index, loads)

    # refinement rounds
    for round_number in range(1, grid.ROUNDS + 1):
        batches = []
        for sweep in sweeps:
            if not sweep.open_slew and not sweep.open_load:
                continue
            points = sweep.missing(sweep.candidates())
            batches.append((sweep, points, sweep.decks(points, f"r{round_number}") if points else []))
        if not batches:
            break
        _run_batches(batches, executor, f"refinement round {round_number}")
        for sweep, _, _ in batches:
            sweep.refine()

    # second definition of pin capacitance and of both receiver capacitances of each arc
    rc_decks, rc_keys, receiver_rc_decks, series_decks, receiver_rc_keys = [], [], [], [], []
    for context in contexts:
        model = maxcap[context.cell.name][2]
        measured_pins = {}
        for pin in context.cell.inputs:
            arc = pin_arc(context.cell, pin)
            measured = cap_results[len(rc_keys)]
            measured_pins[pin] = measured
            resistance = 40e-12 / max(measured["rise_cap"], 1e-16)
            rc_decks.append(capacitance_rc_deck(context, pin, dict(arc.side), resistance, CAP_LOAD, model(CAP_LOAD),
                                                arc=arc))
            rc_keys.append((context.cell.name, pin))
        for arc in receiver_arcs(context.cell):
            measured = measured_pins[arc.related]

            # a resistor that gives the plain pin capacitance a 20-80% time of CAP_SLEW
            plain = 0.5 * (measured["rise_cap"] + measured["fall_cap"])
            resistance = CAP_SLEW / (math.log(4) * plain)
            receiver_rc_decks.append(receiver_capacitance_rc_deck(context, arc, resistance, plain, CAP_LOAD,
                                                                  model(CAP_LOAD)))

            # a ramp of CAP_SLEW through a resistor small against the ramp
            series_deck, series_resistance = receiver_capacitance_series_deck(context, arc, CAP_SLEW, plain,
                                                                              CAP_LOAD, model(CAP_LOAD))
            series_decks.append(series_deck)
            receiver_rc_keys.append((context.cell.name, arc, resistance, plain, series_resistance))
    second = run_all(rc_decks + receiver_rc_decks + series_decks, executor, "capacitance, second definition")
    count, arcs = len(rc_decks), len(receiver_rc_decks)
    rc_results, receiver_rc_results, series_results = (second[:count], second[count:count + arcs],
                                                       second[count + arcs:])
    receivers_second: dict[tuple[str, str], dict[str, dict]] = {}
    for (name, arc, resistance, plain, series_resistance), timing, series in zip(
            receiver_rc_keys, receiver_rc_results, series_results):
        receivers_second.setdefault((name, arc.related), {})[arc.output] = {
            "timing": second_definition(timing, resistance, plain, RC_EDGE, CAP_LOAD),
            "series": series_definition(series, series_resistance, CAP_SLEW, plain, CAP_LOAD)}

    results = []
    cursor = 0
    for context in contexts:
        name = context.cell.name
        value, slews, _ = maxcap[name]
        capacitance, capacitance_rc = {}, {}
        for pin in context.cell.inputs:
            capacitance[pin] = {**cap_results[cursor], "receiver": receivers.get((name, pin), {})}
            capacitance_rc[pin] = {**rc_results[cursor], "receiver": receivers_second.get((name, pin), {})}
            cursor += 1
        tables = []
        for sweep in sweeps:
            if sweep.context is not context:
                continue
            delay, transition = sweep.tables()
            extra = unseen.get(name, {}).get(sweep.arc.key(sweep.in_edge), [])
            checked = [{"slew": s, "load": l, "delay": sweep.value(s, l)[0], "transition": sweep.value(s, l)[1]}
                       for s, l in extra]
            tables.append(ArcTables(sweep.arc, sweep.in_edge, sweep.slews, sweep.loads, delay, transition,
                                    sweep.rounds, checked))
        results.append(CellResult(context.cell, context.corner, value, slews, capacitance, capacitance_rc, tables))

    # internal power and leakage
    power = characterise_power(contexts, {name: found[0] for name, found in maxcap.items()}, executor, gmin(settings))
    for result in results:
        result.power = power[result.spec.name]
    return results


def _run_batches(batches, executor, label, extra_decks=()):
    decks = [deck for _, _, sweep_decks in batches for deck in sweep_decks] + list(extra_decks)
    results = run_all(decks, executor, label)
    cursor = 0
    for sweep, points, sweep_decks in batches:
        sweep.absorb(points, results[cursor:cursor + len(sweep_decks)])
        cursor += len(sweep_decks)
    return results[cursor:]
