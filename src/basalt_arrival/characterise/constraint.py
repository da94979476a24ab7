"""Setup, hold and pulse width of the isolation latch, by bisection inside ngspice."""

import json
import math
from concurrent.futures import Executor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BasaltError
from ..liberty.table import Table
from ..liberty.writer import Group, quoted_list
from ..spice.deck import render, spice_number
from ..spice.runner import Deck, run_all
from . import grid, unseen
from .unseen import UnseenError, load_results, worst_of
from .decks import T0, DeckContext, ramp_of

SETUP, HOLD, PULSE = "setup_falling", "hold_falling", "min_pulse_width"
KINDS = (SETUP, HOLD)
EDGES = ("rise", "fall")
TABLE_NAMES = {"rise": "rise_constraint", "fall": "fall_constraint"}
VARIABLES = ("related_pin_transition", "constrained_pin_transition")

STEPS = 14
SPAN = (-2e-9, 2e-9)
RESOLUTION = (SPAN[1] - SPAN[0]) / 2 ** STEPS
PULSE_SPAN = (0.0, 2e-9)
PULSE_RESOLUTION = (PULSE_SPAN[1] - PULSE_SPAN[0]) / 2 ** STEPS

OUTPUT_THRESHOLD = 0.5
RAIL_SHARE = 0.10
DEGRADE_PCT = 10.0
SHORT_SHARE = 0.30

# Q's load in every constraint deck: about two hd inputs
LOAD = 5e-15
START_POINTS = 4
POINTS_PER_DECK = 4
# Time after SLEEP_B's last edge or the deadline before the end is judged. At 100 ps a slow Q at the fastest
# corner was cut short and one setup moved by 21 ps; from 150 ps to 1 ns no value moved at the points tried.
SETTLE = 300e-12
# time from the start to the first edge, and where an edge that must not come is put
LEAD = 20e-12
FAR = 1e-6
REFERENCE_MARGIN = 600e-12
# Largest time step: a twenty-fifth of the faster input ramp, as a whole fraction of COARSE_STEP and no finer than
# STEP_LIMIT. The bisection steps while the interval is wider than COARSE_WIDTH take COARSE_STEP: a wrong verdict
# there can only come within that step's error of the true value, and these steps carry the longest runs. Against
# 0.5 ps steps throughout, this moved 78 values at 13 points spread over the grids by 0.49 ps at most.
STEP_SHARE = 1 / 25
COARSE_STEP = 10e-12
STEP_LIMIT = 2e-12
COARSE_WIDTH = 50e-12
# Every run ends off the grid of whole and half steps from its last breakpoint: ngspice 45 stops with "timestep too
# small" at an end that falls on the grid its steps keep after an edge. SETTLE and REFERENCE_MARGIN are whole
# coarse steps, and every step divides COARSE_STEP.
TAIL_STEPS = 4.37


class ConstraintError(BasaltError):
    pass


def rule(kind: str) -> str:
    """The decision of one run in ngspice's control language, over Q's progress `late`, `settled` and `peak`."""
    if kind in (SETUP, PULSE):
        return f"(late ge {OUTPUT_THRESHOLD}) and (settled ge {1 - RAIL_SHARE})"
    if kind == HOLD:
        return f"peak le {RAIL_SHARE}"
    raise ConstraintError(f"no decision rule for {kind!r}")


def works(kind: str, late: float, settled: float, peak: float) -> bool:
    """The same decision in Python, for the direct runs."""
    if kind in (SETUP, PULSE):
        return late >= OUTPUT_THRESHOLD and settled >= 1 - RAIL_SHARE
    if kind == HOLD:
        return peak <= RAIL_SHARE
    raise ConstraintError(f"no decision rule for {kind!r}")


def short_of(value: float, share: float = SHORT_SHARE) -> float:
    """The offset `share` of the value's size short of it: less time for the latch, whatever the sign."""
    return value - share * abs(value)


@dataclass(frozen=True)
class ConstraintPoint:
    related: float
    constrained: float
    tag: str


def time_step(*ramps: float) -> float:
    divisions = min(math.ceil(COARSE_STEP / (STEP_SHARE * min(ramps))), round(COARSE_STEP / STEP_LIMIT))
    return float(f"{COARSE_STEP / max(divisions, 1):.6g}")


def _levels(context: DeckContext, d_edge: str) -> tuple[float, float]:
    """Old and new level of D, which Q follows."""
    vdd = context.corner.vdd
    return (0.0, vdd) if d_edge == "rise" else (vdd, 0.0)


def constraint_decks(context: DeckContext, kind: str, d_edge: str, points: list[ConstraintPoint],
                     label: str, per_deck: int = POINTS_PER_DECK) -> list[Deck]:
    """Bisection decks for setup or hold of one D edge, `per_deck` points a deck."""
    if kind not in KINDS:
        raise ConstraintError(f"{kind!r} is not a setup or hold")
    vdd = context.corner.vdd
    old, new = _levels(context, d_edge)
    shifts = {SETUP: ("(abs(trial) - trial) / 2", "(abs(trial) + trial) / 2"),
              HOLD: ("(abs(trial) + trial) / 2", "(abs(trial) - trial) / 2")}[kind]
    decks = []
    for first in range(0, len(points), per_deck):
        blocks, expects = [], []
        for point in points[first:first + per_deck]:
            d_ramp, s_ramp = ramp_of(point.constrained, context.derate), ramp_of(point.related, context.derate)
            base = T0 + LEAD + 0.5 * max(d_ramp, s_ramp)
            step = time_step(d_ramp, s_ramp)
            blocks.append(render(
                "constraint_point.sp", tag=point.tag, related_slew=spice_number(point.related),
                constrained_slew=spice_number(point.constrained), d_old=spice_number(old), d_new=spice_number(new),
                rail=spice_number(vdd), t0=spice_number(T0), reference_d_end=spice_number(T0 + d_ramp),
                far=spice_number(FAR), far_end=spice_number(FAR + s_ramp),
                step=spice_number(step), tail_steps=spice_number(TAIL_STEPS), coarse_step=spice_number(COARSE_STEP),
                coarse_width=spice_number(COARSE_WIDTH),
                reference_stop=spice_number(T0 + d_ramp + REFERENCE_MARGIN + TAIL_STEPS * step),
                q_mid=spice_number(OUTPUT_THRESHOLD * vdd), q_edge=d_edge,
                reference_mid=spice_number(T0 + 0.5 * d_ramp), lower=spice_number(SPAN[0]),
                upper=spice_number(SPAN[1]), steps=STEPS, base=spice_number(base), d_shift=shifts[0],
                s_shift=shifts[1], degrade=spice_number(1 + DEGRADE_PCT / 100), d_half=spice_number(0.5 * d_ramp),
                s_half=spice_number(0.5 * s_ramp), settle=spice_number(SETTLE),
                peak="max" if d_edge == "rise" else "min", q_old=spice_number(old),
                q_swing=spice_number(new - old), rule=rule(kind)))
            expects += [f"{point.tag}_{name}" for name in ("value_ps", "failing_ps", "reference_ps", "steps")]
        text = render(
            "constraint.sp", kind=kind, d_edge=d_edge, cell=context.cell.name, corner=context.corner.name,
            models=context.models, netlist=context.netlist, options=context.options,
            temp=spice_number(context.corner.temp), supplies=context.supplies({}), d_old=spice_number(old),
            d_new=spice_number(new), rail=spice_number(vdd), t0=spice_number(T0), t1=spice_number(2 * T0),
            ports=context.instance_ports({}),
            load=spice_number(LOAD), points="\n".join(blocks))
        decks.append(Deck(f"{label}_{first // per_deck}", text, tuple(expects)))
    return decks


def pulse_width_decks(context: DeckContext, level: int, slews: list[tuple[float, str]], label: str,
                      per_deck: int = POINTS_PER_DECK) -> list[Deck]:
    """Bisection decks for the SLEEP_B high pulse that writes D = `level` over the opposite stored value."""
    vdd = context.corner.vdd
    if context.cell.latch is None:
        raise ConstraintError(f"{context.cell.name} is not a latch")
    storage = context.cell.latch[2]
    old, new = (0.0, vdd) if level == 1 else (vdd, 0.0)
    decks = []
    for first in range(0, len(slews), per_deck):
        blocks, expects = [], []
        for slew, tag in slews[first:first + per_deck]:
            s_ramp = ramp_of(slew, context.derate)
            step = time_step(s_ramp)
            blocks.append(render(
                "pulse_width_point.sp", tag=tag, related_slew=spice_number(slew), s_ramp=spice_number(s_ramp),
                rail=spice_number(vdd), reference_s_end=spice_number(T0 + s_ramp), step=spice_number(step),
                tail_steps=spice_number(TAIL_STEPS), coarse_step=spice_number(COARSE_STEP),
                coarse_width=spice_number(COARSE_WIDTH),
                reference_stop=spice_number(T0 + s_ramp + REFERENCE_MARGIN + TAIL_STEPS * step),
                q_mid=spice_number(OUTPUT_THRESHOLD * vdd), q_edge="rise" if level == 1 else "fall",
                s_mid=spice_number(T0 + 0.5 * s_ramp), lower=spice_number(PULSE_SPAN[0]),
                upper=spice_number(PULSE_SPAN[1]), steps=STEPS, t0=spice_number(T0),
                degrade=spice_number(1 + DEGRADE_PCT / 100), settle=spice_number(SETTLE),
                peak="max" if level == 1 else "min", q_old=spice_number(old), q_swing=spice_number(new - old),
                rule=rule(PULSE)))
            expects += [f"{tag}_{name}" for name in ("value_ps", "failing_ps", "reference_ps", "steps")]
        text = render(
            "pulse_width.sp", d_level=level, cell=context.cell.name, corner=context.corner.name,
            models=context.models, netlist=context.netlist, options=context.options,
            temp=spice_number(context.corner.temp), supplies=context.supplies({}), rail=spice_number(vdd),
            t0=spice_number(T0), t1=spice_number(2 * T0), d_rail=spice_number(new), ports=context.instance_ports({}),
            load=spice_number(LOAD), storage=storage, stored=spice_number(vdd * level),
            points="\n".join(blocks))
        decks.append(Deck(f"{label}_{first // per_deck}", text, tuple(expects)))
    return decks


def direct_deck(context: DeckContext, kind: str, d_edge: str, related: float, constrained: float, offset: float,
                expected_reference: float, label: str) -> Deck:
    """One plain transient with both edges at fixed times, and a second latch held open for the reference."""
    if kind not in KINDS:
        raise ConstraintError(f"{kind!r} is not a setup or hold")
    vdd = context.corner.vdd
    old, new = _levels(context, d_edge)
    d_ramp, s_ramp = ramp_of(constrained, context.derate), ramp_of(related, context.derate)
    base = T0 + LEAD + 0.5 * max(d_ramp, s_ramp)
    lead = max(0.0, -offset if kind == SETUP else offset)
    lag = max(0.0, offset if kind == SETUP else -offset)
    d_mid, s_mid = base + lead, base + lag
    last = max(d_mid + 0.5 * d_ramp, s_mid + 0.5 * s_ramp, d_mid + (1 + DEGRADE_PCT / 100) * expected_reference)
    stop = last + SETTLE
    step = time_step(d_ramp, s_ramp)
    text = render(
        "constraint_direct.sp", kind=kind, d_edge=d_edge, cell=context.cell.name, corner=context.corner.name,
        models=context.models, netlist=context.netlist, options=context.options,
        temp=spice_number(context.corner.temp), supplies=context.supplies({}), d_old=spice_number(old),
        d_new=spice_number(new), rail=spice_number(vdd), d_start=f"{d_mid - 0.5 * d_ramp:.9g}",
        d_end=f"{d_mid + 0.5 * d_ramp:.9g}", s_start=f"{s_mid - 0.5 * s_ramp:.9g}",
        s_end=f"{s_mid + 0.5 * s_ramp:.9g}", ports=context.instance_ports({}),
        ports_ref=context.instance_ports({"SLEEP_B": "SLEEP_B_ref", "Q": "Q_ref"}), load=spice_number(LOAD),
        step=spice_number(step), stop=f"{stop:.9g}", end=f"{stop + TAIL_STEPS * step:.9g}",
        mid=spice_number(OUTPUT_THRESHOLD * vdd), q_edge=d_edge,
        degrade=spice_number(1 + DEGRADE_PCT / 100), peak="max" if d_edge == "rise" else "min")
    names = ("direct_d", "direct_s", "direct_reference", "direct_late", "direct_settled", "direct_peak")
    return Deck(label, text, names)


# the grids

def key(value: float) -> float:
    return grid.key(value)


def table_key(kind: str, edge: str) -> str:
    """Name of one constraint table in the unseen points, the summary and the gates."""
    return f"{kind}/{edge}"


@dataclass(frozen=True)
class Bisected:
    """The passing and failing ends of the last interval, and the run's reference delay."""
    value: float
    failing: float
    reference: float


@dataclass
class ConstraintSweep:
    """One setup or hold table: its grid of SLEEP_B and D slews and every point bisected so far."""
    kind: str
    edge: str
    related: list[float]
    constrained: list[float]
    values: dict[tuple[float, float], Bisected] = field(default_factory=dict)
    open_related: list[int] = field(default_factory=list)
    open_constrained: list[int] = field(default_factory=list)
    rounds: int = 0

    @property
    def name(self) -> str:
        return table_key(self.kind, self.edge)

    def missing(self, points: list[tuple[float, float]]) -> list[tuple[float, float]]:
        unique = {(key(r), key(c)): (r, c) for r, c in points}
        return [point for index, point in unique.items() if index not in self.values]

    def value(self, related: float, constrained: float) -> float:
        return self.values[(key(related), key(constrained))].value

    def table(self) -> np.ndarray:
        return np.array([[self.value(r, c) for c in self.constrained] for r in self.related])

    def lookup(self) -> Table:
        return Table(VARIABLES, (np.array(self.related), np.array(self.constrained)), self.table())

    def grid_points(self) -> list[tuple[float, float]]:
        return [(r, c) for r in self.related for c in self.constrained]

    def candidates(self) -> list[tuple[float, float]]:
        """Midpoints of the open intervals on every line of the other axis, and the grid's own points.

        Unlike the delay tables' sweep, the crossings of two open midpoints are
        not simulated ahead: only those of two split intervals become grid
        points, and they are taken with the next round's midpoints, because
        each of these points is a bisection of 15 transients.
        """
        related_mids = list(grid.midpoints(self.related, self.open_related).values())
        constrained_mids = list(grid.midpoints(self.constrained, self.open_constrained).values())
        points = [(r, c) for r in related_mids for c in self.constrained]
        points += [(r, c) for c in constrained_mids for r in self.related]
        points += self.grid_points()
        return list({(key(r), key(c)): (r, c) for r, c in points}.values())

    def refine(self) -> bool:
        """Split every open interval whose midpoint misses half the bound on a line of the other axis."""
        table = self.lookup()

        def misses(related, constrained):
            value = self.value(related, constrained)
            estimate = table.at(related_pin_transition=related, constrained_pin_transition=constrained)
            return abs(estimate - value) > grid.allowed_error(value, 0.5)

        related_mids = grid.midpoints(self.related, self.open_related)
        constrained_mids = grid.midpoints(self.constrained, self.open_constrained)
        split_related = sorted(i for i, r in related_mids.items() if any(misses(r, c) for c in self.constrained))
        split_constrained = sorted(j for j, c in constrained_mids.items() if any(misses(r, c) for r in self.related))
        self.related, self.open_related = grid.split(self.related, split_related)
        self.constrained, self.open_constrained = grid.split(self.constrained, split_constrained)
        self.rounds += 1
        return bool(split_related or split_constrained)


@dataclass
class PulseSweep:
    """The pulse width over SLEEP_B slews, for each D level; the table is the wider of the two."""
    slews: list[float]
    values: dict[tuple[int, float], Bisected] = field(default_factory=dict)
    open_slews: list[int] = field(default_factory=list)
    rounds: int = 0

    name = table_key(PULSE, "rise")

    def missing(self, slews: list[float]) -> list[float]:
        unique = {key(s): s for s in slews}
        return [slew for index, slew in unique.items() if (1, index) not in self.values]

    def value(self, slew: float) -> float:
        return max(self.values[(level, key(slew))].value for level in (0, 1))

    def table(self) -> np.ndarray:
        return np.array([self.value(slew) for slew in self.slews])

    def lookup(self) -> Table:
        return Table(VARIABLES[:1], (np.array(self.slews),), self.table())

    def candidates(self) -> list[float]:
        return list(grid.midpoints(self.slews, self.open_slews).values())

    def refine(self) -> bool:
        table = self.lookup()
        split = sorted(i for i, slew in grid.midpoints(self.slews, self.open_slews).items()
                       if abs(table.at(related_pin_transition=slew) - self.value(slew))
                       > grid.allowed_error(self.value(slew), 0.5))
        self.slews, self.open_slews = grid.split(self.slews, split)
        self.rounds += 1
        return bool(split)


@dataclass
class DirectRun:
    """One plain transient of the second definition and the verdict Python takes on it."""
    kind: str
    edge: str
    related: float
    constrained: float
    found: float
    failing: float
    reference: float
    purpose: str
    offset: float
    measured: dict[str, float]

    @property
    def measured_offset(self) -> float:
        d, s = self.measured["direct_d"], self.measured["direct_s"]
        return s - d if self.kind == SETUP else d - s

    def progress(self, name: str, vdd: float) -> float:
        old, new = (0.0, vdd) if self.edge == "rise" else (vdd, 0.0)
        return (self.measured[name] - old) / (new - old)


@dataclass
class ConstraintResult:
    cell: str
    corner: str
    vdd: float
    tables: list[ConstraintSweep]
    pulse: PulseSweep
    unseen: dict[str, list[dict]]
    direct: list[DirectRun]
    decks: int = 0
    bisections: int = 0

    def table(self, kind: str, edge: str) -> ConstraintSweep:
        for sweep in self.tables:
            if (sweep.kind, sweep.edge) == (kind, edge):
                return sweep
        raise ConstraintError(f"no {kind} {edge} table")


# the start grid's point where the direct runs are made: the second slew of each axis
DIRECT_POINT = (1, 1)
DIRECT_PURPOSES = ("found", "bound_short", "share_short")


def direct_offsets(value: float) -> list[tuple[str, float]]:
    """The found offset, which must work, and two offsets short of it, which must be disturbed: by the accuracy
    bound (5% or 2 ps) and by SHORT_SHARE of the value's size."""
    return [("found", value), ("bound_short", value - grid.allowed_error(value)),
            ("share_short", short_of(value))]


# the run

def _two_axis_points(points) -> list[tuple[float, float]]:
    parsed = []
    for point in points:
        if len(point) != 2:
            raise ConstraintError(f"unseen point {point!r} is not a SLEEP_B slew and a D slew")
        parsed.append((float(point[0]), float(point[1])))
    return parsed


def _one_axis_points(points) -> list[float]:
    parsed = []
    for point in points:
        if len(point) != 1:
            raise ConstraintError(f"unseen point {point!r} is not one SLEEP_B slew")
        parsed.append(float(point[0]))
    return parsed


def _batch(context: DeckContext, sweeps: list[ConstraintSweep], pulse: PulseSweep | None,
           wanted: dict[str, list], stage: str) -> tuple[list[Deck], list]:
    """Decks for the points each table still lacks, and how to read their results back."""
    decks, readers = [], []
    for sweep in sweeps:
        points = sweep.missing(wanted.get(sweep.name, []))
        if not points:
            continue
        tagged = [ConstraintPoint(r, c, f"p{index}") for index, (r, c) in enumerate(points)]
        label = f"{context.cell.name}_{sweep.kind}_{sweep.edge}_{stage}"
        sweep_decks = constraint_decks(context, sweep.kind, sweep.edge, tagged, label)
        decks += sweep_decks
        readers.append((sweep, [(key(r), key(c)) for r, c in points], len(sweep_decks)))
    slews = pulse.missing(wanted.get(pulse.name, [])) if pulse is not None else []
    if slews:
        for level in (1, 0):
            tagged = [(slew, f"p{index}") for index, slew in enumerate(slews)]
            level_decks = pulse_width_decks(context, level, tagged, f"{context.cell.name}_pulse_{level}_{stage}")
            decks += level_decks
            readers.append((pulse, [(level, key(slew)) for slew in slews], len(level_decks)))
    return decks, readers


def _absorb(readers, results) -> int:
    cursor, count = 0, 0
    for sweep, indices, deck_count in readers:
        merged = {}
        for result in results[cursor:cursor + deck_count]:
            merged.update(result)
        cursor += deck_count
        for number, index in enumerate(indices):
            tag = f"p{number}"
            if merged[f"{tag}_steps"] != STEPS:
                raise ConstraintError(f"{sweep.name}: point {index} ran {merged[f'{tag}_steps']:g} bisection steps, "
                                      f"not {STEPS}")
            found = Bisected(*(1e-12 * merged[f"{tag}_{name}_ps"] for name in ("value", "failing", "reference")))
            span = PULSE_SPAN if isinstance(sweep, PulseSweep) else SPAN
            if found.value >= span[1] or found.failing <= span[0]:
                raise ConstraintError(f"{sweep.name}: point {index}: no change of verdict inside "
                                      f"{span[0] * 1e12:g} ps to {span[1] * 1e12:g} ps (passing end "
                                      f"{found.value * 1e12:.3f} ps, failing end {found.failing * 1e12:.3f} ps)")
            sweep.values[index] = found
            count += 1
    return count


def characterise_constraints(context: DeckContext, executor: Executor | None,
                             unseen_points: dict[str, list] | None = None) -> ConstraintResult:
    """Setup and hold tables of D against SLEEP_B falling, the SLEEP_B pulse width, their unseen points and the
    direct runs of the second definition.

    Setup and hold are taken between the 50% crossings of D and SLEEP_B. The
    setup offset is SLEEP_B's crossing minus D's, the hold offset D's crossing
    minus SLEEP_B's, so a larger offset always gives the latch more time. Each
    run starts with SLEEP_B high, the latch transparent and Q at the old D, and
    then moves D to its new level at the offset from SLEEP_B falling. Q carries
    LOAD. Q's progress is its move from the old D's level toward the new D's,
    as a share of the rail.

    The reference delay is the D to Q delay (D's 50% crossing to Q's) with
    SLEEP_B held high, which is the delay when D arrives long before the
    closing edge. It is taken in the same deck, at the point's D slew.

    - Setup works when Q's progress is at least 50% at D's crossing plus 1.1
      times the reference (the D to Q delay grows by no more than 10%) and at
      least 90% at the end of the run.
    - Hold works when Q's progress never passes 10% of the rail.
    - The pulse width is the SLEEP_B high pulse between its 50% crossings, from
      a closed latch that holds the opposite of D (set on the storage node). It
      works when Q's progress is at least 50% at SLEEP_B's rising crossing plus
      1.1 times the SLEEP_B to Q delay of a pulse that does not end, and at
      least 90% at the end. The table gives the wider of the two D levels.

    The end of a run is SETTLE after SLEEP_B's last edge or the deadline,
    whichever is later. Each bisection halves its span STEPS times and keeps
    the passing end of the last interval, so a value is at most one
    resolution pessimistic.

    `unseen_points` holds this cell's committed points by table key
    (`load_points(path)[cell]`); an empty or missing one is a first build,
    which bisects no unseen point.
    """
    if context.cell.latch is None:
        raise ConstraintError(f"{context.cell.name} is not a latch")
    unseen_points = unseen_points or {}
    known = {table_key(kind, edge) for kind in KINDS for edge in EDGES} | {PulseSweep.name}
    unknown = sorted(set(unseen_points) - known)
    if unknown:
        raise ConstraintError(f"unseen points for tables the latch has no constraint of: {', '.join(unknown)}")
    start = grid.log_grid(grid.SLEW_MIN, grid.SLEW_MAX, START_POINTS)
    opened = list(range(START_POINTS - 1))
    sweeps = [ConstraintSweep(kind, edge, list(start), list(start), open_related=list(opened),
                              open_constrained=list(opened)) for kind in KINDS for edge in EDGES]
    pulse = PulseSweep(list(start), open_slews=list(opened))
    decks_run = bisections = 0

    # start grid and unseen points
    wanted = {sweep.name: [(r, c) for r in start for c in start]
              + _two_axis_points(unseen_points.get(sweep.name, [])) for sweep in sweeps}
    wanted[pulse.name] = list(start) + _one_axis_points(unseen_points.get(pulse.name, []))
    decks, readers = _batch(context, sweeps, pulse, wanted, "r0")
    bisections += _absorb(readers, run_all(decks, executor, "constraints, start grid"))
    decks_run += len(decks)

    # refinement rounds
    for round_number in range(1, grid.ROUNDS + 1):
        live = [sweep for sweep in sweeps if sweep.open_related or sweep.open_constrained]
        pulse_live = bool(pulse.open_slews)
        if not live and not pulse_live:
            break
        wanted = {sweep.name: sweep.candidates() for sweep in live}
        if pulse_live:
            wanted[pulse.name] = pulse.candidates()
        decks, readers = _batch(context, live, pulse if pulse_live else None, wanted, f"r{round_number}")
        if decks:
            bisections += _absorb(readers, run_all(decks, executor, f"constraints, refinement round {round_number}"))
            decks_run += len(decks)
        for sweep in live:
            sweep.refine()
        if pulse_live:
            pulse.refine()

    # crossings of the last round's splits
    decks, readers = _batch(context, sweeps, None, {sweep.name: sweep.grid_points() for sweep in sweeps}, "last")
    if decks:
        bisections += _absorb(readers, run_all(decks, executor, "constraints, last crossings"))
        decks_run += len(decks)

    # second definition at one grid point of each table
    direct_decks, direct_keys = [], []
    related, constrained = start[DIRECT_POINT[0]], start[DIRECT_POINT[1]]
    for sweep in sweeps:
        found = sweep.values[(key(related), key(constrained))]
        for purpose, offset in direct_offsets(found.value):
            label = f"{context.cell.name}_{sweep.kind}_{sweep.edge}_direct_{purpose}"
            direct_decks.append(direct_deck(context, sweep.kind, sweep.edge, related, constrained, offset,
                                            found.reference, label))
            direct_keys.append((sweep, found, purpose, offset))
    direct = [DirectRun(sweep.kind, sweep.edge, related, constrained, found.value, found.failing, found.reference,
                        purpose, offset, measured)
              for (sweep, found, purpose, offset), measured in
              zip(direct_keys, run_all(direct_decks, executor, "constraints, direct runs"))]
    decks_run += len(direct_decks)

    checked = {}
    for sweep in sweeps:
        checked[sweep.name] = [{"related": r, "constrained": c, "value": sweep.value(r, c)}
                               for r, c in _two_axis_points(unseen_points.get(sweep.name, []))]
    checked[pulse.name] = [{"related": s, "value": pulse.value(s)}
                           for s in _one_axis_points(unseen_points.get(pulse.name, []))]
    return ConstraintResult(context.cell.name, context.corner.name, context.corner.vdd, sweeps, pulse, checked,
                            direct, decks_run, bisections)


# Liberty

TIME = 1e-9
DEGRADE_ATTRIBUTE = "violation_delay_degrade_pct"


def constraint_templates(library: Group, result: ConstraintResult) -> dict[str, str]:
    """One lu_table_template a grid, added to the library group; the template's name by table key."""
    names, by_grid = {}, {}
    for sweep in result.tables:
        index = (tuple(sweep.related), tuple(sweep.constrained))
        if index not in by_grid:
            name = f"basalt_constraint_{len(sweep.related)}x{len(sweep.constrained)}_{len(by_grid)}"
            by_grid[index] = name
            library.template("lu_table_template", name, [(VARIABLES[0], sweep.related, TIME),
                                                         (VARIABLES[1], sweep.constrained, TIME)])
        names[sweep.name] = by_grid[index]
    pulse = result.pulse
    name = f"basalt_pulse_{len(pulse.slews)}"
    library.template("lu_table_template", name, [(VARIABLES[0], pulse.slews, TIME)])
    names[pulse.name] = name
    return names


def write_constraints(pin_groups: dict[str, Group], result: ConstraintResult, templates: dict[str, str]) -> None:
    """Setup and hold groups on D against SLEEP_B, and the pulse width group on SLEEP_B."""
    for kind in KINDS:
        timing = pin_groups["D"].group("timing")
        timing.attribute("related_pin", "SLEEP_B", quote=True)
        timing.attribute("timing_type", kind)
        timing.attribute(DEGRADE_ATTRIBUTE, DEGRADE_PCT)
        for edge in EDGES:
            sweep = result.table(kind, edge)
            timing.table(TABLE_NAMES[edge], templates[sweep.name], sweep.related, sweep.constrained, sweep.table(),
                         (TIME, TIME, TIME))
    timing = pin_groups["SLEEP_B"].group("timing")
    timing.attribute("related_pin", "SLEEP_B", quote=True)
    timing.attribute("related_output_pin", "Q", quote=True)
    timing.attribute("timing_type", PULSE)
    timing.attribute(DEGRADE_ATTRIBUTE, DEGRADE_PCT)
    table = timing.group(TABLE_NAMES["rise"], templates[result.pulse.name])
    table.complex("index_1", quoted_list(np.asarray(result.pulse.slews) / TIME))
    table.complex("values", quoted_list(result.pulse.table() / TIME))


# summary and unseen points

def constraint_summary(result: ConstraintResult) -> dict:
    """Every table with its grid, failing ends and reference delays, and the direct runs, in seconds."""
    tables = {}
    for sweep in result.tables:
        points = [[sweep.values[(key(r), key(c))] for c in sweep.constrained] for r in sweep.related]
        tables[sweep.name] = {
            "related": sweep.related, "constrained": sweep.constrained, "rounds": sweep.rounds,
            "values": [[point.value for point in row] for row in points],
            "failing": [[point.failing for point in row] for row in points],
            "reference": [[point.reference for point in row] for row in points]}
    pulse = result.pulse
    tables[pulse.name] = {
        "related": pulse.slews, "rounds": pulse.rounds, "values": [float(v) for v in pulse.table()],
        "by_level": {str(level): {name: [getattr(pulse.values[(level, key(s))], name) for s in pulse.slews]
                                  for name in ("value", "failing", "reference")} for level in (0, 1)}}
    direct = [{"kind": run.kind, "edge": run.edge, "related": run.related, "constrained": run.constrained,
               "found": run.found, "failing": run.failing, "reference": run.reference, "purpose": run.purpose,
               "offset": run.offset, "measured": run.measured} for run in result.direct]
    return {"cell": result.cell, "corner": result.corner, "vdd": result.vdd, "load": LOAD, "steps": STEPS,
            "span": list(SPAN), "resolution": RESOLUTION, "pulse_span": list(PULSE_SPAN),
            "pulse_resolution": PULSE_RESOLUTION, "rail_share": RAIL_SHARE, "degrade_pct": DEGRADE_PCT,
            "decks": result.decks, "bisections": result.bisections, "tables": tables, "direct": direct}


def unseen_results(result: ConstraintResult) -> dict:
    """The simulated unseen points by cell and table key, for the gate."""
    return {result.cell: result.unseen}


def _pin_timings(cell, pin: str, timing_type: str):
    if pin not in cell.pins:
        raise UnseenError(f"{cell.name} has no pin {pin}")
    found = [timing for timing in cell.pins[pin].timings if timing.timing_type == timing_type]
    if len(found) != 1:
        raise UnseenError(f"{cell.name} pin {pin}: {len(found)} {timing_type} groups, expected one")
    return found[0]


def library_tables(library, cell_name: str) -> dict[str, Table]:
    """The latch's constraint tables of a read library, by table key."""
    if cell_name not in library.cells:
        raise UnseenError(f"library has no cell {cell_name}")
    cell = library.cells[cell_name]
    tables = {}
    for kind in KINDS:
        timing = _pin_timings(cell, "D", kind)
        for edge in EDGES:
            table = getattr(timing, TABLE_NAMES[edge])
            if table is None:
                raise UnseenError(f"{cell_name} pin D {kind}: no {TABLE_NAMES[edge]}")
            tables[table_key(kind, edge)] = table
    timing = _pin_timings(cell, "SLEEP_B", PULSE)
    if timing.rise_constraint is None:
        raise UnseenError(f"{cell_name} pin SLEEP_B {PULSE}: no rise_constraint")
    tables[table_key(PULSE, "rise")] = timing.rise_constraint
    return tables


def generate_points(library_path: Path, cell_name: str, seed: int = unseen.SEED,
                    count: int = unseen.PER_TABLE) -> dict:
    """Draw points log-uniformly inside each constraint table's grid, clear of every grid line."""
    from ..liberty.reader import read_liberty

    tables = library_tables(read_liberty(library_path), cell_name)
    generator = np.random.default_rng(seed)
    drawn = {}
    for name in sorted(tables):
        table = tables[name]
        axes = [table.index(variable) for variable in table.variables]
        points = []
        while len(points) < count:
            point = [math.exp(generator.uniform(math.log(axis[0]), math.log(axis[-1]))) for axis in axes]
            if all(unseen._clear_of_lines(value, axis) for value, axis in zip(point, axes)):
                points.append([float(f"{value:.6g}") for value in point])
        drawn[name] = points
    return {"seed": seed, "per_table": count, "units": "seconds", "cells": {cell_name: drawn}}


def load_points(path: Path) -> dict[str, dict[str, list[tuple[float, ...]]]]:
    """The committed constraint points by cell and table key; a missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"constraint point file missing: {path}")
    try:
        data = json.loads(path.read_text())
        per_table = int(data["per_table"])
        points = {}
        for cell, tables in data["cells"].items():
            for name, entries in tables.items():
                kind, _, edge = name.partition("/")
                width = 1 if kind == PULSE else 2
                if kind not in KINDS + (PULSE,) or edge not in EDGES or (kind == PULSE and edge != "rise"):
                    raise ValueError(f"bad table key {name!r}")
                parsed = [tuple(float(value) for value in entry) for entry in entries]
                if len(parsed) != per_table:
                    raise ValueError(f"{cell} {name}: {len(parsed)} points, expected {per_table}")
                for point in parsed:
                    if len(point) != width or not all(math.isfinite(v) and v > 0 for v in point):
                        raise ValueError(f"{cell} {name}: point {list(point)} is not {width} positive slew(s)")
                points.setdefault(cell, {})[name] = parsed
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise UnseenError(f"garbled constraint point file {path}: {error}") from None
    if not points:
        raise UnseenError(f"constraint point file {path} holds no points")
    return points


@dataclass
class ConstraintWorst(grid.AgainstSimulation):
    """The worst unseen point of one constraint table."""
    cell: str
    table: str
    point: tuple[float, ...]
    library: float
    simulated: float


def judge_unseen(library_path: Path, points_path: Path, results_path: Path) -> list[ConstraintWorst]:
    """Worst error of each constraint table of every cell in the point file, at its committed unseen points."""
    from ..liberty.reader import read_liberty

    points = load_points(points_path)
    results = load_results(results_path, "constraint unseen results")
    library = read_liberty(library_path)

    worst = []
    for cell_name in sorted(points):
        tables = library_tables(library, cell_name)
        extra = sorted(set(tables) - set(points[cell_name]))
        if extra:
            raise UnseenError(f"{points_path}: no points for {cell_name} {', '.join(extra)}")
        measured_cell = results.get(cell_name)
        if not isinstance(measured_cell, dict):
            raise UnseenError(f"{results_path}: no results for {cell_name}")
        for name in sorted(points[cell_name]):
            if name not in tables:
                raise UnseenError(f"{library_path} lacks {cell_name} {name}, which {points_path} holds points for")
            measured = measured_cell.get(name)
            if not isinstance(measured, list):
                raise UnseenError(f"{results_path}: no results for {cell_name} {name}")
            worst.append(_table_worst(cell_name, name, tables[name], points[cell_name][name], measured,
                                      (library_path, points_path, results_path)))
    return worst


def _table_worst(cell_name, name, table: Table, wanted, measured, sources) -> ConstraintWorst:
    library_path, points_path, results_path = sources
    axes = [table.index(variable) for variable in table.variables]
    try:
        by_point = {tuple(key(entry[field]) for field in ("related", "constrained")[:len(axes)]): entry
                    for entry in measured}
    except (KeyError, TypeError, ValueError) as error:
        raise UnseenError(f"garbled constraint unseen results {results_path}: {cell_name} {name}: {error}") from None
    rows = []
    for point in wanted:
        if len(point) != len(axes):
            raise UnseenError(f"{points_path}: {cell_name} {name}: point {list(point)} does not fit a table over "
                              f"{', '.join(table.variables)}")
        entry = by_point.get(tuple(key(value) for value in point))
        shown = ", ".join(f"{value * 1e12:.4g} ps" for value in point)
        if entry is None:
            raise UnseenError(f"{results_path}: {cell_name} {name}: point ({shown}) was not simulated")
        if not all(unseen._clear_of_lines(value, axis) for value, axis in zip(point, axes)):
            raise UnseenError(f"{points_path}: {cell_name} {name}: point ({shown}) is on or outside the grid of "
                              f"{library_path}, so the fit has seen it; regenerate the point list")
        try:
            simulated = float(entry["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise UnseenError(f"garbled constraint unseen results {results_path}: {cell_name} {name}: "
                              f"{error}") from None
        if not math.isfinite(simulated):
            raise UnseenError(f"garbled constraint unseen results {results_path}: {cell_name} {name}: "
                              f"value {simulated}")
        value = table.lookup(dict(zip(table.variables, point)))
        rows.append(ConstraintWorst(cell_name, name, tuple(point), float(value), simulated))
    return worst_of(rows, f"{points_path} {cell_name} {name}")


def unseen_report(rows: list[ConstraintWorst]) -> str:
    lines = [f"{'cell':42} {'table':24} {'SLEEP_B ps':>10} {'D ps':>8} {'lib ps':>9} {'spice ps':>9} "
             f"{'error ps':>8} {'bound ps':>8}  verdict"]
    for row in rows:
        constrained = f"{row.point[1] * 1e12:8.2f}" if len(row.point) > 1 else f"{'':8}"
        lines.append(f"{row.cell:42} {row.table:24} {row.point[0] * 1e12:10.2f} {constrained} "
                     f"{row.library * 1e12:9.2f} {row.simulated * 1e12:9.2f} {row.error * 1e12:8.3f} "
                     f"{row.bound * 1e12:8.3f}  {'pass' if row.passed else 'FAIL'}")
    failed = sum(not row.passed for row in rows)
    lines.append(f"constraint unseen points: {len(rows) - failed} of {len(rows)} tables within 5% or 2 ps")
    return "\n".join(lines)


# second definition

# the direct run's edges are placed to 9 digits and read back from their crossings
OFFSET_TOLERANCE = 0.05e-12
REFERENCE_TOLERANCE = 0.01
EXPECTED = {"found": True, "bound_short": False, "share_short": False}


@dataclass
class DirectRow:
    """One table's found value against its direct runs at one grid point."""
    table: str
    related: float
    constrained: float
    found: float
    reference: float
    runs: dict[str, dict]
    problems: list[str]

    @property
    def passed(self) -> bool:
        return not self.problems


def second_definition_rows(summary: dict | None, source: Path | str = "summary") -> list[DirectRow]:
    """Each table's found value, which must work in a plain transient, and the offsets short of it by the bound and
    by SHORT_SHARE of its size, which must be disturbed; edges and reference delay read back from the runs."""
    if not isinstance(summary, dict):
        raise ConstraintError(f"{source}: no constraint summary")
    try:
        vdd = float(summary["vdd"])
        entries = summary["direct"]
        grouped: dict[str, list[dict]] = {}
        for entry in entries:
            grouped.setdefault(table_key(entry["kind"], entry["edge"]), []).append(entry)
    except (KeyError, TypeError, ValueError) as error:
        raise ConstraintError(f"{source}: garbled constraint summary ({error})") from None
    wanted = {table_key(kind, edge) for kind in KINDS for edge in EDGES}
    if set(grouped) != wanted:
        missing = ", ".join(sorted(wanted - set(grouped))) or "none"
        raise ConstraintError(f"{source}: direct runs for {', '.join(sorted(grouped)) or 'no table'}; "
                              f"missing {missing}")

    rows = []
    for name in sorted(grouped):
        try:
            rows.append(_direct_row(name, grouped[name], vdd))
        except (KeyError, TypeError, ValueError) as error:
            raise ConstraintError(f"{source}: {name}: garbled direct run ({error})") from None
    return rows


def _direct_row(name: str, entries: list[dict], vdd: float) -> DirectRow:
    by_purpose = {entry["purpose"]: entry for entry in entries}
    if sorted(by_purpose) != sorted(DIRECT_PURPOSES) or len(entries) != len(DIRECT_PURPOSES):
        raise ValueError(f"runs {sorted(e['purpose'] for e in entries)}, expected {sorted(DIRECT_PURPOSES)}")
    first = by_purpose["found"]
    found, reference = float(first["found"]), float(first["reference"])
    problems, runs = [], {}
    for purpose in DIRECT_PURPOSES:
        entry = by_purpose[purpose]
        run = DirectRun(entry["kind"], entry["edge"], float(entry["related"]), float(entry["constrained"]),
                        float(entry["found"]), float(entry["failing"]), float(entry["reference"]), purpose,
                        float(entry["offset"]), {k: float(v) for k, v in entry["measured"].items()})
        late, settled, peak = (run.progress(field, vdd) for field in ("direct_late", "direct_settled", "direct_peak"))
        if not all(math.isfinite(value) for value in (late, settled, peak, run.measured_offset)):
            raise ValueError(f"{purpose}: a measurement is not a number")
        verdict = works(run.kind, late, settled, peak)
        direct_reference = run.measured["direct_reference"]
        runs[purpose] = {"offset": run.offset, "measured_offset": run.measured_offset, "late": late,
                         "settled": settled, "peak": peak, "works": verdict, "reference": direct_reference}
        if verdict != EXPECTED[purpose]:
            problems.append(f"{purpose} at {run.offset * 1e12:.3f} ps "
                            f"{'works' if verdict else 'is disturbed'}, expected "
                            f"{'to work' if EXPECTED[purpose] else 'to be disturbed'}")
        if abs(run.measured_offset - run.offset) > OFFSET_TOLERANCE:
            problems.append(f"{purpose}: edges {run.measured_offset * 1e12:.3f} ps apart, placed "
                            f"{run.offset * 1e12:.3f} ps apart")
        if abs(direct_reference - reference) > REFERENCE_TOLERANCE * abs(reference):
            problems.append(f"{purpose}: reference delay {direct_reference * 1e12:.3f} ps against the bisection's "
                            f"{reference * 1e12:.3f} ps")
    return DirectRow(name, float(first["related"]), float(first["constrained"]), found, reference, runs, problems)


def second_definition_report(rows: list[DirectRow]) -> str:
    lines = [f"{'table':22} {'SLEEP_B ps':>10} {'D ps':>7} {'run':12} {'offset ps':>10} {'read ps':>10} "
             f"{'late':>6} {'settled':>7} {'peak':>6} {'ref ps':>8}  verdict"]
    for row in rows:
        for purpose in DIRECT_PURPOSES:
            run = row.runs[purpose]
            lines.append(f"{row.table:22} {row.related * 1e12:10.2f} {row.constrained * 1e12:7.2f} {purpose:12} "
                         f"{run['offset'] * 1e12:10.3f} {run['measured_offset'] * 1e12:10.3f} {run['late']:6.3f} "
                         f"{run['settled']:7.3f} {run['peak']:6.3f} {run['reference'] * 1e12:8.2f}  "
                         f"{'works' if run['works'] else 'disturbed'}")
        for problem in row.problems:
            lines.append(f"  FAIL {row.table}: {problem}")
    failed = sum(not row.passed for row in rows)
    lines.append(f"constraint second definition: {len(rows) - failed} of {len(rows)} tables agree within 5% or 2 ps")
    return "\n".join(lines)
