"""OpenSTA 3.1.0 wire delays, load slews and cell arc delays under each of its delay calculators."""
import argparse
import json
import math
import re
import sys
import time
import tkinter
from collections.abc import Iterable
from pathlib import Path

from ..config import ROOT
from .opensta import (
    MESSAGE_LINE, OpenStaError, _paths, _scale, failure_message, in_work_dir, run_sta, split_record, sta_script,
)

SCRIPT = ROOT / "tcl" / "opensta_dcalc.tcl"
CALCULATORS = ("lumped_cap", "dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
EDGES = ("rise", "fall")
# Properties and report_dcalc print six decimals of the library unit; the
# accessors give OpenSTA's single-precision figures in seconds.
SIX_DECIMALS = 1e-6
ROUNDING = 1.01 * SIX_DECIMALS
SINGLE_PRECISION = 2.4e-7
# Arnoldi's report_dcalc prints the lumped-capacitance lookup at the total
# capacitance, not the delay and slew it puts in the graph.
REPORTS_OWN_FIGURES = ("lumped_cap", "dmp_ceff_elmore", "dmp_ceff_two_pole")
# report_dcalc's Delay line is the table at Ceff. Where DMP's pi has no C2, the
# graph holds the 50% crossing of the fitted driver waveform instead, which its
# Newton solve stops at 1% steps: up to 8e-5 apart on the stage design.
DMP_DELAY_SPREAD = 1e-3
RECORD_FIELDS = {"units": 3, "net": 4, "slew": 5, "cell": 9, "wire": 6}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
REPORT_LINES = [
    ("pi", re.compile(rf"^Pi model C2=(?P<c2>{NUMBER}) Rpi=(?P<rpi>{NUMBER}) C1=(?P<c1>{NUMBER}), "
                      rf"Ceff=(?P<ceff>{NUMBER})$")),
    ("pvt", re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")),
    ("axis", re.compile(rf"^------- \w+ = {NUMBER}$")),
    ("axis", re.compile(rf"^\|\s+\w+ = {NUMBER}$")),
    ("index", re.compile(rf"^\|(?:\s+{NUMBER})+$")),
    ("rule", re.compile(r"^v\s+-+$")),
    ("row", re.compile(rf"^{NUMBER} \|(?:\s+{NUMBER})+$")),
    ("table", re.compile(rf"^Table value = {NUMBER}$")),
    ("scale", re.compile(rf"^PVT scale factor = {NUMBER}$")),
    ("delay", re.compile(rf"^Delay = (?P<value>{NUMBER})$")),
    ("slew", re.compile(rf"^Slew = (?P<value>{NUMBER})$")),
    ("waveform", re.compile(rf"^Driver waveform slew = (?P<value>{NUMBER})$")),
    ("blank", re.compile(r"^$")),
]


def run_dcalc(liberties, verilog, top: str, sdc, spef, calculator: str, work_dir=None,
              expected_warnings: Iterable[str] = ()) -> dict:
    """Time the design once with `sta` under one delay calculator, for max analysis.

    Returns the calculator, the run's wall time in seconds, every net arc
    (driver pin to load pin, per edge at the load) with its wire delay, load
    slew and driver slew, and every cell arc with its delay and the slew at its
    output pin, in seconds and farads. Every sta message but warnings whose
    number is in expected_warnings, a crash, an unparsed line, a missing arc or
    a figure that disagrees with its second reading raises OpenStaError naming
    the calculator.
    """
    if calculator not in CALCULATORS:
        raise OpenStaError(f"delay calculator {calculator!r} is not one of {', '.join(CALCULATORS)}")
    expected = tuple(str(number) for number in expected_warnings)
    settings = {
        "liberties": _paths(liberties, "Liberty"),
        "verilog": _paths(verilog, "Verilog"),
        "top": [top],
        "sdc": _paths([sdc], "SDC"),
        "spef": _paths([spef], "SPEF"),
        "calculator": [calculator],
    }
    script = sta_script(settings, ("liberties", "verilog"), SCRIPT)
    return in_work_dir(work_dir, f"basalt-dcalc-{calculator}-",
                       lambda folder: _run(folder, script, calculator, expected))


def run_calculators(liberties, verilog, top: str, sdc, spef, calculators: Iterable[str] = CALCULATORS,
                    work_dir=None, expected_warnings: Iterable[str] = ()) -> dict[str, dict]:
    """One run_dcalc per calculator, each in its own folder under work_dir when given."""
    results = {}
    for calculator in calculators:
        folder = None if work_dir is None else Path(work_dir) / calculator
        results[calculator] = run_dcalc(liberties, verilog, top, sdc, spef, calculator,
                                        work_dir=folder, expected_warnings=expected_warnings)
    return results


def _run(folder: Path, script: str, calculator: str, expected: tuple[str, ...]) -> dict:
    where = f"OpenSTA {calculator} run in {folder}"
    started = time.perf_counter()
    output = run_sta(folder, script, "opensta_dcalc", where, f"OpenSTA {calculator} run")
    seconds = time.perf_counter() - started
    result = parse_output(output, calculator, where=where, expected=expected)
    result["seconds"] = round(seconds, 3)
    return result


def parse_output(text: str, calculator: str, where: str | None = None, expected: tuple[str, ...] = ()) -> dict:
    """Read the lines that tcl/opensta_dcalc.tcl prints."""
    where = where or f"OpenSTA {calculator} output"
    tcl = tkinter.Tcl()
    records: dict[str, list] = {kind: [] for kind in RECORD_FIELDS}
    reports: dict[str, tuple[int, list[tuple[int, str]]]] = {}
    section = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        # sta messages may land inside a report section as well
        if MESSAGE_LINE.match(line):
            if any(line.strip().startswith(f"Warning {code}:") for code in expected):
                continue
            raise OpenStaError(f"{where}, output line {number}: {line.strip()}")
        if section is not None:
            if line == f"basalt end dcalc {section}":
                section = None
            else:
                reports[section][1].append((number, line))
            continue
        if line.startswith("basalt begin dcalc "):
            section = line.split()[3] if len(line.split()) == 4 else ""
            if not section or section in reports:
                raise OpenStaError(f"{where}, output line {number}: report section {line!r}")
            reports[section] = (number, [])
            continue
        if line.startswith("basalt failed"):
            raise OpenStaError(f"{where}, output line {number}: {failure_message(tcl, line)}")
        if line == "basalt done":
            done = True
            continue
        if done or not line.startswith("basalt "):
            raise OpenStaError(f"{where}, output line {number}: unexpected line {line!r}")
        kind, fields = split_record(tcl, line, number, where, RECORD_FIELDS)
        records[kind].append((number, line, fields))
    if section is not None:
        raise OpenStaError(f"{where}: report section {section} is not closed")
    if not done:
        raise OpenStaError(f"{where}: output ends before the run finished")
    if len(records["units"]) != 1:
        raise OpenStaError(f"{where}: expected one units record, found {len(records['units'])}")

    number, line, (time_unit, capacitance_unit, resistance_unit) = records["units"][0]
    units = {name: _scale(value, f"{where}, output line {number}")
             for name, value in zip(("time", "capacitance", "resistance"),
                                    (time_unit, capacitance_unit, resistance_unit))}
    slews = _slews(records["slew"], units["time"], where)
    cell_arcs = _cell_arcs(records["cell"], reports, slews, units, calculator, where)
    net_arcs = _net_arcs(records["net"], records["wire"], slews, cell_arcs, units["time"], where)
    return {"calculator": calculator, "net_arcs": net_arcs, "cell_arcs": cell_arcs}


def _value(text: str, where: str, number: int, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OpenStaError(f"{where}, output line {number}: {text!r} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise OpenStaError(f"{where}, output line {number}: no figure ({text}) in {line!r}")
    return value


def _seconds(value: float) -> float:
    # nine digits carry a single-precision figure exactly
    return float(f"{value:.9g}")


def _agree(seconds: float, printed: float, unit: float) -> bool:
    """An accessor's seconds against the same figure printed at six decimals of unit."""
    second = printed * unit
    return abs(seconds - second) <= ROUNDING * unit + SINGLE_PRECISION * max(abs(seconds), abs(second))


def _edge(text: str, where: str, number: int, line: str) -> str:
    if text not in EDGES:
        raise OpenStaError(f"{where}, output line {number}: edge {text!r} in {line!r}")
    return text


def _slews(records, time_unit: float, where: str) -> dict[str, dict]:
    slews = {}
    for number, line, (pin, rise, rise_printed, fall, fall_printed) in records:
        if pin in slews:
            raise OpenStaError(f"{where}, output line {number}: second slew record for {pin}")
        figures = {}
        for edge, seconds, printed in (("rise", rise, rise_printed), ("fall", fall, fall_printed)):
            seconds = _value(seconds, where, number, line)
            printed = _value(printed, where, number, line)
            if not _agree(seconds, printed, time_unit):
                raise OpenStaError(f"{where}, output line {number}: {edge} slew {seconds} s at {pin} is not "
                                   f"its property {printed} at a time unit of {time_unit} s")
            figures[edge] = _seconds(seconds)
        slews[pin] = figures
    return slews


def _cell_arcs(records, reports, slews, units, calculator, where) -> list[dict]:
    arcs = []
    by_edge: dict[tuple[str, str], list] = {}
    for number, line, (index, edge_index, from_pin, from_edge, to_pin, to_edge, role, delay, printed) in records:
        from_edge = _edge(from_edge, where, number, line)
        to_edge = _edge(to_edge, where, number, line)
        delay = _value(delay, where, number, line)
        if index not in reports:
            raise OpenStaError(f"{where}, output line {number}: no report_dcalc text for arc {index}")
        if to_pin not in slews:
            raise OpenStaError(f"{where}, output line {number}: no slew record for {to_pin}")
        report = _report(*reports.pop(index), units, where)
        arc = {"from": from_pin, "from_edge": from_edge, "to": to_pin, "to_edge": to_edge, "role": role,
               "delay": _seconds(delay), "output_slew": slews[to_pin][to_edge], "report": report}
        arcs.append(arc)
        by_edge.setdefault((edge_index, to_edge), []).append((number, line, arc, delay,
                                                             _value(printed, where, number, line)))
    if reports:
        raise OpenStaError(f"{where}: report_dcalc text for no arc: {', '.join(sorted(reports))}")

    for entries in by_edge.values():
        worst = max(delay for _, _, _, delay, _ in entries)
        for number, line, arc, delay, printed in entries:
            if not _agree(worst, printed, units["time"]):
                raise OpenStaError(f"{where}, output line {number}: edge delay property {printed} is not the "
                                   f"worst arc delay {worst} s in {line!r}")

    # the report's lookup against the graph, where the report shows the calculator's own figures
    if calculator in REPORTS_OWN_FIGURES:
        arcs_into = {}
        for arc in arcs:
            arcs_into.setdefault((arc["to"], arc["to_edge"]), []).append(arc)
        for arc in arcs:
            report = arc["report"]
            name = f"{arc['from']} {arc['from_edge']} -> {arc['to']} {arc['to_edge']}"
            spread = DMP_DELAY_SPREAD * arc["delay"] if calculator.startswith("dmp_") else 0.0
            if (not _agree(arc["delay"], report["delay"] / units["time"], units["time"])
                    and abs(arc["delay"] - report["delay"]) > spread):
                raise OpenStaError(f"{where}: arc {name} delay {arc['delay']} s, report_dcalc {report['delay']} s")
            slew = report["driver_waveform_slew"] if report["driver_waveform_slew"] is not None else report["slew"]
            alone = len(arcs_into[(arc["to"], arc["to_edge"])]) == 1
            differs = not _agree(arc["output_slew"], slew / units["time"], units["time"])
            if (alone and differs) or (not alone and differs and slew > arc["output_slew"]):
                raise OpenStaError(f"{where}: arc {name} slew {slew} s in report_dcalc, "
                                   f"{arc['output_slew']} s at the pin")
    return arcs


def _report(begin: int, lines: list[tuple[int, str]], units: dict, where: str) -> dict:
    """The figures of one arc's report_dcalc text, in seconds, farads and ohms."""
    found: dict[str, list] = {}
    for number, line in lines:
        for kind, pattern in REPORT_LINES:
            match = pattern.match(line)
            if match:
                found.setdefault(kind, []).append(match)
                break
        else:
            raise OpenStaError(f"{where}, output line {number}: report_dcalc line not understood: {line!r}")
    location = f"{where}, report_dcalc text after output line {begin}"
    for kind in ("delay", "slew"):
        if len(found.get(kind, [])) != 1:
            raise OpenStaError(f"{location}: {len(found.get(kind, []))} {kind} lines")
    for kind in ("waveform", "pi"):
        if len(found.get(kind, [])) > 1:
            raise OpenStaError(f"{location}: {len(found[kind])} {kind} lines")

    def time_value(kind):
        return _seconds(float(found[kind][0]["value"]) * units["time"]) if kind in found else None

    report = {"delay": time_value("delay"), "slew": time_value("slew"),
              "driver_waveform_slew": time_value("waveform"), "ceff": None, "pi": None}
    if "pi" in found:
        match = found["pi"][0]
        report["ceff"] = _seconds(float(match["ceff"]) * units["capacitance"])
        report["pi"] = {"c2": _seconds(float(match["c2"]) * units["capacitance"]),
                        "rpi": _seconds(float(match["rpi"]) * units["resistance"]),
                        "c1": _seconds(float(match["c1"]) * units["capacitance"])}
    return report


def _net_arcs(net_records, wire_records, slews, cell_arcs, time_unit, where) -> list[dict]:
    wires: dict[tuple[str, str, str], float] = {}
    for number, line, (edge_index, driver, load, edge, delay, printed) in wire_records:
        edge = _edge(edge, where, number, line)
        delay = _value(delay, where, number, line)
        printed = _value(printed, where, number, line)
        if (driver, load, edge) in wires:
            raise OpenStaError(f"{where}, output line {number}: second {edge} wire arc from {driver} to {load}")
        if not _agree(delay, printed, time_unit):
            raise OpenStaError(f"{where}, output line {number}: wire delay {delay} s is not its edge property "
                               f"{printed} at a time unit of {time_unit} s in {line!r}")
        wires[(driver, load, edge)] = _seconds(delay)

    tcl = tkinter.Tcl()
    driven_edges = {(arc["to"], arc["to_edge"]) for arc in cell_arcs}
    arcs = []
    for number, line, (driver, is_port, net, loads) in net_records:
        try:
            loads = tcl.splitlist(loads)
        except tkinter.TclError:
            raise OpenStaError(f"{where}, output line {number}: unreadable load list in {line!r}") from None
        for pin in (driver, *loads):
            if pin not in slews:
                raise OpenStaError(f"{where}, output line {number}: no slew record for {pin}")
        for edge in EDGES:
            if loads and is_port != "1" and (driver, edge) not in driven_edges:
                raise OpenStaError(f"{where}, output line {number}: no cell arc gives {driver} its {edge} edge")
            for load in loads:
                if (driver, load, edge) not in wires:
                    raise OpenStaError(f"{where}, output line {number}: no {edge} wire arc from {driver} to {load}")
                arcs.append({"net": net, "driver": driver, "load": load, "edge": edge,
                             "wire_delay": wires.pop((driver, load, edge)),
                             "load_slew": slews[load][edge], "driver_slew": slews[driver][edge]})
    if wires:
        driver, load, edge = next(iter(wires))
        raise OpenStaError(f"{where}: wire arc from {driver} to {load} ({edge}) joins no driver and load "
                           f"of the netlist")
    return arcs


def summarise(results: dict[str, dict]) -> dict:
    """Per net arc and edge, each calculator's wire delay, load slew and driver slew."""
    if not results:
        raise OpenStaError("no delay calculator run to summarise")
    keyed = {}
    for calculator, result in results.items():
        keyed[calculator] = {(arc["driver"], arc["load"], arc["edge"]): arc for arc in result["net_arcs"]}
    first, *others = keyed
    for calculator in others:
        if keyed[calculator].keys() != keyed[first].keys():
            missing = sorted(keyed[first].keys() ^ keyed[calculator].keys())[0]
            raise OpenStaError(f"net arc {missing} is in one of the {first} and {calculator} runs only")

    net_arcs = []
    for key, arc in keyed[first].items():
        entry = {"net": arc["net"], "driver": arc["driver"], "load": arc["load"], "edge": arc["edge"]}
        for figure in ("wire_delay", "load_slew", "driver_slew"):
            entry[figure] = {calculator: keyed[calculator][key][figure] for calculator in keyed}
        net_arcs.append(entry)
    return {
        "units": "seconds, farads, ohms",
        "analysis": "max",
        "seconds": {calculator: result["seconds"] for calculator, result in results.items() if "seconds" in result},
        "net_arcs": net_arcs,
        "cell_arcs": {calculator: result["cell_arcs"] for calculator, result in results.items()},
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m basalt_arrival.reference.dcalc",
        description="OpenSTA wire delays and load slews per net arc under each delay calculator")
    parser.add_argument("--liberty", action="append", required=True)
    parser.add_argument("--verilog", action="append", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--calculator", action="append", choices=CALCULATORS)
    parser.add_argument("--expected-warning", action="append", default=[])
    parser.add_argument("--work-dir")
    parser.add_argument("--json", required=True)
    options = parser.parse_args(argv)

    command = " ".join(["python -m basalt_arrival.reference.dcalc", *(argv if argv is not None else sys.argv[1:])])
    try:
        results = run_calculators(options.liberty, options.verilog, options.top, options.sdc, options.spef,
                                  calculators=options.calculator or CALCULATORS, work_dir=options.work_dir,
                                  expected_warnings=options.expected_warning)
        summary = {"generated": f"by {command}", **summarise(results)}
    except OpenStaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(options.json)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(summary, indent=1) + "\n")
    partial.replace(output)
    for calculator, seconds in summary["seconds"].items():
        print(f"{calculator}: {seconds:.2f} s")
    print(f"{len(summary['net_arcs'])} net arcs and edges written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
