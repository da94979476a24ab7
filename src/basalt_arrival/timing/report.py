"""Path reports in the layout of OpenSTA's report_checks -fields {slew cap}, and JSON in SI units."""

from __future__ import annotations

from basalt_arrival.timing.delay import MAX
from basalt_arrival.timing.functions import parse_function
from basalt_arrival.timing.paths import PathEnd

RULE = "-" * 79
HEADER = "      Cap      Slew     Delay      Time   Description"
MARK = {"rise": "^", "fall": "v"}
NS, PF = 1e-9, 1e-12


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


def _start_text(graph, path: PathEnd) -> str:
    if path.start_kind == "input":
        return f"{path.startpoint} (input port clocked by {path.launch_clock})"
    return f"{graph.instance[graph.index[path.startpoint]]} ({_sequential_text(graph, path.startpoint, path.launch_edge)} clocked by {path.launch_clock})"


def _end_text(graph, path: PathEnd) -> str:
    if path.end_kind == "output":
        return f"{path.endpoint} (output port clocked by {path.capture_clock})"
    return f"{graph.instance[graph.index[path.endpoint]]} ({_sequential_text(graph, path.endpoint, path.capture_edge)} clocked by {path.capture_clock})"


def _sequential_text(graph, pin_name: str, edge: str) -> str:
    view = graph.view[graph.index[pin_name]]
    sequential = view.cell.sequential
    if sequential is not None and sequential.kind == "latch":
        enable = parse_function(sequential.clock)
        return f"{'positive' if enable.operator == 'pin' else 'negative'} level-sensitive latch"
    return f"{'rising' if edge == 'rise' else 'falling'} edge-triggered flip-flop"


def format_path(graph, clocks, path: PathEnd, digits: int = 4) -> list[str]:
    lines = [
        f"Startpoint: {_start_text(graph, path)}",
        f"Endpoint: {_end_text(graph, path)}",
        f"Path Group: {path.capture_clock}",
        f"Path Type: {path.path_type}",
        "",
        HEADER,
        RULE,
    ]
    clock_slew = path.points[0].slew if path.start_kind == "clock" else None
    launch_slew = clocks[path.launch_clock].transition.get((path.launch_edge, path.path_type), 0.0)
    lines.append(_line(None, launch_slew, path.launch_time, path.launch_time, None, f"clock {path.launch_clock} ({path.launch_edge} edge)", digits))
    lines.append(_line(None, None, 0.0, path.launch_time, None, "clock network delay (ideal)", digits))

    previous = path.launch_time
    first = path.points[0]
    if path.start_kind == "input" and path.input_delay is not None:
        time = path.launch_time + path.input_delay
        lines.append(_line(None, None, path.input_delay, time, first.edge, "input external delay", digits))
        previous = time
    for number, point in enumerate(path.points):
        pin = graph.index[point.pin]
        is_last = number == len(path.points) - 1
        is_driver = point.capacitance is not None
        if number and not is_last and not is_driver:
            continue
        slew = clock_slew if number == 0 and path.start_kind == "clock" else point.slew
        lines.append(_line(point.capacitance, slew, point.arrival - previous, point.arrival, point.edge, _describe_pin(graph, point.pin), digits))
        previous = point.arrival
    lines.append(_line(None, None, None, path.data_arrival_time, None, "data arrival time", digits))
    lines.append("")

    capture_slew = clocks[path.capture_clock].transition.get((path.capture_edge, path.path_type), 0.0)
    lines.append(_line(None, capture_slew, path.capture_time, path.capture_time, None, f"clock {path.capture_clock} ({path.capture_edge} edge)", digits))
    lines.append(_line(None, None, 0.0, path.capture_time, None, "clock network delay (ideal)", digits))
    lines.append(_line(None, None, 0.0, path.capture_time, None, "clock reconvergence pessimism", digits))
    if path.end_kind == "output":
        delay = -path.check_value
        lines.append(_line(None, None, delay, path.capture_time + delay, None, "output external delay", digits))
    else:
        endpoint = next(entry for entry in graph.checks if graph.names[entry.pin] == path.endpoint)
        edge = endpoint.check.clock_edge
        if path.latch is not None:
            edge = "fall" if edge == "rise" else "rise"
        lines.append(_line(None, None, None, path.capture_time, edge, _describe_pin(graph, graph.names[endpoint.clock_pin]), digits))
        if path.latch is not None:
            lines.append(_line(None, None, 0.0, path.capture_time, None, "time borrowed from endpoint", digits))
        else:
            delay = -path.check_value if path.path_type == MAX else path.check_value
            lines.append(_line(None, None, delay, path.capture_time + delay, None, f"library {path.check_kind} time", digits))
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
            _borrow_line(f"{path.capture_clock} pulse width", width, digits),
            _borrow_line("library setup time", -latch["setup"], digits),
            rule,
            _borrow_line("max time borrow", width - latch["setup"], digits),
            _borrow_line("actual time borrow", 0.0, digits),
            rule,
        ]
    if path.notes:
        lines.append("")
        lines.extend(f"Note: {note}" for note in path.notes)
    return lines


def format_report(graph, clocks, paths: list[PathEnd], digits: int = 4) -> str:
    if not paths:
        return "No paths found.\n"
    blocks = ["\n".join(format_path(graph, clocks, path, digits)) for path in paths]
    return "\n\n\n".join(blocks) + "\n\n\n"


def to_json(graph, delays, arrivals_by_analysis, paths: list[PathEnd], analysis: str) -> dict:
    checks = []
    for path in paths:
        # as OpenSTA's JSON: a register path starts at its output, not its clock pin
        points = path.points[1:] if path.start_kind == "clock" else path.points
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
            **({"notes": path.notes} if path.notes else {}),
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
