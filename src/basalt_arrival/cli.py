import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .config import ROOT, gmin, load_settings
from .errors import BasaltError
from .liberty.table import LibertyError


def _characterise(arguments) -> int:
    from .characterise.cells import cell_spec
    from .characterise.library import build_library, library_name
    from .characterise.run import characterise
    from .characterise.unseen import load_points
    from .liberty.writer import write_atomic

    settings = load_settings(arguments.config)
    gmin(settings)
    if arguments.corner not in settings.corners:
        raise BasaltError(f"corner {arguments.corner} is not in {arguments.config}")
    corner = settings.corners[arguments.corner]
    specs = [cell_spec(name) for name in arguments.cells]
    points = load_points(arguments.unseen / f"{corner.name}.json") if not arguments.no_unseen else {}

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as executor:
        results = characterise(settings, corner, specs, executor, points)

    command = f"basalt-arrival characterise --corner {corner.name} --cells {' '.join(arguments.cells)}"
    text = build_library(corner, results, command)
    summary = {
        result.spec.name: {
            "max_capacitance": result.max_capacitance,
            "max_capacitance_slews": result.max_capacitance_slews,
            "capacitance": result.capacitance,
            "capacitance_second": result.capacitance_rc,
            "tables": {f"{t.arc.related}/{t.in_edge}": {"slews": len(t.slews), "loads": len(t.loads),
                                                         "rounds": t.rounds} for t in result.tables},
        } for result in results}
    unseen = {result.spec.name: {f"{t.arc.related}/{t.in_edge}": t.unseen for t in result.tables}
              for result in results}

    out = arguments.out / f"{library_name(corner)}.lib"
    folder = arguments.work / corner.name
    write_atomic(folder / "summary.json", json.dumps(summary, indent=1, sort_keys=True))
    write_atomic(folder / "unseen.json", json.dumps(unseen, indent=1, sort_keys=True))
    write_atomic(out, text)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out} "
          f"({len(results)} cells, {time.monotonic() - started:.1f} s)")
    return 0


def _unseen_points(arguments) -> int:
    from .characterise.unseen import dump_points, generate
    from .liberty.writer import write_atomic

    data = generate(arguments.library, arguments.seed, arguments.count)
    data["generator"] = (f"basalt-arrival unseen-points --library {arguments.library} "
                         f"--seed {arguments.seed} --count {arguments.count}")
    write_atomic(arguments.output, dump_points(data))
    print(f"wrote {arguments.output}")
    return 0


def _unseen_gate(arguments) -> int:
    from .characterise.unseen import judge, report

    rows = judge(arguments.library, arguments.points, arguments.results)
    print(report(rows))
    failed = [row for row in rows if not row.passed]
    print(f"unseen points: {len(rows) - len(failed)} of {len(rows)} tables within 5% or 2 ps")
    return 1 if failed else 0


def _capacitance_check(arguments) -> int:
    from .characterise.checks import capacitance_rows, capacitance_report

    path = Path(arguments.summary)
    try:
        summary = json.loads(path.read_text()) if path.is_file() else None
    except ValueError as error:
        raise BasaltError(f"{path}: garbled summary ({error})") from None
    rows = capacitance_rows(summary, path)
    print(capacitance_report(rows))
    return 0 if all(row.passed for row in rows) else 1


def _max_capacitance_check(arguments) -> int:
    from .characterise.checks import max_capacitance_report, max_capacitance_rows
    from .liberty.reader import read_liberty

    rows = max_capacitance_rows(read_liberty(arguments.library))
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
    output = arguments.output or ROOT / "doc" / "reports" / f"characterisation_{corner.split('_')[0]}.md"
    text = write_report(corner, library, points, arguments.work, arguments.signoff_report)
    write_atomic(output, text)
    print(f"wrote {output}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="basalt-arrival")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="characterise cells at one corner and write Liberty")
    run.add_argument("--corner", required=True)
    run.add_argument("--cells", nargs="+", required=True)
    run.add_argument("--config", type=Path, default=ROOT / "signoff" / "basalt.toml")
    run.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    run.add_argument("--work", type=Path, default=ROOT / "build" / "characterise")
    run.add_argument("--unseen", type=Path, default=ROOT / "tests" / "cases" / "unseen")
    run.add_argument("--no-unseen", action="store_true", help="skip the unseen points (first build only)")
    run.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    run.set_defaults(handler=_characterise)

    points = commands.add_parser("unseen-points", help="draw the unseen points from a library's grids")
    points.add_argument("--library", type=Path, required=True)
    points.add_argument("--output", type=Path, required=True)
    points.add_argument("--seed", type=int, default=20261219)
    points.add_argument("--count", type=int, default=20)
    points.set_defaults(handler=_unseen_points)

    gate = commands.add_parser("unseen-gate", help="worst unseen-point error of every table")
    gate.add_argument("--library", type=Path, required=True)
    gate.add_argument("--points", type=Path, required=True)
    gate.add_argument("--results", type=Path, required=True)
    gate.set_defaults(handler=_unseen_gate)

    check = commands.add_parser("capacitance-check", help="pin capacitance against its second definition")
    check.add_argument("--summary", type=Path, required=True)
    check.set_defaults(handler=_capacitance_check)

    limit = commands.add_parser("max-capacitance-check",
                                help="output slew at max_capacitance and the fastest input, from the tables")
    limit.add_argument("--library", type=Path, required=True)
    limit.set_defaults(handler=_max_capacitance_check)

    pending = commands.add_parser("pending-check", help="print the pending list; fail on an accuracy row")
    pending.add_argument("pending", type=Path, nargs="?", default=ROOT / "signoff" / "pending")
    pending.set_defaults(handler=_pending_check)

    report = commands.add_parser("report", help="write the characterisation report of the last build")
    report.add_argument("--corner", default="tt_025C_1v80")
    report.add_argument("--library", type=Path, help="default: the fresh build of the corner")
    report.add_argument("--points", type=Path, help="default: the corner's committed unseen points")
    report.add_argument("--work", type=Path, default=ROOT / "build" / "characterise")
    report.add_argument("--signoff-report", type=Path, default=ROOT / "build" / "signoff" / "basalt" / "report.json")
    report.add_argument("--output", type=Path, help="default: doc/reports/characterisation_PROCESS.md")
    report.set_defaults(handler=_report)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (BasaltError, LibertyError) as error:
        print(f"basalt-arrival: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
