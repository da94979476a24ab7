"""Path reports in the layout of OpenSTA's report_checks -fields {slew cap}, and JSON in SI units."""

from __future__ import annotations

from dataclasses import replace

from basalt_arrival.timing.delay import MAX
from basalt_arrival.timing.functions import parse_function
from basalt_arrival.timing.library import opposite
from basalt_arrival.timing.paths import PathEnd

RULE = "-" * 79
HEADER = "      Cap      Slew     Delay      Time   Description"
MARK = {"rise": "^", "fall": "v"}
NS, PF = 1e-9, 1e-12
POINT_WIDTH = 80


def _number(value: float | None, width: int, scale: float, digits: int) -> str:
    if value is None:
        return " " * width
    text = f"{value / scale:.{digits}f}"
    if text.lstrip("-").strip("0.") == "":
        text = text.lstrip("-")
    return text.rjust(width)


def _line(cap, slew, delay, time, edge, description, digits) -> str:
    mark = MARK[edge] if edge else " "
    return (
        _number(cap, 9, PF, digits)
        + _number(slew, 10, NS, digits)
        + _number(delay, 10, NS, digits)
        + _number(time, 10, NS, digits)
        + f" {mark} {description}"
    ).rstrip()


def _borrow_line(label: str, value: float, digits: int) -> str:
    return f"{label:<36}{_number(value, 10, NS, digits)}"


def _describe_pin(graph, name: str) -> str:
    pin = graph.index[name]
    view = graph.view[pin]
    if view is None:
        return f"{name} ({'in' if graph.port_direction[pin] == 'input' else 'out'})"
    return f"{name} ({view.name})"


def _clock_name(clock: str, inverted: bool) -> str:
    return clock + ("'" if inverted else "")


def _clock_line_edge(edge: str, inverted: bool) -> str:
    # an inverted clock is named clk' and shown with its edge at the pin
    return opposite(edge) if inverted else edge


def _start_text(graph, path: PathEnd) -> str:
    if path.start_kind == "latch":
        instance = graph.instance[graph.index[path.startpoint]]
        clock = _clock_name(path.launch_clock, path.launch_inverted)
        return f"{instance} ({_sequential_text(graph, path.startpoint)} clocked by {clock})"
    if path.start_kind == "input":
        return f"{path.startpoint} (input port clocked by {path.launch_clock})"
    if path.start_kind == "clock source":
        return f"{path.startpoint} (clock source '{path.launch_clock}')"
    instance = graph.instance[graph.index[path.startpoint]]
    clock = _clock_name(path.launch_clock, path.launch_inverted)
    return f"{instance} ({_sequential_text(graph, path.startpoint)} clocked by {clock})"


def _end_text(graph, path: PathEnd) -> str:
    if path.end_kind == "output":
        return f"{path.endpoint} (output port clocked by {path.capture_clock})"
    instance = graph.instance[graph.index[path.endpoint]]
    clock = _clock_name(path.capture_clock, path.capture_inverted)
    if path.end_kind == "gating":
        polarity = "rising" if path.gating_held == 0 else "falling"
        return f"{instance} ({polarity} clock gating-check end-point clocked by {clock})"
    gating = graph.view[graph.index[path.endpoint]].cell.clock_gating
    if gating is not None:
        polarity = "falling" if "negedge" in gating else "rising"
        return f"{instance} ({polarity} clock gating-check end-point clocked by {clock})"
    if path.check_kind in ("recovery", "removal"):
        polarity = "rising" if _positive_clock(graph, path.endpoint) else "falling"
        return f"{instance} ({path.check_kind} check against {polarity}-edge clock {clock})"
    return f"{instance} ({_sequential_text(graph, path.endpoint)} clocked by {clock})"


def _positive_clock(graph, pin_name: str) -> bool:
    sequential = graph.view[graph.index[pin_name]].cell.sequential
    return sequential is None or parse_function(sequential.clock).operator == "pin"


def _sequential_text(graph, pin_name: str) -> str:
    sequential = graph.view[graph.index[pin_name]].cell.sequential
    positive = _positive_clock(graph, pin_name)
    if sequential is not None and sequential.kind == "latch":
        return f"{'positive' if positive else 'negative'} level-sensitive latch"
    return f"{'rising' if positive else 'falling'} edge-triggered flip-flop"


def _point_lines(key: str, text: str) -> list[str]:
    """OpenSTA moves the description to a line of its own past 80 characters."""
    line = f"{key}: {text}"
    if len(line) <= POINT_WIDTH:
        return [line]
    name, _, description = text.rpartition(" (")
    return [f"{key}: {name}", " " * (len(key) + 2) + f"({description}"]


def format_path(graph, clocks, path: PathEnd, digits: int = 4) -> list[str]:
    if path.report_shift:
        path = _shifted(path)
    lines = [
        *_point_lines("Startpoint", _start_text(graph, path)),
        *_point_lines("Endpoint", _end_text(graph, path)),
        f"Path Group: {path.group or path.capture_clock}",
        f"Path Type: {path.path_type}",
        "",
        HEADER,
        RULE,
    ]
    launch_slew = None
    if not path.launch_propagated:
        launch_slew = clocks[path.launch_clock].transition.get((path.launch_edge, path.path_type), 0.0)
    launch_name = _clock_name(path.launch_clock, path.launch_inverted)
    launch_edge = _clock_line_edge(path.launch_edge, path.launch_inverted)
    lines.append(_line(None, launch_slew, path.launch_time, path.launch_time, None, f"clock {launch_name} ({launch_edge} edge)", digits))
    if path.start_kind == "clock source":
        # a clock used as data: its whole way is clock network
        last = path.points[-1]
        start = path.launch_time + path.launch_latency
        if path.launch_latency:
            lines.append(_line(None, None, path.launch_latency, start, None, "clock source latency", digits))
        lines.append(_line(None, None, last.arrival - start, last.arrival, None, "clock network delay", digits))
        lines.append(_line(None, None, None, last.arrival, last.edge, _describe_pin(graph, last.pin), digits))
        points = []
    else:
        network = _network_text(path.launch_propagated)
        lines.append(_line(None, None, path.launch_latency, path.launch_time + path.launch_latency, None,
                           network, digits))
        points = path.points

    previous = path.launch_time + path.launch_latency
    first = path.points[0]
    if path.start_kind == "latch":
        lines.append(_line(None, None, path.given - path.launch_time, path.given, None, "time given to startpoint", digits))
        previous = path.given
    if path.start_kind == "input" and path.input_delay is not None:
        time = previous + path.input_delay
        lines.append(_line(None, None, path.input_delay, time, first.edge, "input external delay", digits))
        previous = time
    for number, point in enumerate(points):
        is_last = number == len(points) - 1
        is_driver = point.capacitance is not None
        if number and not is_last and not is_driver:
            continue
        lines.append(_line(point.capacitance, point.slew, point.arrival - previous, point.arrival, point.edge, _describe_pin(graph, point.pin), digits))
        previous = point.arrival
    lines.append(_line(None, None, None, path.data_arrival_time, None, "data arrival time", digits))
    lines.append("")

    capture_slew = None
    if not path.capture_propagated:
        capture_slew = clocks[path.capture_clock].transition.get((path.capture_edge, path.path_type), 0.0)
    capture_name = _clock_name(path.capture_clock, path.capture_inverted)
    capture_edge = _clock_line_edge(path.capture_edge, path.capture_inverted)
    lines.append(_line(None, capture_slew, path.capture_time, path.capture_time, None, f"clock {capture_name} ({capture_edge} edge)", digits))
    time = path.capture_time + path.capture_latency
    lines.append(_line(None, None, path.capture_latency, time, None, _network_text(path.capture_propagated), digits))
    setup = path.path_type == MAX
    if path.uncertainty:
        delay = -path.uncertainty if setup else path.uncertainty
        time += delay
        label = "inter-clock uncertainty" if path.inter_clock else "clock uncertainty"
        lines.append(_line(None, None, delay, time, None, label, digits))
    delay = path.pessimism if setup else -path.pessimism
    time += delay
    lines.append(_line(None, None, delay, time, None, "clock reconvergence pessimism", digits))
    if path.end_kind == "output":
        delay = -path.check_value
        lines.append(_line(None, None, delay, time + delay, None, "output external delay", digits))
    else:
        lines.append(_line(None, None, None, time, path.capture_pin_edge, _describe_pin(graph, path.capture_pin), digits))
        if path.end_kind == "gating":
            lines.append(_line(None, None, 0.0, time, None, f"{path.check_kind} time", digits))
        elif path.latch is not None:
            borrow = path.latch["borrow"]
            lines.append(_line(None, None, borrow, time + borrow, None, "time borrowed from endpoint", digits))
        else:
            delay = -path.check_value if setup else path.check_value
            lines.append(_line(None, None, delay, time + delay, None, f"library {path.check_kind} time", digits))
    lines.append(_line(None, None, None, path.required_time, None, "data required time", digits))
    lines.append(RULE)
    lines.append(_line(None, None, None, path.required_time, None, "data required time", digits))
    lines.append(_line(None, None, None, -path.data_arrival_time, None, "data arrival time", digits))
    lines.append(RULE)
    state = "MET" if path.slack >= 0 else "VIOLATED"
    lines.append(_line(None, None, None, path.slack, None, f"slack ({state})", digits))
    if path.latch is not None:
        latch = path.latch
        width = latch["closing"] - latch["opening"]
        rule = "-" * 46
        lines += [
            "",
            "Time Borrowing Information",
            rule,
            _borrow_line(f"{_clock_name(path.capture_clock, path.capture_inverted)} pulse width", width, digits),
            _borrow_line("library setup time", -latch["setup"], digits),
            rule,
            _borrow_line("max time borrow", width - latch["setup"], digits),
            _borrow_line("actual time borrow", latch["borrow"], digits),
            rule,
        ]
    return lines


def _network_text(propagated: bool) -> str:
    return f"clock network delay ({'propagated' if propagated else 'ideal'})"


def _shifted(path: PathEnd) -> PathEnd:
    shift = path.report_shift
    return replace(
        path,
        points=[replace(point, arrival=point.arrival + shift) for point in path.points],
        data_arrival_time=path.data_arrival_time + shift,
        required_time=path.required_time + shift,
        launch_time=path.launch_time + shift,
        capture_time=path.capture_time + shift,
        given=None if path.given is None else path.given + shift,
        report_shift=0.0,
    )


def format_report(graph, clocks, paths: list[PathEnd], digits: int = 4) -> str:
    if not paths:
        return "No paths found.\n"
    blocks = ["\n".join(format_path(graph, clocks, path, digits)) for path in paths]
    return "\n\n\n".join(blocks) + "\n\n\n"


def to_json(graph, delays, arrivals_by_analysis, paths: list[PathEnd], analysis: str) -> dict:
    checks = []
    for path in paths:
        # as OpenSTA's JSON: a register or latch path starts at its output, not its clock pin or D
        points = path.points[1:] if path.start_kind in ("clock", "latch") else path.points
        checks.append({
            "endpoint": path.endpoint,
            "startpoint": points[0].pin,
            "path_type": path.path_type,
            "data_arrival_time": path.data_arrival_time,
            "required_time": path.required_time,
            "slack": path.slack,
            "source_path": [
                {
                    "pin": point.pin,
                    "edge": point.edge,
                    "arrival": point.arrival,
                    "slew": point.slew,
                    **({} if point.capacitance is None else {"capacitance": point.capacitance}),
                }
                for point in points
            ],
        })
    pins = {}
    slews = delays.slews[analysis]
    arrivals = arrivals_by_analysis[analysis]
    pick = max if analysis == MAX else min
    for pin, name in enumerate(graph.names):
        if graph.view[pin] is None:
            continue
        entry = {}
        for edge in ("rise", "fall"):
            found = arrivals[pin][edge] if arrivals[pin] is not None else {}
            times = [arrival.time for arrival in found.values()]
            entry[edge] = {"arrival": pick(times) if times else None, "slew": slews[pin][edge]}
        pins[name] = {analysis: entry}
    return {"checks": checks, "pins": pins}
