#!/usr/bin/env python3
"""Times the timing-graph lesson's netlists with basalt-arrival and OpenSTA, beside the lesson's own figures."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from basalt_arrival.reference.opensta import run_opensta  # noqa: E402
from basalt_arrival.timing.analysis import analyse, load_design  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CASE = ROOT / "tests" / "cases" / "timing_graph_lesson"
NS = 1e-9
# section "Slew travels, and merges at a pin": arrival at ffc/D, and slew at g/Y where the lesson gives it
HOOK = [("inv_1", 1, 0.4415, None), ("inv_1", 32, 0.4497, 0.0781), ("inv_1", 64, 0.4562, None),
        ("inv_4", 1, 0.4415, None), ("inv_4", 32, 0.4424, None), ("inv_4", 64, 0.4454, None)]
# section "Latest for setup, earliest for hold": arrival at ff2/D and slack
PATH2 = [("max", 0.3789, 0.5329), ("min", 0.2350, 0.2555)]


def figures(result: dict, pin: str | None) -> tuple[float, float | None, float]:
    check = result["checks"][0]
    slews = {point["pin"]: point["slew"] for point in check["source_path"]}
    return check["data_arrival_time"] / NS, None if pin is None else slews[pin] / NS, check["slack"] / NS


def show(value: float | None, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, help="markdown report to write; printed when not given")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    lines = [
        "# Timing-graph lesson: basalt-arrival beside OpenSTA and the lesson",
        "",
        f"Written by `scripts/lesson_case.py` at commit {commit or 'unknown'}. The netlists are those of "
        "`tests/cases/timing_graph_lesson`, rebuilt from the lesson \"The timing graph: arrival times and slew\", "
        "timed on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` with ideal wires. Our figures come from "
        "`basalt-arrival time`, OpenSTA's from OpenSTA 3.1.0 read at six decimals, in the same run.",
        "",
        "The hook, paths through g/A to ffc/D (section \"Slew travels, and merges at a pin\"), with a 0.05 ns "
        "transition on en and no input delay there:",
        "",
        "| w | sink flops | lesson (ns) | ours (ns) | OpenSTA (ns) | lesson g/Y slew (ns) | ours g/Y slew (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for driver, loads, lesson, lesson_slew in HOOK:
        netlist = CASE / f"hook_{driver}_{loads}.v"
        design = load_design([KIT], netlist, "hook", CASE / "constraints.sdc")
        ours = figures(analyse(design, "max", None, ("g/A",), "ffc/D").json(), "g/Y")
        theirs = figures(run_opensta(KIT, netlist, "hook", CASE / "constraints.sdc", through=("g/A",), to_pin="ffc/D"), "g/Y")
        lines.append(f"| {driver} | {loads} | {lesson:.4f} | {ours[0]:.6f} | {theirs[0]:.6f} | "
                     f"{show(lesson_slew, 4)} | {ours[1]:.6f} |")
    lines += [
        "",
        "The two-flop path (section \"Latest for setup, earliest for hold\"), worst path to ff2/D:",
        "",
        "| analysis | lesson arrival (ns) | ours (ns) | OpenSTA (ns) | lesson slack (ns) | ours slack (ns) |",
        "|---|---|---|---|---|---|",
    ]
    design = load_design([KIT], CASE / "path2.v", "path2", CASE / "path2.sdc")
    for analysis, lesson, lesson_slack in PATH2:
        ours = figures(analyse(design, analysis, None, (), "ff2/D").json(), None)
        theirs = figures(run_opensta(KIT, CASE / "path2.v", "path2", CASE / "path2.sdc", analysis=analysis,
                                     to_pin="ff2/D"), None)
        lines.append(f"| {analysis} | {lesson:.4f} | {ours[0]:.6f} | {theirs[0]:.6f} | {lesson_slack:.4f} | {ours[2]:.6f} |")
    # the same netlist with 0.1 ns on en
    with tempfile.TemporaryDirectory() as scratch:
        sdc = Path(scratch) / "constraints.sdc"
        sdc.write_text((CASE / "constraints.sdc").read_text().replace("set_input_transition 0.05", "set_input_transition 0.1"))
        netlist = CASE / "hook_inv_4_32.v"
        ours = figures(analyse(load_design([KIT], netlist, "hook", sdc), "max", None, ("g/A",), "ffc/D").json(), None)
        theirs = figures(run_opensta(KIT, netlist, "hook", sdc, through=("g/A",), to_pin="ffc/D"), None)
    lines += [
        "",
        f"The lesson does not give en's transition. At 0.1 ns, inv_4 with 32 sink flops arrives at {ours[0]:.4f} ns "
        f"here and {theirs[0]:.4f} ns in OpenSTA, against the lesson's 0.4424 ns, so the case uses 0.05 ns "
        "(the case's README gives the sweep).",
        "",
    ]
    text = "\n".join(lines)
    if arguments.output:
        arguments.output.write_text(text)
        print(f"wrote {arguments.output}")
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
