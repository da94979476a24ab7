import itertools
import math
import re
from concurrent.futures import Executor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BasaltError, ConfigError, SpiceError
from ..liberty.writer import Group, quoted_list
from ..spice.deck import render, spice_number
from ..spice.runner import Deck, run_all
from . import grid
from .cells import GROUND_PINS, CellSpec
from .checks import summary_cells
from .decks import DeckContext, ramp_of, time_step

# Every supply at the rail is counted, the n-well too, because in some states most of the leakage flows from VPB
# (isobufsrc_4 with A and SLEEP low: 10.8 of 11.0 pW). The ground pins deliver no energy.
RAILS = ("KAPWR", "VPB", "VPWR")
POINTS = 5
SECOND_POINT = 2
FINE_SHARE = 1e-3
START = 100e-12
EDGE = 20e-12
SETTLE = 8.0
SETTLE_MARGIN = 200e-12
SECOND_SETTLE = 3.0
TAIL_SHARE = 0.1
LEVEL_BOUND = 0.1
SETTLED_BOUND = 0.02
GMIN_BOUND = 0.01
RETURN_BOUND = 0.01
SECOND_BOUND = 0.10
TIME, CAP, ENERGY, LEAKAGE = 1e-9, 1e-12, 1e-12, 1e-9
TEMPLATE_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
TABLES = ("rise_power", "fall_power")


# states and edges

def when(levels) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def next_output(spec: CellSpec, levels: dict[str, int], previous: int) -> int:
    if spec.latch:
        data, enable, _ = spec.latch
        return levels[data] if levels[enable] else previous
    return spec.evaluate(levels)


def consistent(spec: CellSpec, levels: dict[str, int], output: int) -> bool:
    return next_output(spec, levels, output) == output


@dataclass(frozen=True)
class LeakageState:
    """Levels of the inputs, and of the latch's output, which it stores."""
    levels: tuple[tuple[str, int], ...]

    @property
    def when(self) -> str:
        return when(self.levels)


def leakage_states(spec: CellSpec) -> list[LeakageState]:
    states = []
    for values in itertools.product((0, 1), repeat=len(spec.inputs)):
        levels = dict(zip(spec.inputs, values))
        if spec.latch is None:
            states.append(LeakageState(tuple(levels.items())))
            continue
        for output in (0, 1):
            if consistent(spec, levels, output):
                states.append(LeakageState(tuple(levels.items()) + ((spec.output, output),)))
    return states


def state_of(spec: CellSpec, levels: dict[str, int], output: int) -> LeakageState:
    if not consistent(spec, levels, output):
        raise BasaltError(f"{spec.name}: {spec.output}={output} cannot hold with {when(levels.items())}")
    ordered = tuple((pin, levels[pin]) for pin in spec.inputs)
    if spec.latch is not None:
        ordered += ((spec.output, output),)
    return LeakageState(ordered)


def second_state(spec: CellSpec) -> LeakageState:
    """The state held against the return current: every input high, or the closed latch holding Q low with D low,
    which an operating point without the node set settles at Q high."""
    if spec.latch is not None:
        data, enable, _ = spec.latch
        return state_of(spec, {data: 0, enable: 0}, 0)
    levels = {pin: 1 for pin in spec.inputs}
    return state_of(spec, levels, spec.evaluate(levels))


@dataclass(frozen=True)
class Edge:
    """One input edge with the other inputs held, and the output before and after it."""
    pin: str
    in_edge: str
    side: tuple[tuple[str, int], ...]
    initial: int
    final: int

    @property
    def out_edge(self) -> str | None:
        if self.initial == self.final:
            return None
        return "rise" if self.final else "fall"

    def levels(self, after: bool) -> dict[str, int]:
        level = int((self.in_edge == "rise") == after)
        return {**dict(self.side), self.pin: level}

    def states(self, spec: CellSpec) -> tuple[LeakageState, LeakageState]:
        return state_of(spec, self.levels(False), self.initial), state_of(spec, self.levels(True), self.final)


@dataclass(frozen=True)
class PowerGroup:
    """One internal_power group: on the output with its related pin, or on an input that switches alone."""
    pin: str
    related: str | None
    when: str | None
    rise: Edge
    fall: Edge

    @property
    def key(self) -> str:
        return f"{self.pin}/{self.related or '-'}/{self.when or '-'}"

    @property
    def on_output(self) -> bool:
        return self.related is not None

    def edges(self) -> tuple[tuple[str, Edge], ...]:
        return (("rise_power", self.rise), ("fall_power", self.fall))


def _checked(spec: CellSpec, edge: Edge) -> Edge:
    if not consistent(spec, edge.levels(False), edge.initial) or \
            next_output(spec, edge.levels(True), edge.initial) != edge.final:
        raise BasaltError(f"{spec.name}: {edge.pin} {edge.in_edge} with {when(edge.side) or 'nothing held'} does "
                          f"not take {spec.output} from {edge.initial} to {edge.final}")
    return edge


def output_groups(spec: CellSpec) -> list[PowerGroup]:
    """One group for each timing group of the output, its rise_power and fall_power by the output's edge."""
    arcs_of: dict[tuple, list] = {}
    for arc in spec.arcs:
        arcs_of.setdefault(arc.group(), []).append(arc)
    groups = []
    for (related, output, _), arcs in arcs_of.items():
        edges = {}
        for arc in arcs:
            for in_edge in arc.input_edges():
                out_edge = arc.output_edge(in_edge)
                initial = arc.initial if arc.initial is not None else int(out_edge == "fall")
                edge = _checked(spec, Edge(related, in_edge, arc.side, initial, 1 - initial))
                if out_edge in edges:
                    raise BasaltError(f"{spec.name}: two {related} edges make {output} {out_edge}")
                edges[out_edge] = edge
        if sorted(edges) != ["fall", "rise"]:
            raise BasaltError(f"{spec.name}: {related} to {output} lacks an output edge ({sorted(edges)})")
        sides = {arc.side for arc in arcs}
        condition = when(next(iter(sides))) if len(sides) == 1 and next(iter(sides)) else None
        groups.append(PowerGroup(output, related, condition, edges["rise"], edges["fall"]))
    return groups


def input_groups(spec: CellSpec) -> list[PowerGroup]:
    """Each input in every state where it switches and the output does not, both edges in the same state."""
    groups = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            outputs = (0, 1) if spec.latch is not None else (spec.evaluate({**dict(side), pin: 0}),)
            for output in outputs:
                edges = [Edge(pin, in_edge, side, output, output) for in_edge in ("rise", "fall")]
                if not all(consistent(spec, edge.levels(False), output)
                           and next_output(spec, edge.levels(True), output) == output for edge in edges):
                    continue
                levels = side + (((spec.output, output),) if spec.latch is not None else ())
                groups.append(PowerGroup(pin, None, when(levels), *edges))
    return groups


def power_groups(spec: CellSpec) -> list[PowerGroup]:
    return output_groups(spec) + input_groups(spec)


# decks

def with_gmin(options: str, value: float) -> str:
    if not re.search(r"\bgmin\s*=", options, re.IGNORECASE):
        raise ConfigError(f"spice options {options!r} set no gmin")
    return re.sub(r"\bgmin\s*=\s*\S+", f"gmin={spice_number(value)}", options, flags=re.IGNORECASE)


def power_slews() -> list[float]:
    return grid.log_grid(grid.SLEW_MIN, grid.SLEW_MAX, POINTS)


def power_loads(max_capacitance: float) -> list[float]:
    return grid.log_grid(grid.LOAD_MIN, max_capacitance, POINTS)


def expected_edge(load: float, max_capacitance: float) -> float:
    """Output edge for step and window: max_capacitance gives max_transition at the fastest input."""
    return EDGE + grid.MAX_TRANSITION * load / max_capacitance


def window(slew: float, load: float, max_capacitance: float, settle: float = SETTLE,
           derate: float = 1.0) -> tuple[float, float, float]:
    """Step, end of the window and start of its last tenth, for an edge that starts at START."""
    edge = expected_edge(load, max_capacitance)
    step = time_step(slew, edge)[0]
    stop = START + ramp_of(slew, derate) + settle * edge + SETTLE_MARGIN
    return step, stop, stop - TAIL_SHARE * (stop - START)


def rails(context: DeckContext) -> list[str]:
    return [port for port in context.ports if port in RAILS]


def _supplied(context: DeckContext, tag: str, only: str | None = None) -> str:
    vdd = spice_number(context.corner.vdd)
    terms = [f"{vdd} * i(v{rail.lower()}_{tag})" for rail in rails(context) if only in (None, rail)]
    return f"-({' + '.join(terms)})"


def _instance_supplies(context: DeckContext, tag: str, side: dict[str, int], moving: str | None) -> str:
    """Every port of one instance renamed with its tag, supplies and side inputs on their own sources."""
    vdd = context.corner.vdd
    lines = []
    for port in context.ports:
        if port in GROUND_PINS:
            lines.append(f"v{port.lower()}_{tag} {port}_{tag} 0 {spice_number(GROUND_PINS[port])}")
        elif port in RAILS:
            lines.append(f"v{port.lower()}_{tag} {port}_{tag} 0 {spice_number(vdd)}")
        elif port in side:
            lines.append(f"vside_{port.lower()}_{tag} {port}_{tag} 0 {spice_number(vdd * side[port])}")
        elif port != moving and port != context.cell.output:
            raise BasaltError(f"{context.cell.name}: port {port} is neither a supply, an input nor the output")
    return "\n".join(lines)


def _ports(context: DeckContext, tag: str) -> str:
    return context.instance_ports({port: f"{port}_{tag}" for port in context.ports})


def _nodeset(context: DeckContext, tag: str, output: int) -> str:
    if context.cell.latch is None:
        return ""
    storage = context.cell.latch[2]
    return f".nodeset v(x{tag}.{storage})={spice_number(context.corner.vdd * (1 - output))}"


def _common(context: DeckContext, options: str) -> dict:
    return {"cell": context.cell.name, "corner": context.corner.name, "models": context.models,
            "netlist": context.netlist, "options": options, "temp": spice_number(context.corner.temp)}


def _gmin_of(options: str) -> str:
    match = re.search(r"\bgmin\s*=\s*(\S+)", options, re.IGNORECASE)
    return match.group(1) if match else "default"


def _state(context: DeckContext, tag: str, state: LeakageState) -> str:
    levels = dict(state.levels)
    output = levels.pop(context.cell.output, 0)
    return render("leakage_state.sp", tag=tag, when=state.when, supplies=_instance_supplies(context, tag, levels, None),
                  ports=_ports(context, tag), cell=context.cell.name, nodeset=_nodeset(context, tag, output))


def leakage_deck(context: DeckContext, states: list[LeakageState], options: str, label: str) -> Deck:
    """One operating point with an instance for each state."""
    spec = context.cell
    blocks, measures, expects = [], [], []
    for index, state in enumerate(states):
        tag = f"s{index}"
        blocks.append(_state(context, tag, state))
        measures.append(render("leakage_measure.sp", tag=tag, supplied=_supplied(context, tag), output=spec.output))
        expects += [f"{tag}_leakage", f"{tag}_output"]
    text = render("leakage.sp", **_common(context, options), gmin=_gmin_of(options), states="\n".join(blocks),
                  measures="\n".join(measures))
    return Deck(f"{spec.name}_leakage_{label}", text, tuple(expects))


def leakage_return_deck(context: DeckContext, state: LeakageState, options: str) -> Deck:
    """One state alone, its leakage read from the current into the ground pins."""
    spec = context.cell
    tag = "dut"
    returns = " + ".join(f"i(v{port.lower()}_{tag})" for port in context.ports if port in GROUND_PINS)
    text = render("leakage_return.sp", **_common(context, options), gmin=_gmin_of(options), when=state.when,
                  state=_state(context, tag, state), returns=returns, rail=spice_number(context.corner.vdd),
                  output=spec.output, tag=tag)
    return Deck(f"{spec.name}_leakage_return", text, ("returned", "output"))


def _instance(context: DeckContext, template: str, tag: str, edge: Edge, load: str, label: str) -> str:
    vdd = context.corner.vdd
    start, end = (0.0, vdd) if edge.in_edge == "rise" else (vdd, 0.0)
    return render(template, tag=tag, label=label, supplies=_instance_supplies(context, tag, dict(edge.side), edge.pin),
                  pin=edge.pin, v_start=spice_number(start), v_end=spice_number(end), t0=spice_number(START),
                  ports=_ports(context, tag), cell=context.cell.name, output=context.cell.output, load=load,
                  nodeset=_nodeset(context, tag, edge.initial))


def _label(group: PowerGroup, table: str) -> str:
    held = f" with {group.when}" if group.when else ""
    return f"{group.pin} {table} from {group.related or group.pin}{held}"


@dataclass(frozen=True)
class EnergyPoint:
    """One simulated slew and load of the energy decks, with the window its deck used."""
    slew: float
    load: float
    tag: str
    step: float
    stop: float
    tail: float


def energy_points(slews: list[float], loads: list[float], max_capacitance: float,
                  derate: float = 1.0) -> list[EnergyPoint]:
    points = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            step, stop, tail = window(slew, load, max_capacitance, derate=derate)
            points.append(EnergyPoint(slew, load, f"p{i}_{j}", float(spice_number(step)), float(spice_number(stop)),
                                      float(spice_number(tail))))
    return points


def energy_deck(context: DeckContext, instances: list[tuple[str, Edge, str, str]], points: list[EnergyPoint],
                options: str, name: str, title: str) -> Deck:
    """Each point one transient over every instance; an instance is (tag, edge, load, label)."""
    blocks = [_instance(context, "power_instance.sp", tag, edge, load, label) for tag, edge, load, label in instances]
    point_blocks, expects = [], []
    for point in points:
        measures = []
        for tag, _, _, _ in instances:
            measure = f"{point.tag}_{tag}"
            measures.append(render("power_measure.sp", measure=measure, supplied=_supplied(context, tag),
                                   t0=spice_number(START), stop=spice_number(point.stop),
                                   tail=spice_number(point.tail), output=context.cell.output, tag=tag))
            expects += [f"{measure}_{part}" for part in ("energy", "before", "after")]
        point_blocks.append(render("power_point.sp", ramp=spice_number(ramp_of(point.slew, context.derate)),
                                   load=spice_number(point.load), step=spice_number(point.step),
                                   stop=spice_number(point.stop), measures="\n".join(measures)))
    text = render("power.sp", **_common(context, options), title=title, instances="\n".join(blocks),
                  points="\n".join(point_blocks))
    return Deck(name, text, tuple(expects))


@dataclass(frozen=True)
class SecondProbe:
    """One edge of one group in the long-window deck."""
    group: PowerGroup
    table: str
    tag: str
    load: float


def second_deck(context: DeckContext, probes: list[SecondProbe], slew: float, max_capacitance: float,
                options: str) -> tuple[Deck, float]:
    """Every probe of a cell in one transient, each window three times the first one's settling, at half the step.

    Returns the deck and its stop time.
    """
    steps, stops = [], []
    for probe in probes:
        step, stop, _ = window(slew, probe.load, max_capacitance, SETTLE * SECOND_SETTLE, context.derate)
        steps.append(step)
        stops.append(stop)
    step, stop = 0.5 * min(steps), max(stops)
    step, stop = float(spice_number(step)), float(spice_number(stop))
    blocks, measures, expects = [], [], []
    for probe in probes:
        edge = dict(probe.group.edges())[probe.table]
        blocks.append(_instance(context, "power_second_instance.sp", probe.tag, edge, spice_number(probe.load),
                                _label(probe.group, probe.table)))
        rail_lines = [render("power_second_rail.sp", tag=probe.tag, rail=rail.lower(),
                             supplied=_supplied(context, probe.tag, rail), t0=spice_number(START),
                             stop=spice_number(stop)) for rail in rails(context)]
        measures.append(render("power_second_measure.sp", tag=probe.tag, supplied=_supplied(context, probe.tag),
                               t0=spice_number(START), stop=spice_number(stop), rails="\n".join(rail_lines)))
        expects += [f"{probe.tag}_{part}" for part in ("rest", "supply", "load")]
        expects += [f"{probe.tag}_{rail.lower()}" for rail in rails(context)]
    text = render("power_second.sp", **_common(context, options), ramp=spice_number(ramp_of(slew, context.derate)),
                  instances="\n".join(blocks), step=spice_number(step), stop=spice_number(stop),
                  measures="\n".join(measures))
    return Deck(f"{context.cell.name}_power_second", text, tuple(expects)), stop


# arithmetic

def leakage_values(spec: CellSpec, states: list[LeakageState], measured: dict[str, float], vdd: float,
                   deck: str) -> list[float]:
    """Each state's leakage, after its output is found at the level the state gives it."""
    values = []
    for index, state in enumerate(states):
        tag = f"s{index}"
        levels = dict(state.levels)
        output = levels.pop(spec.output, None)
        if output is None:
            output = spec.evaluate(levels)
        level = measured[f"{tag}_output"]
        if abs(level - output * vdd) > LEVEL_BOUND * vdd:
            raise SpiceError(f"deck {deck}: {spec.name} {state.when}: {spec.output} at {level:.4g} V, not at "
                             f"{output * vdd:g} V")
        power = measured[f"{tag}_leakage"]
        if not (math.isfinite(power) and power > 0):
            raise SpiceError(f"deck {deck}: {spec.name} {state.when}: leakage {power!r} W is not positive")
        values.append(power)
    return values


def edge_energy(supplied: float, vdd: float, load: float, edge: Edge, leakage_before: float, leakage_after: float,
                slew: float, stop: float, derate: float = 1.0) -> float:
    """Energy from the supplies over the window, less the leakage of the state before the input's 50% crossing and
    of the state after it, less the load's C V^2 where the supplies charge it."""
    middle = START + 0.5 * ramp_of(slew, derate)
    energy = supplied - leakage_before * (middle - START) - leakage_after * (stop - middle)
    if edge.out_edge == "rise":
        energy -= load * vdd * vdd
    return energy


def check_edge(measured: dict[str, float], name: str, edge: Edge, vdd: float, what: str) -> None:
    """The output starts where the edge takes it from and has settled where it takes it to by the window's end."""
    before, after = measured[f"{name}_before"], measured[f"{name}_after"]
    if abs(before - edge.initial * vdd) > LEVEL_BOUND * vdd:
        raise SpiceError(f"{what}: output starts at {before:.4g} V, not at {edge.initial * vdd:g} V")
    if abs(after - edge.final * vdd) > SETTLED_BOUND * vdd:
        raise SpiceError(f"{what}: output ends at {after:.4g} V, not within {100 * SETTLED_BOUND:g}% of "
                         f"{edge.final * vdd:g} V")


def second_energy(measured: dict[str, float], tag: str, vdd: float, stop: float) -> float:
    """Energy over the long window, less the steady power before the edge over the whole window, less the charge
    into the load times the rail where the supplies charged it."""
    steady = measured[f"{tag}_rest"] / START
    charged = max(0.0, measured[f"{tag}_load"]) * vdd
    return measured[f"{tag}_supply"] - steady * (stop - START) - charged


# the run

@dataclass
class PowerResult:
    spec: CellSpec
    vdd: float
    gmin: float
    fine_gmin: float
    slews: list[float]
    loads: list[float]
    states: list[LeakageState]
    leakage: list[float]
    leakage_fine: list[float]
    groups: list[PowerGroup]
    tables: dict[str, dict[str, list]]
    leakage_second: dict
    energy_second: list[dict] = field(default_factory=list)

    @property
    def cell_leakage(self) -> float:
        return float(np.mean(self.leakage))


class _CellPlan:
    """Every deck of one cell and the reading of their results."""

    def __init__(self, context: DeckContext, max_capacitance: float, gmin: float):
        self.context = context
        self.spec = spec = context.cell
        self.vdd = context.corner.vdd
        self.max_capacitance = max_capacitance
        self.gmin, self.fine_gmin = gmin, gmin * FINE_SHARE
        self.options = with_gmin(context.options, gmin)
        self.slews, self.loads = power_slews(), power_loads(max_capacitance)
        self.states = leakage_states(spec)
        self.groups = power_groups(spec)
        self.points = energy_points(self.slews, self.loads, max_capacitance, context.derate)
        self.input_points = energy_points(self.slews, [grid.LOAD_MIN], max_capacitance, context.derate)
        self.return_state = second_state(spec)

        # leakage at gmin and at a thousandth of it, and one state by its return current
        self.decks = [leakage_deck(context, self.states, self.options, "gmin"),
                      leakage_deck(context, self.states, with_gmin(context.options, self.fine_gmin), "fine"),
                      leakage_return_deck(context, self.return_state, self.options)]
        # output groups, a deck an edge
        self.energy = []
        for number, group in enumerate(self.groups):
            if not group.on_output:
                continue
            for table, edge in group.edges():
                tag = f"o{number}{table[0]}"
                instance = (tag, edge, "'load'", _label(group, table))
                self.decks.append(energy_deck(context, [instance], self.points, self.options,
                                              f"{spec.name}_{group.related}_{table}", _label(group, table)))
                self.energy.append((group, table, tag))
        # Input groups, all in one deck, each output at the grid's lightest load: it does not move, so the load
        # hardly matters.
        inputs = [group for group in self.groups if not group.on_output]
        if inputs:
            instances = []
            for number, group in enumerate(inputs):
                for table, edge in group.edges():
                    tag = f"g{number}{table[0]}"
                    instances.append((tag, edge, spice_number(grid.LOAD_MIN), _label(group, table)))
                    self.energy.append((group, table, tag))
            self.decks.append(energy_deck(context, instances, self.input_points, self.options,
                                          f"{spec.name}_input_power", "inputs that switch alone"))

        # long windows
        self.probes = []
        for number, group in enumerate(self.groups):
            load = self.loads[SECOND_POINT] if group.on_output else grid.LOAD_MIN
            for table, _ in group.edges():
                self.probes.append(SecondProbe(group, table, f"q{number}{table[0]}", load))
        self.second_slew = self.slews[SECOND_POINT]
        deck, self.second_stop = second_deck(context, self.probes, self.second_slew, max_capacitance, self.options)
        self.decks.append(deck)

    def read(self, results: list[dict[str, float]]) -> PowerResult:
        spec, vdd = self.spec, self.vdd
        names = [deck.name for deck in self.decks]
        coarse, fine, returned = results[0], results[1], results[2]
        leakage = leakage_values(spec, self.states, coarse, vdd, names[0])
        leakage_fine = leakage_values(spec, self.states, fine, vdd, names[1])
        by_state = dict(zip(self.states, leakage))

        # the state against its return current
        level = returned["output"]
        levels = dict(self.return_state.levels)
        expected = levels[spec.output] if spec.output in levels else spec.evaluate(levels)
        if abs(level - expected * vdd) > LEVEL_BOUND * vdd:
            raise SpiceError(f"deck {names[2]}: {spec.output} at {level:.4g} V, not at {expected * vdd:g} V")
        leakage_second = {"when": self.return_state.when, "power": by_state[self.return_state],
                          "returned": returned["returned"]}

        # tables
        merged: dict[str, float] = {}
        for result in results[3:-1]:
            merged.update(result)
        tables: dict[str, dict[str, list]] = {}
        for group, table, tag in self.energy:
            edge = dict(group.edges())[table]
            before, after = (by_state[state] for state in edge.states(spec))
            points = self.points if group.on_output else self.input_points
            values = []
            for point in points:
                name = f"{point.tag}_{tag}"
                check_edge(merged, name, edge, vdd, f"{spec.name} {_label(group, table)} at "
                                                    f"{point.slew * 1e12:.4g} ps and {point.load * 1e15:.4g} fF")
                values.append(edge_energy(merged[f"{name}_energy"], vdd, point.load, edge, before, after,
                                          point.slew, point.stop, self.context.derate))
            shape = (len(self.slews), len(self.loads)) if group.on_output else (len(self.slews),)
            tables.setdefault(group.key, {})[table] = np.array(values).reshape(shape).tolist()

        # long windows
        second = results[-1]
        energy_second = []
        for probe in self.probes:
            edge = dict(probe.group.edges())[probe.table]
            energy_second.append({
                "group": probe.group.key, "table": probe.table, "slew": self.second_slew, "load": probe.load,
                "second": second_energy(second, probe.tag, vdd, self.second_stop),
                "rails": {rail: second[f"{probe.tag}_{rail.lower()}"] for rail in rails(self.context)},
                "load_charge": second[f"{probe.tag}_load"], "out_edge": edge.out_edge})
        return PowerResult(spec, vdd, self.gmin, self.fine_gmin, self.slews, self.loads, self.states, leakage,
                           leakage_fine, self.groups, tables, leakage_second, energy_second)


def characterise_power(contexts: list[DeckContext], max_capacitance: dict[str, float], executor: Executor | None,
                       gmin: float) -> dict[str, PowerResult]:
    """Leakage of every state at gmin and at a thousandth of it, internal energy of every output and input group,
    and their second definitions, in one batch."""
    plans = [_CellPlan(context, max_capacitance[context.cell.name], gmin) for context in contexts]
    results = run_all([deck for plan in plans for deck in plan.decks], executor, "power")
    found, cursor = {}, 0
    for plan in plans:
        found[plan.spec.name] = plan.read(results[cursor:cursor + len(plan.decks)])
        cursor += len(plan.decks)
    return found


def characterise_leakage(contexts: list[DeckContext], executor: Executor | None, gmin: float) -> dict[str, dict]:
    """Only the leakage of every state at gmin and at a thousandth of it, as in the summary's power section."""
    decks, plans = [], []
    for context in contexts:
        states = leakage_states(context.cell)
        decks += [leakage_deck(context, states, with_gmin(context.options, gmin), "gmin"),
                  leakage_deck(context, states, with_gmin(context.options, gmin * FINE_SHARE), "fine")]
        plans.append((context, states))
    results = run_all(decks, executor, "leakage")
    found = {}
    for index, (context, states) in enumerate(plans):
        vdd = context.corner.vdd
        coarse = leakage_values(context.cell, states, results[2 * index], vdd, decks[2 * index].name)
        fine = leakage_values(context.cell, states, results[2 * index + 1], vdd, decks[2 * index + 1].name)
        found[context.cell.name] = {"gmin": gmin, "fine_gmin": gmin * FINE_SHARE, "leakage": [
            {"when": state.when, "power": power, "fine": other} for state, power, other in zip(states, coarse, fine)]}
    return found


# summary

def power_summary(result: PowerResult) -> dict:
    groups = []
    for group in result.groups:
        groups.append({"key": group.key, "pin": group.pin, "related": group.related, "when": group.when,
                       **{table: result.tables[group.key][table] for table in TABLES}})
    return {
        "vdd": result.vdd, "gmin": result.gmin, "fine_gmin": result.fine_gmin,
        "slews": result.slews, "loads": result.loads,
        "leakage": [{"when": state.when, "power": power, "fine": fine}
                    for state, power, fine in zip(result.states, result.leakage, result.leakage_fine)],
        "cell_leakage_power": result.cell_leakage,
        "leakage_second": result.leakage_second,
        "groups": groups,
        "energy_second": result.energy_second,
    }


# Liberty

def power_templates(library: Group, results) -> dict:
    """One power_lut_template a grid: slew by load for the output groups, slew alone for the input groups."""
    results = list(results.values()) if isinstance(results, dict) else list(results)
    templates: dict[tuple, str] = {}
    for result in results:
        for key in ((tuple(result.slews), tuple(result.loads)), (tuple(result.slews),)):
            if key in templates:
                continue
            shape = "x".join(str(len(axis)) for axis in key)
            name = f"basalt_power_{shape}_{len(templates)}"
            templates[key] = name
            library.template("power_lut_template", name, list(zip(TEMPLATE_VARIABLES, key, (TIME, CAP))))
    return templates


def write_power(cell: Group, pins: dict[str, Group], result: PowerResult, templates: dict) -> None:
    """leakage_power of every state, cell_leakage_power, and the internal_power groups of the output and inputs."""
    for state, power in zip(result.states, result.leakage):
        group = cell.group("leakage_power")
        group.attribute("value", power / LEAKAGE)
        group.attribute("when", state.when, quote=True)
    cell.attribute("cell_leakage_power", result.cell_leakage / LEAKAGE)

    for group in result.groups:
        if group.pin not in pins:
            raise BasaltError(f"{result.spec.name}: no pin group {group.pin} for its internal_power")
        power = pins[group.pin].group("internal_power")
        if group.related:
            power.attribute("related_pin", group.related, quote=True)
        if group.when:
            power.attribute("when", group.when, quote=True)
        for table in TABLES:
            values = result.tables[group.key][table]
            if group.on_output:
                template = templates[(tuple(result.slews), tuple(result.loads))]
                power.table(table, template, result.slews, result.loads, values, (TIME, CAP, ENERGY))
            else:
                template = templates[(tuple(result.slews),)]
                lookup = power.group(table, template)
                lookup.complex("index_1", quoted_list(np.asarray(result.slews) / TIME))
                lookup.complex("values", quoted_list(np.asarray(values) / ENERGY))


# the check

@dataclass
class PowerRow:
    """One figure against its second definition: `kind` is gmin (against a thousandth of it), return (against the
    current into the ground pins) or energy (against the longer window)."""
    cell: str
    kind: str
    name: str
    first: float
    second: float
    bound: float

    @property
    def error(self) -> float:
        if self.second == 0:
            return math.inf
        return abs(self.first - self.second) / abs(self.second)

    @property
    def passed(self) -> bool:
        return self.error <= self.bound

    @property
    def key(self) -> str:
        """Its key on the pending list."""
        return f"power:{self.kind}:{self.cell}/{self.name.replace(' ', '/')}"


KINDS = {"gmin": GMIN_BOUND, "return": RETURN_BOUND, "energy": SECOND_BOUND}


def _finite(value, what: str) -> float:
    if isinstance(value, bool):
        raise ValueError(f"{what} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def leakage_rows(cell: str, power: dict) -> list[PowerRow]:
    """Each state at gmin against a thousandth of it."""
    states = power["leakage"]
    if not isinstance(states, list) or not states:
        raise ValueError("no leakage states")
    rows = []
    for state in states:
        label = f"leakage {state['when']}"
        first, fine = _finite(state["power"], label), _finite(state["fine"], f"{label} at the fine gmin")
        if first <= 0 or fine <= 0:
            raise ValueError(f"{label} is not positive")
        rows.append(PowerRow(cell, "gmin", label, first, fine, GMIN_BOUND))
    return rows


def _table_value(group: dict, table: str, slews: list[float], loads: list[float], slew: float, load: float) -> float:
    def index(axis, value, what):
        matches = [i for i, entry in enumerate(axis) if math.isclose(entry, value, rel_tol=1e-6)]
        if not matches:
            raise ValueError(f"{group['key']} {table}: {what} {value:.6g} is not on the grid")
        return matches[0]

    values = group[table]
    row = values[index(slews, slew, "slew")]
    if group["related"] is None:
        return _finite(row, f"{group['key']} {table}")
    return _finite(row[index(loads, load, "load")], f"{group['key']} {table}")


def power_rows(summary: dict | None, source: Path | str = "summary") -> list[PowerRow]:
    """Leakage at gmin against a thousandth of it, one state against the return current, and every probed energy
    against the longer window."""
    cells = summary_cells(summary, source)
    rows = []
    for cell, entry in sorted(cells.items()):
        try:
            power = entry["power"]
            rows += leakage_rows(cell, power)

            second = power["leakage_second"]
            label = f"leakage {second['when']}"
            first = _finite(second["power"], label)
            matching = [state for state in power["leakage"] if state["when"] == second["when"]]
            if len(matching) != 1 or _finite(matching[0]["power"], label) != first:
                raise ValueError(f"{label}: the second definition's state is not one of the written states")
            rows.append(PowerRow(cell, "return", label, first, _finite(second["returned"], f"{label} returned"),
                                 RETURN_BOUND))

            slews = [_finite(value, "slew") for value in power["slews"]]
            loads = [_finite(value, "load") for value in power["loads"]]
            groups = {group["key"]: group for group in power["groups"]}
            probes = power["energy_second"]
            if not probes:
                raise ValueError("no energy probes")
            probed = set()
            for probe in probes:
                group = groups[probe["group"]]
                table = probe["table"]
                if table not in TABLES:
                    raise ValueError(f"{probe['group']}: unknown table {table!r}")
                first = _table_value(group, table, slews, loads, _finite(probe["slew"], "probe slew"),
                                     _finite(probe["load"], "probe load"))
                rows.append(PowerRow(cell, "energy", f"{probe['group']} {table}", first,
                                     _finite(probe["second"], "second energy"), SECOND_BOUND))
                probed.add(probe["group"])
            unprobed = sorted(set(groups) - probed)
            if unprobed:
                raise ValueError(f"groups without a second definition: {', '.join(unprobed)}")
        except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
            raise BasaltError(f"{source}: {cell}: garbled power entry ({error})") from None
    return rows


def worst_power_row(rows: list[PowerRow], kind: str) -> PowerRow:
    chosen = [row for row in rows if row.kind == kind]
    if not chosen:
        raise BasaltError(f"no {kind} rows")
    return max(chosen, key=lambda row: row.error)


def power_report(rows: list[PowerRow], listed: set[str] = frozenset()) -> str:
    """The rows with their verdicts; a failure whose key is in `listed` stands on the pending list."""
    if not rows:
        raise BasaltError("no power rows")
    lines = [f"{'cell':42} {'check':7} {'figure':44} {'first':>12} {'second':>12} {'error %':>8}  verdict"]
    for row in rows:
        verdict = "pass" if row.passed else "FAIL, listed" if row.key in listed else "FAIL"
        lines.append(f"{row.cell:42} {row.kind:7} {row.name:44} {row.first:12.5g} {row.second:12.5g} "
                     f"{100 * row.error:8.3f}  {verdict}")
    for kind, bound in KINDS.items():
        worst = worst_power_row(rows, kind)
        lines.append(f"worst {kind}: {worst.cell} {worst.name}, {100 * worst.error:.3f}% (bound {100 * bound:g}%)")
    return "\n".join(lines)
