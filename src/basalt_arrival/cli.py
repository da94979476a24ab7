import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from importlib import metadata
from pathlib import Path

from .characterise.cells import EXTRACTED
from .config import ROOT, SIGNOFF_CONFIG, gmin, load_settings
from .errors import BasaltError
from .liberty.table import LibertyError

DEFAULT_WORK = ROOT / "build" / "characterise"


def _count(value: int, option: str) -> int:
    if value < 1:
        raise BasaltError(f"{option} must be 1 or more, got {value}")
    return value


def _library_cells(path: Path) -> list[str]:
    """Cell names of a Liberty file, read by pattern so that a broken file still names them."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BasaltError(f"{path}: cannot read: {error.strerror or error}") from None
    return re.findall(r"^\s*cell\s*\(\s*\"?([^\s\"()]+)\"?\s*\)", text, re.MULTILINE)


def characterise_command(corner: str, cells: list[str], no_unseen: bool) -> str:
    """The command line recorded in the library and the summary."""
    command = f"basalt-arrival characterise --corner {corner} --cells {' '.join(cells)}"
    return command + (" --no-unseen" if no_unseen else "")


def _characterise(arguments) -> int:
    from .characterise.cells import cell_spec
    from .characterise.library import build_library, library_name
    from .characterise.power import power_summary
    from .characterise.run import characterise
    from .characterise.constraint import constraint_summary, load_points as load_constraint_points, unseen_results
    from .characterise.unseen import load_points
    from .liberty.writer import write_atomic
    from .spice.runner import use_run_root

    jobs = _count(arguments.jobs, "--jobs")
    settings = load_settings(arguments.config)
    gmin(settings)
    corner = settings.corner(arguments.corner)
    specs = [cell_spec(name) for name in arguments.cells]
    points = load_points(arguments.unseen / f"{corner.name}.json") if not arguments.no_unseen else {}
    latches = [spec.name for spec in specs if spec.latch is not None]
    constraint_points = {}
    if latches and not arguments.no_unseen:
        constraint_points = load_constraint_points(arguments.unseen / f"constraints_{corner.name}.json")

    # a subset run never replaces a fuller library
    out = arguments.out / f"{library_name(corner)}.lib"
    if out.exists():
        dropped = sorted(set(_library_cells(out)) - set(arguments.cells))
        if dropped:
            raise BasaltError(f"{out} holds {', '.join(dropped)}, which this run would drop; "
                              f"name every cell of the library, or remove the file or give another --out "
                              f"to build fewer cells")

    # run folders: --work, then $BASALT_RUN
    work = arguments.work or DEFAULT_WORK
    if arguments.work is not None or "BASALT_RUN" not in os.environ:
        use_run_root(work / "run")

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        results = characterise(settings, corner, specs, executor, points, arguments.netlists, constraint_points)

    command = characterise_command(corner.name, arguments.cells, arguments.no_unseen)
    text = build_library(corner, results, command)
    summary = {"command": command, "corner": corner.name, "cells": {
        result.spec.name: {
            "max_capacitance": result.max_capacitance,
            "max_capacitance_slews": result.max_capacitance_slews,
            "capacitance": result.capacitance,
            "capacitance_second": result.capacitance_rc,
            "tables": {t.arc.key(t.in_edge): {"slews": len(t.slews), "loads": len(t.loads),
                                                         "rounds": t.rounds} for t in result.tables},
            **({"power": power_summary(result.power)} if result.power is not None else {}),
            **({"constraints": constraint_summary(result.constraints)} if result.constraints is not None else {}),
        } for result in results}}
    unseen = {result.spec.name: {t.arc.key(t.in_edge): t.unseen for t in result.tables}
              for result in results}

    folder = work / corner.name
    write_atomic(folder / "summary.json", json.dumps(summary, indent=1, sort_keys=True))
    write_atomic(folder / "unseen.json", json.dumps(unseen, indent=1, sort_keys=True))
    constrained = {}
    for result in results:
        if result.constraints is not None:
            constrained.update(unseen_results(result.constraints))
    write_atomic(folder / "constraint_unseen.json", json.dumps(constrained, indent=1, sort_keys=True))
    write_atomic(out, text)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out} "
          f"({len(results)} cells, {time.monotonic() - started:.1f} s)")
    return 0


def _unseen_points(arguments) -> int:
    from .characterise.constraint import generate_points
    from .characterise.unseen import dump_points, generate
    from .liberty.writer import write_atomic

    count = _count(arguments.count, "--count")
    data = generate(arguments.library, arguments.seed, count)
    generator = f"basalt-arrival unseen-points --library {arguments.library} --seed {arguments.seed} --count {count}"
    data["generator"] = generator
    write_atomic(arguments.output, dump_points(data))
    print(f"wrote {arguments.output}")
    if arguments.constraint_output:
        latches = sorted(set(_library_cells(arguments.library)) & _latch_names())
        if len(latches) != 1:
            raise BasaltError(f"{arguments.library}: {len(latches)} latch cells, the constraint points take one")
        constraint = generate_points(arguments.library, latches[0], arguments.seed, count)
        constraint["generator"] = f"{generator} --constraint-output {arguments.constraint_output}"
        write_atomic(arguments.constraint_output, dump_points(constraint))
        print(f"wrote {arguments.constraint_output}")
    return 0


def _unseen_gate(arguments) -> int:
    from .characterise.constraint import judge_unseen, unseen_report
    from .characterise.unseen import judge, report

    latches = sorted(set(_library_cells(arguments.library)) & _latch_names())
    if latches and not (arguments.constraint_points and arguments.constraint_results):
        raise BasaltError(f"{arguments.library} holds {', '.join(latches)}, whose constraint tables need "
                          f"--constraint-points and --constraint-results")

    rows = judge(arguments.library, arguments.points, arguments.results)
    print(report(rows))
    failed = [row for row in rows if not row.passed]
    print(f"unseen points: {len(rows) - len(failed)} of {len(rows)} delay and slew tables within 5% or 2 ps")
    if arguments.constraint_points or arguments.constraint_results:
        constraint_rows = judge_unseen(arguments.library, arguments.constraint_points, arguments.constraint_results)
        print()
        print(unseen_report(constraint_rows))
        failed += [row for row in constraint_rows if not row.passed]
    return 1 if failed else 0


def _constraint_check(arguments) -> int:
    from .characterise.checks import summary_cells
    from .characterise.constraint import second_definition_report, second_definition_rows
    from .characterise.report import read_json

    cells = summary_cells(read_json(arguments.summary, "characterisation summary"), arguments.summary)
    latches = {name: entry.get("constraints") for name, entry in cells.items() if name in _latch_names()}
    if not latches:
        raise BasaltError(f"{arguments.summary}: no latch, so no constraints to check")
    rows = []
    for name, summary in sorted(latches.items()):
        rows += second_definition_rows(summary, f"{arguments.summary}: {name}")
    print(second_definition_report(rows))
    return 0 if all(row.passed for row in rows) else 1


def _latch_names() -> set[str]:
    from .characterise.cells import CELLS

    return {name for name, spec in CELLS.items() if spec.latch is not None}


def _capacitance_check(arguments) -> int:
    from .characterise.checks import capacitance_report, capacitance_rows, receiver_report, receiver_rows
    from .characterise.report import read_json

    summary = read_json(arguments.summary, "characterisation summary")
    rows = capacitance_rows(summary, arguments.summary)
    receivers = receiver_rows(summary, arguments.summary)
    print(capacitance_report(rows))
    print()
    print(receiver_report(receivers))
    return 0 if all(row.passed for row in rows + receivers) else 1


def _power_check(arguments) -> int:
    from .characterise.power import power_report, power_rows
    from .characterise.report import read_json
    from .pending import listed_misses, read_pending

    rows = power_rows(read_json(arguments.summary, "characterisation summary"), arguments.summary)
    pending = read_pending(arguments.pending)
    print(power_report(rows, {row.key for row in pending}))
    failed = [row.key for row in rows if not row.passed]
    unlisted, stale = listed_misses(failed, pending, "power:")
    for key in failed:
        print(f"{'miss' if key in unlisted else 'listed miss'}: {key}")
    for row in stale:
        print(f"error: nothing fails under the pending row {row.key} (line {row.line}); remove it")
    return 1 if unlisted or stale else 0


def _max_capacitance_check(arguments) -> int:
    from .characterise.checks import max_capacitance_report, max_capacitance_rows
    from .liberty.reader import read_liberty

    rows = max_capacitance_rows(read_liberty(arguments.library))
    print(f"library {arguments.library}")
    print(max_capacitance_report(rows))
    return 0 if all(row.passed for row in rows) else 1


def _pending_check(arguments) -> int:
    from .pending import accuracy_rows, read_pending

    rows = read_pending(arguments.pending)
    print(f"pending list {arguments.pending}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key:44} {row.reason}")
    blocked = accuracy_rows(rows)
    for row in blocked:
        print(f"error: accuracy check on the pending list: {row.key} (line {row.line})")
    return 1 if blocked else 0


def _report(arguments) -> int:
    from .characterise.report import write_report
    from .liberty.writer import write_atomic

    corner = arguments.corner
    library = arguments.library or ROOT / "build" / "lib" / f"basalt_lpflow__{corner}.lib"
    points = arguments.points or ROOT / "tests" / "cases" / "unseen" / f"{corner}.json"
    output = arguments.output or ROOT / "doc" / "reports" / f"characterisation_{corner}.md"
    text = write_report(corner, library, points, arguments.work, arguments.signoff_report)
    write_atomic(output, text)
    print(f"wrote {output}")
    return 0


def _time(arguments) -> int:
    from .liberty.writer import write_atomic
    from .timing.analysis import analyse, load_design

    _count(arguments.paths, "--paths")
    design = load_design(arguments.liberty, arguments.verilog, arguments.top, arguments.sdc,
                         arguments.spef, arguments.wire_model)
    result = analyse(design, arguments.analysis, arguments.from_pin, tuple(arguments.through or ()),
                     arguments.to_pin, arguments.paths)
    if arguments.json is not None:
        write_atomic(arguments.json, json.dumps(result.json(), indent=1))
    sys.stdout.write(result.report())
    return 0


def _wire(arguments) -> int:
    from .liberty.writer import write_atomic
    from .wire.bare import time_bare_nets
    from .wire.two_pole import FALLBACKS

    result = time_bare_nets(arguments.spef, arguments.net, arguments.model, arguments.input_slew)
    write_atomic(arguments.json, json.dumps(result, indent=1))
    loads = [(net, pin, figures["fit"]) for net, entry in result.items() for pin, figures in entry["loads"].items()]
    fallbacks = [(net, pin, form) for net, pin, form in loads if form in FALLBACKS]
    print(f"{len(result)} nets, {len(loads)} loads, model {arguments.model}, input slew {arguments.input_slew:g} s")
    if arguments.model == "two-pole":
        print(f"two-pole fit fell back to fewer moments at {len(fallbacks)} of {len(loads)} loads")
        for net, pin, form in fallbacks:
            print(f"  {net} {pin}: {form}")
    return 0


def _stage_gate(arguments) -> int:
    from .liberty.writer import write_atomic
    from .pending import read_pending
    from .reference.stage import read_stages, read_table
    from .reference.stage_gate import gate, read_gated, report, rows, write_gated

    stage_set = read_stages(arguments.stages)
    measured = read_table(arguments.measured)
    try:
        timing = json.loads(arguments.timing.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BasaltError(f"{arguments.timing}: {error}") from None
    compared = rows(measured, stage_set, timing)
    if arguments.write_gated:
        write_atomic(arguments.gated, write_gated(compared, arguments.measured, arguments.timing))
        print(f"wrote {arguments.gated}")
        return 0
    gated = read_gated(arguments.gated)
    keys = {row.key for row in read_pending(arguments.pending)}
    result = gate(compared, gated, keys)
    print(report(result, gated))
    return 0 if result.passed else 1


class _DefaultsShown(argparse.HelpFormatter):
    """Help text with the default, where there is one that the text does not give."""

    def _get_help_string(self, action):
        text = action.help or ""
        if action.default in (None, False, argparse.SUPPRESS) or "default:" in text or action.required:
            return text
        return f"{text} (default: %(default)s)"


def _version() -> str:
    try:
        return metadata.version("basalt-arrival")
    except metadata.PackageNotFoundError:
        return "unknown (not installed)"


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="basalt-arrival", allow_abbrev=False,
                                     description="Characterise sky130 lpflow cells into Liberty and check the result.")
    parser.add_argument("--version", action="version", version=f"%(prog)s {_version()}")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help_text):
        return commands.add_parser(name, help=help_text, description=help_text, allow_abbrev=False,
                                   formatter_class=_DefaultsShown)

    run = command("characterise", "characterise cells at one corner and write Liberty")
    run.add_argument("--corner", required=True, help="corner name from the sign-off configuration")
    run.add_argument("--cells", nargs="+", required=True, metavar="CELL",
                     help="every cell of the corner's library; a run on fewer refuses to replace a fuller library")
    run.add_argument("--config", type=Path, default=SIGNOFF_CONFIG,
                     help="sign-off configuration; its include is read relative to the project's root")
    run.add_argument("--netlists", type=Path, default=EXTRACTED,
                     help="folder of the extracted netlists, CELL.spice, that signoff extract writes")
    run.add_argument("--out", type=Path, default=ROOT / "build" / "lib", help="folder for the Liberty file")
    run.add_argument("--work", type=Path, default=None,
                     help=f"folder for the summary, the unseen-point results and the run folders "
                          f"(default: $BASALT_RUN for run folders if set, else {DEFAULT_WORK})")
    run.add_argument("--unseen", type=Path, default=ROOT / "tests" / "cases" / "unseen",
                     help="folder of the committed unseen points, one CORNER.json a corner")
    run.add_argument("--no-unseen", action="store_true", help="skip the unseen points (first build only)")
    run.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                     help="ngspice processes at once, one thread each")
    run.set_defaults(handler=_characterise)

    points = command("unseen-points", "draw the unseen points from a library's grids")
    points.add_argument("--library", type=Path, required=True, help="Liberty whose grids the points avoid")
    points.add_argument("--output", type=Path, required=True, help="point file to write")
    points.add_argument("--seed", type=int, default=20261219, help="seed of the random draw")
    points.add_argument("--count", type=int, default=20, help="points a table")
    points.add_argument("--constraint-output", type=Path,
                        help="point file of the latch's constraint tables to write as well")
    points.set_defaults(handler=_unseen_points)

    gate = command("unseen-gate", "worst unseen-point error of every table, against 5%% or 2 ps")
    gate.add_argument("--library", type=Path, required=True, help="Liberty to judge")
    gate.add_argument("--points", type=Path, required=True, help="committed unseen points of the corner")
    gate.add_argument("--results", type=Path, required=True, help="unseen.json of the characterisation run")
    gate.add_argument("--constraint-points", type=Path,
                      help="committed unseen points of the latch's constraint tables (needed with a latch)")
    gate.add_argument("--constraint-results", type=Path,
                      help="constraint_unseen.json of the characterisation run (needed with a latch)")
    gate.set_defaults(handler=_unseen_gate)

    check = command("capacitance-check",
                    "pin and receiver capacitance against their second definitions, within 10%%")
    check.add_argument("--summary", type=Path, required=True, help="summary.json of the characterisation run")
    check.set_defaults(handler=_capacitance_check)

    second = command("constraint-check", "the latch's setup and hold against direct transients at the found value, "
                                         "short of it by the bound and 30%% short")
    second.add_argument("--summary", type=Path, required=True, help="summary.json of the characterisation run")
    second.set_defaults(handler=_constraint_check)

    power = command("power-check", "leakage at a thousandth of gmin, one state against the ground return, and every "
                                   "probed energy against a longer window; a failure listed on the pending list is "
                                   "reported and does not fail")
    power.add_argument("--summary", type=Path, required=True, help="summary.json of the characterisation run")
    power.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending", help="pending list")
    power.set_defaults(handler=_power_check)

    limit = command("max-capacitance-check",
                    "output slew at max_capacitance and the fastest input, from the tables, within 2%% of 1.5 ns")
    limit.add_argument("--library", type=Path, required=True, help="Liberty to check")
    limit.set_defaults(handler=_max_capacitance_check)

    pending = command("pending-check", "print the pending list; fail on an accuracy row")
    pending.add_argument("pending", type=Path, nargs="?", default=ROOT / "signoff" / "pending",
                         help="pending list")
    pending.set_defaults(handler=_pending_check)

    timing = command("time", "time a design and print its worst paths as report_checks does")
    timing.add_argument("--liberty", type=Path, action="append", required=True, metavar="LIB",
                        help="Liberty file; give it again for more, the first that holds a cell serves it")
    timing.add_argument("--verilog", type=Path, required=True, metavar="NETLIST", help="structural Verilog netlist")
    timing.add_argument("--top", required=True, metavar="MODULE", help="top module")
    timing.add_argument("--sdc", type=Path, required=True, metavar="CONSTRAINTS", help="SDC file")
    timing.add_argument("--spef", type=Path, metavar="PARASITICS",
                        help="SPEF; without it wires are ideal and carry only pin capacitance and set_load")
    timing.add_argument("--wire-model", choices=("lumped", "elmore", "two-pole"),
                        help="wire model (default: two-pole with a SPEF, else lumped); lumped is the total"
                             " capacitance with no wire delay")
    timing.add_argument("--analysis", default="max", choices=("max", "min"), help="latest (setup) or earliest (hold)")
    timing.add_argument("--from", dest="from_pin", metavar="PIN", help="only paths from this startpoint")
    timing.add_argument("--through", action="append", metavar="PIN",
                        help="only paths through this pin; give it again for more, in path order")
    timing.add_argument("--to", dest="to_pin", metavar="PIN", help="only paths to this endpoint")
    timing.add_argument("--paths", type=int, default=1, metavar="N",
                        help="worst path to each of up to N endpoints in every path group")
    timing.add_argument("--json", type=Path, metavar="FILE", help="write the paths and every pin's figures, in SI units")
    timing.set_defaults(handler=_time)

    wire = command("wire", "time bare nets of a SPEF from an ideal ramp at each driver, with their reduced pi")
    wire.add_argument("--spef", type=Path, required=True, metavar="PARASITICS", help="SPEF with the nets")
    wire.add_argument("--net", action="append", metavar="NAME", help="net to time; give it again for more (default: every net)")
    wire.add_argument("--model", required=True, choices=("elmore", "two-pole"), help="wire model")
    wire.add_argument("--input-slew", type=float, default=0.0, metavar="SECONDS",
                      help="20%%-80%% slew of the driver's ramp; 0 is a step")
    wire.add_argument("--json", type=Path, required=True, metavar="FILE",
                      help="delay and slew of every load and the reduced pi, in seconds, farads and ohms")
    wire.set_defaults(handler=_wire)

    stages = command("stage-gate", "wire delay and slew of the supported stage class against ngspice")
    stages.add_argument("--timing", type=Path, required=True, help="time --json of the stage design")
    stages.add_argument("--measured", type=Path, default=ROOT / "build" / "stages" / "measured.json",
                        help="ngspice stage table")
    stages.add_argument("--stages", type=Path, default=ROOT / "tests" / "cases" / "stages" / "stages.json",
                        help="stage list")
    stages.add_argument("--gated", type=Path, default=ROOT / "tests" / "cases" / "stages" / "gated.toml",
                        help="committed shielding limit and gated stages")
    stages.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending",
                        help="pending list, which must name every class above the limit")
    stages.add_argument("--write-gated", action="store_true",
                        help="set the limits from the fit half and write the gated set instead of gating")
    stages.set_defaults(handler=_stage_gate)

    report = command("report", "write the characterisation report of the last build")
    report.add_argument("--corner", default="tt_025C_1v80", help="corner of the build")
    report.add_argument("--library", type=Path,
                        help="Liberty to report (default: the fresh build, build/lib/basalt_lpflow__CORNER.lib)")
    report.add_argument("--points", type=Path,
                        help="unseen points (default: the committed tests/cases/unseen/CORNER.json)")
    report.add_argument("--work", type=Path, default=DEFAULT_WORK, help="work folder of the characterisation run")
    report.add_argument("--signoff-report", type=Path, default=ROOT / "build" / "signoff" / "basalt" / "report.json",
                        help="report.json of the sign-off run")
    report.add_argument("--output", type=Path,
                        help="report to write (default: doc/reports/characterisation_CORNER.md)")
    report.set_defaults(handler=_report)
    return parser


def main(argv=None) -> int:
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (BasaltError, LibertyError) as error:
        print(f"basalt-arrival: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("basalt-arrival: interrupted, ngspice runs stopped", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
