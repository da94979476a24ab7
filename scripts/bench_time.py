#!/usr/bin/env python3
"""Wall time of basalt-arrival time against OpenSTA on generated designs, cold and warm."""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SIZES = (1000, 10000)

STA_SCRIPT = """read_liberty {kit}
read_verilog {folder}/design.v
link_design top
read_sdc {folder}/design.sdc
read_spef {folder}/design.spef
set_delay_calculator lumped_cap
report_checks -fields {{slew cap}} -digits 4 -group_path_count 10 -endpoint_path_count 1
"""


def timed(command, environment=None) -> float:
    start = time.monotonic()
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, env=environment)
    return time.monotonic() - start


def main() -> int:
    python = str(ROOT / ".venv" / "bin" / "python")
    ours = str(ROOT / ".venv" / "bin" / "basalt-arrival")
    print(f"{'instances':>9}  {'ours cold':>9}  {'ours warm':>9}  {'sta cold':>8}  {'sta warm':>8}  "
          f"{'cold ratio':>10}  {'warm ratio':>10}")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for size in SIZES:
            folder = scratch / str(size)
            subprocess.run([python, str(ROOT / "scripts" / "generate_design.py"), "--instances", str(size),
                            "--seed", "7", "--inputs", "32", "--outputs", "16", "--out", str(folder)],
                           check=True, stdout=subprocess.DEVNULL)
            script = folder / "sta.tcl"
            script.write_text(STA_SCRIPT.format(kit=KIT, folder=folder))
            environment = dict(os.environ, BASALT_CACHE=str(folder / "cache"))
            command = [ours, "time", "--liberty", str(KIT), "--verilog", str(folder / "design.v"), "--top", "top",
                       "--sdc", str(folder / "design.sdc"), "--spef", str(folder / "design.spef"), "--paths", "10"]
            ours_cold = timed(command, environment)
            ours_warm = timed(command, environment)
            sta_cold = timed(["sta", "-no_init", "-exit", str(script)])
            sta_warm = timed(["sta", "-no_init", "-exit", str(script)])
            print(f"{size:>9}  {ours_cold:>8.1f}s  {ours_warm:>8.1f}s  {sta_cold:>7.1f}s  {sta_warm:>7.1f}s  "
                  f"{ours_cold / sta_cold:>10.1f}  {ours_warm / sta_warm:>10.1f}")
    print("cold: empty parsed-Liberty cache; warm: the same command again. Target: warm ratio within 5 at 10,000.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
