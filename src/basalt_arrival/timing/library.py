"""Cell arcs, checks and pin figures from one or more Liberty libraries, as timing uses them."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass, field

from basalt_arrival.errors import TimingError
from basalt_arrival.liberty.reader import Cell, Library, Pin, Timing
from basalt_arrival.liberty.table import Table
from basalt_arrival.timing.functions import Expression, parse_function

RISE, FALL = "rise", "fall"
EDGES = (RISE, FALL)


def opposite(edge: str) -> str:
    return FALL if edge == RISE else RISE

PROPAGATED = {
    "combinational": "both",
    "combinational_rise": RISE,
    "combinational_fall": FALL,
    "three_state_enable": "both",
    "three_state_disable": "both",
    "three_state_enable_rise": RISE,
    "three_state_enable_fall": FALL,
    "three_state_disable_rise": RISE,
    "three_state_disable_fall": FALL,
    "rising_edge": "both",
    "falling_edge": "both",
}
# preset and clear arcs are left out, as OpenSTA leaves them by default
# constraint types: check kind, clock edge, name in the report
CHECKS = {
    "setup_rising": ("setup", RISE, "setup"),
    "setup_falling": ("setup", FALL, "setup"),
    "hold_rising": ("hold", RISE, "hold"),
    "hold_falling": ("hold", FALL, "hold"),
    "recovery_rising": ("setup", RISE, "recovery"),
    "recovery_falling": ("setup", FALL, "recovery"),
    "removal_rising": ("hold", RISE, "removal"),
    "removal_falling": ("hold", FALL, "removal"),
}


@dataclass(eq=False)
class Arc:
    cell: str
    from_pin: str
    to_pin: str
    timing_type: str
    sense: str
    when: Expression | None
    timing: Timing
    library: Library
    # (input edge, output edge) pairs the arc carries
    transitions: tuple[tuple[str, str], ...]
    # launch arcs start at a clock or enable pin
    launch: bool = False
    # data to output of a latch
    latch_data: bool = False

    def tables(self, out_edge: str) -> tuple[Table | None, Table | None]:
        timing = self.timing
        if out_edge == RISE:
            return timing.cell_rise, timing.rise_transition
        return timing.cell_fall, timing.fall_transition


@dataclass(eq=False)
class Check:
    cell: str
    pin: str
    clock_pin: str
    kind: str
    clock_edge: str
    when: Expression | None
    timing: Timing
    library: Library
    label: str = "setup"

    @property
    def asynchronous(self) -> bool:
        return self.label in ("recovery", "removal")

    def table(self, data_edge: str) -> Table | None:
        return self.timing.rise_constraint if data_edge == RISE else self.timing.fall_constraint


@dataclass(eq=False)
class CellView:
    cell: Cell
    library: Library
    arcs: list[Arc] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)
    functions: dict[str, Expression] = field(default_factory=dict)
    capacitances: dict[str, dict[str, float]] = field(default_factory=dict)
    rails: dict[str, float | None] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.cell.name

    def pin(self, name: str) -> Pin:
        return self.cell.pin(name)


def _transitions(timing_type: str, sense: str) -> tuple[tuple[str, str], ...]:
    if timing_type == "rising_edge":
        return ((RISE, RISE), (RISE, FALL))
    if timing_type == "falling_edge":
        return ((FALL, RISE), (FALL, FALL))
    if timing_type.startswith("three_state"):
        # the enabling (or disabling) edge of the control moves the output either way
        inputs = {"positive_unate": (RISE,), "negative_unate": (FALL,)}.get(sense, EDGES)
        outputs = EDGES if PROPAGATED[timing_type] == "both" else (PROPAGATED[timing_type],)
        return tuple((in_edge, out_edge) for in_edge in inputs for out_edge in outputs)
    outputs = EDGES if PROPAGATED[timing_type] == "both" else (PROPAGATED[timing_type],)
    pairs = []
    for out_edge in outputs:
        if sense in ("positive_unate", None):
            pairs.append((out_edge, out_edge))
        elif sense == "negative_unate":
            pairs.append((opposite(out_edge), out_edge))
        else:
            pairs.extend((in_edge, out_edge) for in_edge in EDGES)
    return tuple(pairs)


class Libraries:
    """Cells are taken from the first library that holds them."""

    def __init__(self, libraries: Sequence[Library]):
        if not libraries:
            raise TimingError("no Liberty library given")
        self.libraries = list(libraries)
        self._views: dict[str, CellView] = {}

    @property
    def first(self) -> Library:
        return self.libraries[0]

    def has_cell(self, name: str) -> bool:
        return any(name in library.cells for library in self.libraries)

    def pin_directions(self) -> dict[str, dict[str, str]]:
        cells: dict[str, dict[str, str]] = {}
        for library in self.libraries:
            for name, cell in library.cells.items():
                if name in cells:
                    continue
                pins = {pin.name: pin.direction or "input" for pin in cell.pins.values()}
                pins.update({pg: "pg" for pg in cell.pg_pins})
                cells[name] = pins
        return cells

    def cell(self, name: str) -> CellView:
        view = self._views.get(name)
        if view is None:
            view = self._views[name] = self._build(name)
        return view

    def _build(self, name: str) -> CellView:
        for library in self.libraries:
            if name in library.cells:
                break
        else:
            raise TimingError(f"no library holds cell {name}")
        cell = library.cells[name]
        view = CellView(cell=cell, library=library)
        sequential = cell.sequential

        for pin in cell.pins.values():
            view.capacitances[pin.name] = {
                RISE: _first(pin.rise_capacitance, pin.capacitance, 0.0),
                FALL: _first(pin.fall_capacitance, pin.capacitance, 0.0),
            }
            view.rails[pin.name] = _rail(library, cell, pin)
            if pin.function:
                view.functions[pin.name] = parse_function(pin.function)

            for timing in pin.timings:
                when = parse_function(timing.when) if timing.when else None
                if when is not None and not when.pins() <= set(cell.pins):
                    missing = ", ".join(sorted(when.pins() - set(cell.pins)))
                    raise TimingError(
                        f"{library.path}: cell {name}, pin {pin.name}, timing from {timing.related_pin}: "
                        f"when {timing.when!r} names {missing}, not a pin of the cell"
                    )
                for related in timing.related_pin.split():
                    if related not in cell.pins:
                        raise TimingError(
                            f"{library.path}: cell {name}, pin {pin.name}: related_pin {related} is not a pin"
                        )
                    if timing.timing_type in CHECKS:
                        kind, clock_edge, label = CHECKS[timing.timing_type]
                        view.checks.append(Check(
                            name, pin.name, related, kind, clock_edge, when, timing, library, label,
                        ))
                    elif timing.timing_type in PROPAGATED:
                        sense = timing.timing_sense
                        view.arcs.append(Arc(
                            cell=name,
                            from_pin=related,
                            to_pin=pin.name,
                            timing_type=timing.timing_type,
                            sense=sense or "positive_unate",
                            when=when,
                            timing=timing,
                            library=library,
                            transitions=_transitions(timing.timing_type, sense),
                            launch=timing.timing_type in ("rising_edge", "falling_edge"),
                            latch_data=(
                                sequential is not None
                                and sequential.kind == "latch"
                                and timing.timing_type == "combinational"
                                and sequential.data is not None
                                and related in parse_function(sequential.data).pins()
                            ),
                        ))
                    # min_pulse_width, minimum_period and the like are not propagated
        return view


def _first(*values):
    for value in values:
        if value is not None:
            return value
    return None


def _rail(library: Library, cell: Cell, pin: Pin) -> float | None:
    power = pin.related_power_pin
    if power is None or power not in cell.pg_pins:
        return None
    voltage_name = cell.pg_pins[power].voltage_name
    return library.voltage_map.get(voltage_name) if voltage_name else None
