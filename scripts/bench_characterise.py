#!/usr/bin/env python3
"""Wall time of characterising the tt cells from an empty cache and from a full one."""
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from basalt_arrival.config import load_settings  # noqa: E402

CELLS = load_settings().cells


def run(cache: Path, out: Path) -> float:
    environment = dict(os.environ, BASALT_CACHE=str(cache), BASALT_RUN=str(out / "run"))
    command = [str(ROOT / ".venv" / "bin" / "basalt-arrival"), "characterise", "--corner", "tt_025C_1v80",
               "--cells", *CELLS, "--out", str(out / "lib"), "--work", str(out / "work")]
    start = time.monotonic()
    subprocess.run(command, env=environment, check=True, stdout=subprocess.DEVNULL)
    return time.monotonic() - start


def main() -> int:
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        empty = run(folder / "cache", folder)
        full = run(folder / "cache", folder)
    print(f"cores {len(os.sched_getaffinity(0))}: empty cache {empty:.1f} s, full cache {full:.1f} s "
          f"for {len(CELLS)} cells (targets on 8 cores: under 120 s and under 10 s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
