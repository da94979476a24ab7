"""OpenSTA 3.1.0 runs whose figures come back in the form of `time --json`."""
import math
import os
import re
import subprocess
import tempfile
import tkinter
from collections.abc import Iterable
from pathlib import Path

from ..config import ROOT
from ..errors import BasaltError

SCRIPT = ROOT / "tcl" / "opensta_paths.tcl"
ANALYSES = ("max", "min")
EDGES = {"^": "rise", "v": "fall"}
MESSAGE_LINE = re.compile(r"^\s*(?:Warning|Error)\b")
REPORT_PIN_LINE = re.compile(
    r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+){3,4})(?P<edge>[v^])\s+(?P<pin>\S+)\s+\([^()]*\)\s*$")
NO_PATHS = "No paths found."
# get_property and report_checks -digits 6 print six decimals of the command
# unit, from OpenSTA's single-precision figures
SIX_DECIMALS = 1e-6
ROUNDING = 1.01 * SIX_DECIMALS
SINGLE_PRECISION = 2.4e-7


class OpenStaError(BasaltError):
    pass


def run_opensta(liberties, verilog, top: str, sdc, spef=None, analysis: str = "max",
                from_pin: str | None = None, through: Iterable[str] = (), to_pin: str | None = None,
                paths: int = 1, work_dir=None, expected_warnings: Iterable[str] = ()) -> dict:
    """Time one selection with `sta` and return its checks, pins and report.

    Times are in seconds and capacitances in farads. `paths` is the number of
    paths in the group, one per endpoint. Every sta message, a crash, a
    missing section or a figure that does not agree with its second reading
    raises OpenStaError, but for warnings whose number is in expected_warnings;
    a search that finds no path returns no checks.
    """
    expected = tuple(str(number) for number in expected_warnings)
    liberties = _paths(liberties, "Liberty")
    verilog = _paths(verilog, "Verilog")
    sdc = _paths([sdc], "SDC")[0]
    spef = _paths([spef], "SPEF")[0] if spef is not None else None
    if analysis not in ANALYSES:
        raise OpenStaError(f"analysis {analysis!r} is not one of {', '.join(ANALYSES)}")
    if isinstance(paths, bool) or not isinstance(paths, int) or paths < 1:
        raise OpenStaError(f"paths must be a positive whole number, not {paths!r}")
    if isinstance(through, str):
        through = (through,)

    settings = {
        "liberties": liberties, "verilog": verilog, "top": [top], "sdc": [sdc],
        "spef": [spef or ""], "analysis": [analysis], "from": [from_pin or ""],
        "through": list(through), "to": [to_pin or ""], "paths": [str(paths)],
    }
    script = sta_script(settings, ("liberties", "verilog", "through"), SCRIPT)
    return in_work_dir(work_dir, "basalt-opensta-", lambda folder: _run(folder, script, analysis, expected))


def sta_script(settings: dict[str, list], lists: tuple[str, ...], script: Path) -> str:
    """Tcl that fills the array basalt, the keys in lists as Tcl lists, then sources script."""
    lines = []
    for key, values in settings.items():
        words = " ".join(_tcl_word(str(value)) for value in values)
        lines.append(f"set basalt({key}) [list {words}]" if key in lists else f"set basalt({key}) {words}")
    lines.append(f"source {_tcl_word(str(script))}")
    return "\n".join(lines) + "\n"


def in_work_dir(work_dir, prefix: str, run):
    """run(folder) in work_dir, made where missing, or in a temporary folder that goes afterwards."""
    if work_dir is None:
        with tempfile.TemporaryDirectory(prefix=prefix) as folder:
            return run(Path(folder))
    folder = Path(work_dir)
    folder.mkdir(parents=True, exist_ok=True)
    return run(folder)


def split_record(tcl, line: str, number: int, where: str, record_fields: dict[str, int]) -> tuple[str, tuple]:
    """A `basalt KIND ...` line's kind and fields; an unreadable, unknown or short record raises."""
    try:
        fields = tcl.splitlist(line)
    except tkinter.TclError as error:
        raise OpenStaError(f"{where}, output line {number}: unreadable record {line!r} ({error})") from None
    kind = fields[1] if len(fields) > 1 else ""
    if kind not in record_fields:
        raise OpenStaError(f"{where}, output line {number}: unknown record {line!r}")
    if len(fields) - 2 != record_fields[kind]:
        raise OpenStaError(f"{where}, output line {number}: {kind} record with {len(fields) - 2} fields: {line!r}")
    return kind, tuple(fields[2:])


def _paths(files, kind: str) -> list[str]:
    if isinstance(files, (str, os.PathLike)):
        files = [files]
    files = [Path(file).resolve() for file in files]
    if not files:
        raise OpenStaError(f"no {kind} file given")
    for file in files:
        if not file.is_file():
            raise OpenStaError(f"{kind} file {file} does not exist")
    return [str(file) for file in files]


def _tcl_word(text: str) -> str:
    if any(ord(character) < 32 for character in text):
        raise OpenStaError(f"control character in name {text!r}")
    if text == "":
        return "{}"
    return re.sub(r'([\\{}\[\]$";\s#])', r"\\\1", text)


def _run(folder: Path, script: str, analysis: str, expected: tuple[str, ...] = ()) -> dict:
    where = f"OpenSTA run in {folder}"
    output = run_sta(folder, script, "opensta_run", where, "OpenSTA run")
    return parse_output(output, analysis, where=where, expected=expected)


def run_sta(folder: Path, script: str, name: str, where: str, what: str) -> str:
    """Runs one script in a single-threaded sta and returns its output; a crash, exit or stderr line raises."""
    script_path = folder / f"{name}.tcl"
    script_path.write_text(script)
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script_path.name]
    try:
        completed = subprocess.run(
            command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
            env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise OpenStaError(f"{what}: sta not found on PATH") from None
    log = folder / f"{name}.log"
    log.write_text(completed.stdout + completed.stderr)

    if completed.returncode < 0:
        raise OpenStaError(f"{where}: sta ended by signal {-completed.returncode}; see {log}")
    if completed.returncode != 0:
        tail = " | ".join(completed.stdout.strip().splitlines()[-3:])
        raise OpenStaError(f"{where}: sta exited {completed.returncode}: {tail}")
    if completed.stderr.strip():
        raise OpenStaError(f"{where}: sta wrote to stderr: {completed.stderr.strip().splitlines()[0]}")
    return completed.stdout


def parse_output(text: str, analysis: str, where: str = "OpenSTA output", expected: tuple[str, ...] = ()) -> dict:
    """Read the lines that tcl/opensta_paths.tcl prints."""
    tcl = tkinter.Tcl()
    sections: dict[str, list[str]] = {}
    section = None
    records: dict[str, list] = {"units": [], "check": [], "point": [], "searched": [], "pin": []}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if section is not None:
            if line == f"basalt end {section}":
                section = None
            else:
                sections[section].append(line)
            continue
        if MESSAGE_LINE.match(line):
            if any(line.strip().startswith(f"Warning {code}:") for code in expected):
                continue
            raise OpenStaError(f"{where}, output line {number}: {line.strip()}")
        if line.startswith("basalt begin "):
            section = line.split()[2]
            if section in sections:
                raise OpenStaError(f"{where}, output line {number}: section {section} twice")
            sections[section] = []
            continue
        if line.startswith("basalt failed"):
            raise OpenStaError(f"{where}, output line {number}: {failure_message(tcl, line)}")
        if line == "basalt done":
            done = True
            continue
        if not line.startswith("basalt "):
            raise OpenStaError(f"{where}, output line {number}: unexpected line {line!r}")
        try:
            fields = tcl.splitlist(line)
        except tkinter.TclError as error:
            raise OpenStaError(f"{where}, output line {number}: unreadable record ({error})") from None
        kind = fields[1]
        if kind not in records:
            raise OpenStaError(f"{where}, output line {number}: unknown record {kind!r}")
        records[kind].append((number, fields[2:]))
    if section is not None:
        raise OpenStaError(f"{where}: section {section} is not closed")
    if not done:
        raise OpenStaError(f"{where}: output ends before the run finished")
    for name in ("report", "detail"):
        if name not in sections:
            raise OpenStaError(f"{where}: no {name} section")
    if len(records["units"]) != 1 or len(records["searched"]) != 1:
        raise OpenStaError(f"{where}: expected one units and one searched record")
    if len(records["units"][0][1]) != 2 or len(records["searched"][0][1]) != 1:
        raise OpenStaError(f"{where}, output line {records['units'][0][0]}: units or searched record garbled")

    time_scale, capacitance_scale = (_scale(value, where) for value in records["units"][0][1])
    pins, clock_pins = _pins(records["pin"], analysis, time_scale, where)
    checks = _checks(records, sections["detail"], pins, clock_pins, analysis,
                     time_scale, capacitance_scale, where)
    report = "\n".join(sections["report"]).strip("\n") + "\n"
    if not checks and NO_PATHS not in report:
        raise OpenStaError(f"{where}: no path found, yet the report does not say {NO_PATHS!r}")
    return {"checks": checks, "pins": pins, "report": report}


def _scale(text: str, where: str) -> float:
    # OpenSTA keeps its unit scales as floats (1e-9 comes back as 9.9999997e-10)
    value = _number(text, where)
    if not value or value <= 0:
        raise OpenStaError(f"{where}: unit scale {text!r}")
    return float(f"{value:.6g}")


def _si(value: float, scale: float) -> float:
    # divide by the whole inverse so that 0.308235 ns reads 3.08235e-10 s
    inverse = round(1 / scale)
    return float(f"{value / inverse if inverse >= 1 else value * scale:.12g}")


def _number(text: str, where: str) -> float | None:
    if text in ("INF", "-INF"):
        return None
    try:
        value = float(text)
    except ValueError:
        raise OpenStaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        return None
    return value


def _pins(records, analysis, time_scale, where):
    tcl = tkinter.Tcl()
    pins, clock_pins = {}, {}
    for number, fields in records:
        if len(fields) != 7:
            raise OpenStaError(f"{where}, output line {number}: pin record with {len(fields)} fields")
        name, register_clock, rise_arrival, rise_slew, fall_arrival, fall_slew, clocks = fields
        figures = {}
        for edge, arrival, slew in (("rise", rise_arrival, rise_slew), ("fall", fall_arrival, fall_slew)):
            arrival, slew = _number(arrival, where), _number(slew, where)
            if slew is None:
                raise OpenStaError(f"{where}, output line {number}: no slew at {name}")
            # The arrival property is the worst over every tag (unclocked ones
            # included), so it is kept for reading only and never compared.
            figures[edge] = {"arrival": None if arrival is None else _si(arrival, time_scale),
                             "slew": _si(slew, time_scale)}
        pins[name] = {analysis: figures}

        # A sequential clock pin's slew property is zero; its path uses the clock transition.
        transitions = []
        for clock in tcl.splitlist(clocks):
            if clock == "propagated":
                transitions = []
                break
            transitions.append([_number(value, where) for value in tcl.splitlist(clock)])
        if register_clock == "1" and transitions:
            pick = max if analysis == "max" else min
            clock_pins[name] = {edge: pick(transition[index] for transition in transitions)
                                for index, edge in enumerate(("rise", "fall"))}
    return pins, clock_pins


def _checks(records, detail, pins, clock_pins, analysis, time_scale, capacitance_scale, where):
    searched = int(records["searched"][0][1][0])
    if searched != len(records["check"]):
        raise OpenStaError(f"{where}: {len(records['check'])} checks for {searched} paths found")
    blocks = _report_blocks(detail, where)
    if len(blocks) != searched:
        raise OpenStaError(f"{where}: the detail report has {len(blocks)} paths, the search {searched}")
    if not searched and NO_PATHS not in "\n".join(detail):
        raise OpenStaError(f"{where}: no path found, yet the detail report does not say {NO_PATHS!r}")

    points_by_check: dict[str, list] = {}
    for number, fields in records["point"]:
        points_by_check.setdefault(fields[0], []).append((number, fields[1:]))

    checks = []
    for (number, fields), block in zip(records["check"], blocks):
        index, startpoint, endpoint, path_type, slack = fields
        if path_type != analysis:
            raise OpenStaError(f"{where}, output line {number}: {path_type} path in a {analysis} run")
        points = []
        for point_number, (pin, edge_symbol, arrival, required, arrival_seconds) in points_by_check.get(index, []):
            if edge_symbol not in EDGES:
                raise OpenStaError(f"{where}, output line {point_number}: edge {edge_symbol!r}")
            arrival = _number(arrival, where)
            seconds = _number(arrival_seconds, where)
            if arrival is None or seconds is None:
                raise OpenStaError(f"{where}, output line {point_number}: no arrival at {pin}")
            # the property's unit against OpenSTA's own seconds
            if not _agree(arrival * time_scale, seconds, time_scale):
                raise OpenStaError(f"{where}, output line {point_number}: arrival {arrival} at {pin} "
                                   f"is not {seconds} s at a time unit of {time_scale} s")
            points.append({"pin": pin, "edge": EDGES[edge_symbol], "arrival": arrival,
                           "required": _number(required, where)})
        if not points:
            raise OpenStaError(f"{where}, output line {number}: check {index} has no points")
        if points[-1]["pin"] != endpoint:
            raise OpenStaError(f"{where}, output line {number}: path ends at {points[-1]['pin']}, not {endpoint}")

        source_path = []
        lines = _match_report(block, points, clock_pins, where)
        # a report that OpenSTA moves by whole launch periods: one offset on every line
        offset = 0.0 if lines[-1] is None else lines[-1]["time"] - points[-1]["arrival"]
        if abs(offset) < ROUNDING or not all(
            _agree(line["time"] - offset, point["arrival"], 1.0) for point, line in zip(points, lines) if line is not None
        ):
            offset = 0.0
        lines = [None if line is None else dict(line, time=line["time"] - offset) for line in lines]
        for number_in_path, (point, line) in enumerate(zip(points, lines)):
            pin, edge = point["pin"], point["edge"]
            slew = pins.get(pin, {}).get(analysis, {}).get(edge, {}).get("slew")
            if slew is None:
                raise OpenStaError(f"{where}: no slew property for {pin}")
            if line is None:
                # folded into the clock network line: the properties stand alone
                source_path.append({"pin": pin, "edge": edge, "arrival": _si(point["arrival"], time_scale), "slew": slew})
                continue
            if not _agree(line["time"], point["arrival"], 1.0):
                # a driving cell's delay shows on the port's report line but not in its path point;
                # the report's six digits stand there, and at the next point the two agree again
                driven = number_in_path == 0 and "/" not in pin and len(points) > 1
                if not (driven and line["time"] <= points[1]["arrival"] + ROUNDING):
                    raise OpenStaError(f"{where}: report time {line['time']} at {pin} against property {point['arrival']}")
                point = dict(point, arrival=line["time"])
            if not _agree(line["slew"] * time_scale, slew, time_scale):
                raise OpenStaError(f"{where}: path slew {line['slew']} at {pin} {edge} differs from "
                                   f"its pin property {slew / time_scale}")
            entry = {"pin": pin, "edge": edge, "arrival": _si(point["arrival"], time_scale), "slew": slew}
            if line["capacitance"] is not None:
                entry["capacitance"] = _si(line["capacitance"], capacitance_scale)
            source_path.append(entry)

        required = points[-1]["required"]
        slack = _number(slack, where)
        if required is None or slack is None:
            raise OpenStaError(f"{where}, output line {number}: check {index} has no required time or slack")
        checks.append({
            "endpoint": endpoint,
            "startpoint": startpoint,
            "path_type": path_type,
            "data_arrival_time": _si(points[-1]["arrival"], time_scale),
            "required_time": _si(required, time_scale),
            "slack": _si(slack, time_scale),
            "source_path": source_path,
        })

    # clock transitions at the launching clock pins, as report_checks prints them
    for block in blocks:
        for line in block:
            if line.get("pin") in clock_pins:
                reported = line["slew"] * time_scale
                transition = clock_pins[line["pin"]][line["edge"]]
                if not _agree(reported, transition, time_scale):
                    raise OpenStaError(f"{where}: clock slew {line['slew']} at {line['pin']} against "
                                       f"a clock transition of {transition} s")
                clock_pins[line["pin"]][line["edge"]] = reported
    for pin, slews in clock_pins.items():
        for edge, slew in slews.items():
            pins[pin][analysis][edge]["slew"] = _si(round(slew / time_scale, 6), time_scale)
    return checks


def _agree(first: float, second: float, unit: float) -> bool:
    return abs(first - second) <= ROUNDING * unit + SINGLE_PRECISION * max(abs(first), abs(second))


def _report_blocks(lines: list[str], where: str) -> list[list[dict]]:
    """Pin lines of each path's data arrival part, in report order."""
    blocks, block = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            if block is not None:
                raise OpenStaError(f"{where}: a report path has no data arrival time line")
            block = []
            continue
        if block is None:
            continue
        if line.strip().endswith("data arrival time"):
            blocks.append(block)
            block = None
            continue
        if line.strip().endswith("clock network delay"):
            # a clock used as data: its points are folded into this line
            block.append({"folded": True})
            continue
        match = REPORT_PIN_LINE.match(line)
        if match:
            numbers = [float(value) for value in match["numbers"].split()]
            block.append({
                "pin": match["pin"], "edge": EDGES[match["edge"]],
                "capacitance": numbers[0] if len(numbers) == 4 else None,
                "slew": numbers[-3], "time": numbers[-1],
            })
    if block is not None:
        raise OpenStaError(f"{where}: the last report path has no data arrival time line")
    return blocks


def _match_report(block, points, clock_pins, where):
    """The report line of each point; lines before the first point must be clock pins."""
    folded = any(line.get("folded") for line in block)
    block = [line for line in block if not line.get("folded")]
    matched, position = [], 0
    for point in points:
        start, wanted = position, (point["pin"], point["edge"])
        while position < len(block) and (block[position]["pin"], block[position]["edge"]) != wanted:
            position += 1
        if position == len(block):
            if folded:
                matched.append(None)
                position = start
                continue
            raise OpenStaError(f"{where}: {point['pin']} {point['edge']} is not in the detail report")
        skipped = block[start:position]
        matched_lines = [line for line in matched if line is not None]
        # before the first point: a register's clock pin, or the D of a latch that gives the path its time
        instance = point["pin"].rpartition("/")[0]
        if skipped and (matched_lines or any(line["pin"] not in clock_pins and line["pin"].rpartition("/")[0] != instance
                                       for line in skipped)):
            raise OpenStaError(f"{where}: report line for {skipped[0]['pin']} is not a point of the path")
        matched.append(block[position])
        position += 1
    if position != len(block):
        raise OpenStaError(f"{where}: report line for {block[position]['pin']} after the endpoint")
    return matched


def failure_message(tcl, line: str) -> str:
    """The message of a script's `basalt failed` line."""
    try:
        return " ".join(tcl.splitlist(line)[2:])
    except tkinter.TclError:
        return line[len("basalt failed"):].strip()
