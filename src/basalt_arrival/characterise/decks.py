from dataclasses import dataclass
from pathlib import Path

from ..config import Corner
from ..spice.deck import render, spice_number
from ..spice.models import corner_model_lines
from ..spice.runner import Deck
from .cells import EXTRACTED, GROUND_PINS, CellSpec, Arc, extracted_netlist, subcircuit_ports

T0 = 10e-12
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
POINTS_PER_DECK = 24
# delay threshold of our Liberty, and the edge that stands for a step in the resistor deck
RECEIVER_THRESHOLD = 0.5
RC_EDGE = 1e-12
# the charge is measured between crossings inside the ramp, so the ramp itself needs fine steps
RECEIVER_RAMP_STEPS = 100
# the measurement ends at the upper slew threshold, inside the ramp
RECEIVER_MARGIN = 20e-12
# time constant of the series resistor and the pin, as a share of the ramp. The step is held to twice that, because
# the trapezoidal rule rings after the ramp's corners when the step is much longer than the time constant.
SERIES_SHARE = 0.005


@dataclass(frozen=True)
class Point:
    """One simulated input slew and load; `tag` names its measurements."""
    slew: float
    load: float
    tag: str


@dataclass
class DeckContext:
    cell: CellSpec
    corner: Corner
    options: str
    derate: float = 1.0
    netlists: Path = EXTRACTED

    def __post_init__(self):
        self.netlist = extracted_netlist(self.cell.name, self.netlists)
        self.ports = subcircuit_ports(self.netlist, self.cell.name)
        self.models = "\n".join(corner_model_lines(self.corner.process))

    def supplies(self, side: dict[str, int], suffix: str = "") -> str:
        lines = []
        for port in self.ports:
            if port in GROUND_PINS:
                lines.append(f"v{port.lower()}{suffix} {port} 0 {spice_number(GROUND_PINS[port])}")
            elif port.upper() in ("VPWR", "VPB", "KAPWR", "VPWRIN", "LOWLVPWR"):
                lines.append(f"v{port.lower()}{suffix} {port} 0 {spice_number(self.corner.vdd)}")
        for pin, level in sorted(side.items()):
            lines.append(f"vside_{pin.lower()}{suffix} {pin}{suffix} 0 {spice_number(self.corner.vdd * level)}")
        return "\n".join(lines)

    def instance_ports(self, rename: dict[str, str]) -> str:
        return " ".join(rename.get(port, port) for port in self.ports)

    def held_state(self, arc: Arc, instance: str) -> str:
        """`.ic` line that puts a closed latch's output at the arc's level before its edge.

        Only for an instance whose enable starts low: with the latch closed the
        operating point is bistable and would otherwise settle either way.
        """
        if self.cell.latch is None or arc.initial is None:
            return ""
        storage = self.cell.latch[2]
        return f".ic v({instance}.{storage})={spice_number(self.corner.vdd * (1 - arc.initial))}"


def ramp_of(slew: float, derate: float = 1.0) -> float:
    """Full rail-to-rail ramp time for a slew measured between the slew thresholds."""
    return slew * derate / (SLEW_HIGH - SLEW_LOW)


def time_step(slew: float, expected_output_slew: float, expected_delay: float = 0.0) -> tuple[float, float]:
    """Maximum step and stop time of one transient.

    The step is held to a twenty-fifth of the output edge, because the measured
    crossings are interpolated linearly between time points. The input ramp is
    straight, so its corners are breakpoints and its own crossing is exact.
    The stop leaves twice the expected delay on top, for cells whose inner
    stages take longer than their output edge (the latch's D to Q).
    """
    ramp = ramp_of(slew)
    edge = max(expected_output_slew, 0.02 * ramp)
    step = min(max(edge / 25.0, 0.2e-12), 20e-12)
    stop = T0 + ramp + 8.0 * expected_output_slew + 100e-12 + 2.0 * max(expected_delay, 0.0)
    return step, stop


def expected_delay(model, load: float) -> float:
    delay = getattr(model, "delay", None)
    return delay(load) if delay is not None else 0.0


def arc_decks(context: DeckContext, arc: Arc, in_edge: str, points: list[Point],
              expected_output_slew, label: str) -> list[Deck]:
    cell, corner = context.cell, context.corner
    vdd = corner.vdd
    out_edge = arc.output_edge(in_edge)
    side = dict(arc.side)
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first:first + POINTS_PER_DECK]
        blocks, expects = [], []
        for point in chunk:
            step, stop = time_step(point.slew, expected_output_slew(point.load),
                                   expected_delay(expected_output_slew, point.load))
            blocks.append(render(
                "arc_point.sp", ramp=spice_number(ramp_of(point.slew, context.derate)),
                load=spice_number(point.load), step=spice_number(step), stop=spice_number(stop),
                related=arc.related, output=arc.output, in_edge=in_edge, out_edge=out_edge,
                in_mid=spice_number(0.5 * vdd), out_mid=spice_number(0.5 * vdd),
                out_low=spice_number((SLEW_LOW if out_edge == "rise" else SLEW_HIGH) * vdd),
                out_high=spice_number((SLEW_HIGH if out_edge == "rise" else SLEW_LOW) * vdd),
                derate=spice_number(context.derate), tag=point.tag))
            expects += [f"{point.tag}_delay", f"{point.tag}_slew"]
        text = render(
            "arc.sp", cell=cell.name, related=arc.related, output=arc.output, in_edge=in_edge,
            out_edge=out_edge, corner=corner.name, models=context.models, netlist=context.netlist,
            options=context.options, temp=spice_number(corner.temp), supplies=context.supplies(side),
            v_start=spice_number(0.0 if in_edge == "rise" else vdd),
            v_end=spice_number(vdd if in_edge == "rise" else 0.0), t0=spice_number(T0),
            ports=context.instance_ports({}), points="\n".join(blocks),
            initial=context.held_state(arc, "xdut") if in_edge == "rise" else "")
        name = f"{label}_{first // POINTS_PER_DECK}"
        decks.append(Deck(name, text, tuple(expects)))
    return decks


def capacitance_deck(context: DeckContext, pin: str, side: dict[str, int], slew: float, load: float,
                     expected_output_slew: float, arc: Arc | None = None) -> Deck:
    output = context.cell.output
    ramp = ramp_of(slew, context.derate)
    stop = T0 + ramp + 10.0 * expected_output_slew + 200e-12
    step = time_step(slew, expected_output_slew)[0]
    rename = {edge: {pin: f"{pin}_{edge}", output: f"{output}_{edge}",
                     **{name: f"{name}_{edge}" for name in side}} for edge in ("rise", "fall")}
    text = render(
        "capacitance.sp", cell=context.cell.name, pin=pin, corner=context.corner.name,
        models=context.models, netlist=context.netlist, options=context.options,
        temp=spice_number(context.corner.temp), ramp=spice_number(ramp), supplies=_side_supplies(context, side),
        t0=spice_number(T0 * 10), rail=spice_number(context.corner.vdd), output=output,
        ports_rise=context.instance_ports(rename["rise"]), ports_fall=context.instance_ports(rename["fall"]),
        load=spice_number(load), step=spice_number(step), stop=spice_number(stop + 9 * T0),
        t_end=spice_number(stop + 9 * T0), initial=context.held_state(arc, "xrise") if arc else "")
    return Deck(f"{context.cell.name}_{pin}_cap", text, ("rise_cap", "fall_cap"))


def capacitance_rc_deck(context: DeckContext, pin: str, side: dict[str, int], resistance: float,
                        load: float, expected_output_slew: float, settled_share: float = 0.99,
                        arc: Arc | None = None) -> Deck:
    """Charge through a resistor up to `settled_share` of the swing, scaled as for a plain capacitor."""
    output = context.cell.output
    vdd = context.corner.vdd
    rename = {edge: {pin: f"{pin}_{edge}", output: f"{output}_{edge}",
                     **{name: f"{name}_{edge}" for name in side}} for edge in ("rise", "fall")}
    expected_tau = resistance * 50e-15
    stop = 10 * T0 + 12 * expected_tau + 10 * expected_output_slew
    text = render(
        "capacitance_rc.sp", cell=context.cell.name, pin=pin, corner=context.corner.name,
        models=context.models, netlist=context.netlist, options=context.options,
        temp=spice_number(context.corner.temp), supplies=_side_supplies(context, side),
        t0=spice_number(10 * T0), rail=spice_number(vdd),
        settled_high=spice_number(settled_share * vdd), settled_low=spice_number((1 - settled_share) * vdd),
        settled_share=spice_number(settled_share), resistance=spice_number(resistance), output=output,
        ports_rise=context.instance_ports(rename["rise"]), ports_fall=context.instance_ports(rename["fall"]),
        load=spice_number(load), step=spice_number(0.5e-12), stop=spice_number(stop),
        initial=context.held_state(arc, "xrise") if arc else "")
    return Deck(f"{context.cell.name}_{pin}_cap_rc", text, ("rise_cap", "fall_cap"))


def _side_supplies(context: DeckContext, side: dict[str, int]) -> str:
    lines = [context.supplies({})]
    for edge in ("rise", "fall"):
        for pin, level in sorted(side.items()):
            lines.append(f"vside_{pin.lower()}_{edge} {pin}_{edge} 0 {spice_number(context.corner.vdd * level)}")
    return "\n".join(lines)


def receiver_capacitance_decks(context: DeckContext, arc: Arc, points: list[Point], expected_output_slew,
                               label: str) -> list[Deck]:
    """Charge from the ramp source between the slew thresholds, split at the delay threshold, with the arc's output
    loaded by each point's load; at most POINTS_PER_DECK points a deck."""
    pin, output = arc.related, arc.output
    vdd = context.corner.vdd
    t0 = 10 * T0
    side = dict(arc.side)
    rename = _renamed(context, pin, side, output)
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first:first + POINTS_PER_DECK]
        blocks, expects = [], []
        for point in chunk:
            ramp = ramp_of(point.slew, context.derate)
            step = min(time_step(point.slew, expected_output_slew(point.load))[0], ramp / RECEIVER_RAMP_STEPS)
            blocks.append(render(
                "receiver_capacitance_point.sp", ramp=spice_number(ramp), load=spice_number(point.load), pin=pin,
                tag=point.tag, step=spice_number(step), stop=spice_number(t0 + ramp + RECEIVER_MARGIN),
                t0=spice_number(t0), lower=spice_number(SLEW_LOW * vdd),
                threshold=spice_number(RECEIVER_THRESHOLD * vdd), upper=spice_number(SLEW_HIGH * vdd),
                first_swing=spice_number((RECEIVER_THRESHOLD - SLEW_LOW) * vdd),
                second_swing=spice_number((SLEW_HIGH - RECEIVER_THRESHOLD) * vdd)))
            expects += [f"{point.tag}_{part}_{edge}" for part in (1, 2) for edge in ("rise", "fall")]
        text = render(
            "receiver_capacitance.sp", cell=context.cell.name, pin=pin, corner=context.corner.name,
        initial=context.held_state(arc, "xrise"),
            models=context.models, netlist=context.netlist, options=context.options,
            temp=spice_number(context.corner.temp), ramp=spice_number(ramp_of(chunk[0].slew, context.derate)),
            load=spice_number(chunk[0].load), supplies=_side_supplies(context, side), t0=spice_number(t0),
            rail=spice_number(vdd), output=output, ports_rise=context.instance_ports(rename["rise"]),
            ports_fall=context.instance_ports(rename["fall"]), points="\n".join(blocks))
        decks.append(Deck(f"{label}_{first // POINTS_PER_DECK}", text, tuple(expects)))
    return decks


def receiver_capacitance_rc_deck(context: DeckContext, arc: Arc, resistance: float, plain: float, load: float,
                                 expected_output_slew: float) -> Deck:
    """The pin's slew- and delay-threshold crossings through a resistor, beside a plain capacitor on the same edge."""
    pin, output, side = arc.related, arc.output, dict(arc.side)
    vdd = context.corner.vdd
    rename = _renamed(context, pin, side, output)
    tau = resistance * plain
    step = min(max(tau / 100.0, 0.05e-12), 2e-12)
    stop = 10 * T0 + RC_EDGE + 8.0 * tau + 10.0 * expected_output_slew
    text = render(
        "receiver_capacitance_rc.sp", cell=context.cell.name, pin=pin, corner=context.corner.name,
        initial=context.held_state(arc, "xrise"),
        models=context.models, netlist=context.netlist, options=context.options,
        temp=spice_number(context.corner.temp), supplies=_side_supplies(context, side),
        t0=spice_number(10 * T0), edge=spice_number(RC_EDGE), rail=spice_number(vdd),
        resistance=spice_number(resistance), plain=spice_number(plain), output=output,
        ports_rise=context.instance_ports(rename["rise"]), ports_fall=context.instance_ports(rename["fall"]),
        load=spice_number(load), step=spice_number(step), stop=spice_number(stop),
        lower=spice_number(SLEW_LOW * vdd), threshold=spice_number(RECEIVER_THRESHOLD * vdd),
        upper=spice_number(SLEW_HIGH * vdd), derate=spice_number(context.derate))
    expects = tuple(f"{name}_{edge}" for name in ("interval1", "interval2", "slew", "plain_interval1",
                                                  "plain_interval2") for edge in ("rise", "fall"))
    return Deck(f"{context.cell.name}_{pin}_{output}_receiver_rc", text, expects)


def receiver_capacitance_series_deck(context: DeckContext, arc: Arc, slew: float, plain: float, load: float,
                                     expected_output_slew: float) -> tuple[Deck, float]:
    """Charge through a small resistor from a ramp, between the pin's own delay and upper slew crossings.

    Returns the deck and its resistor, whose time constant with `plain` is a
    small share of the ramp.
    """
    pin, output, side = arc.related, arc.output, dict(arc.side)
    vdd = context.corner.vdd
    rename = _renamed(context, pin, side, output)
    ramp = ramp_of(slew, context.derate)
    resistance = SERIES_SHARE * ramp / plain
    t0 = 10 * T0
    text = render(
        "receiver_capacitance_series.sp", cell=context.cell.name, pin=pin, corner=context.corner.name,
        initial=context.held_state(arc, "xrise"),
        models=context.models, netlist=context.netlist, options=context.options,
        temp=spice_number(context.corner.temp), supplies=_side_supplies(context, side),
        t0=spice_number(t0), ramp=spice_number(ramp), rail=spice_number(vdd),
        resistance=spice_number(resistance), plain=spice_number(plain), output=output,
        ports_rise=context.instance_ports(rename["rise"]), ports_fall=context.instance_ports(rename["fall"]),
        load=spice_number(load),
        step=spice_number(min(time_step(slew, expected_output_slew)[0], 2 * SERIES_SHARE * ramp)),
        stop=spice_number(t0 + ramp + RECEIVER_MARGIN),
        lower=spice_number(SLEW_LOW * vdd), threshold=spice_number(RECEIVER_THRESHOLD * vdd),
        upper=spice_number(SLEW_HIGH * vdd), swing=spice_number((SLEW_HIGH - RECEIVER_THRESHOLD) * vdd),
        derate=spice_number(context.derate))
    expects = tuple(f"{name}_{edge}" for name in ("capacitance2", "plain2", "slew") for edge in ("rise", "fall"))
    return (Deck(f"{context.cell.name}_{pin}_{output}_receiver_series", text, expects),
            float(spice_number(resistance)))


def _renamed(context: DeckContext, pin: str, side: dict[str, int],
             output: str | None = None) -> dict[str, dict[str, str]]:
    output = output or context.cell.output
    return {edge: {pin: f"{pin}_{edge}", output: f"{output}_{edge}",
                   **{name: f"{name}_{edge}" for name in side}} for edge in ("rise", "fall")}
