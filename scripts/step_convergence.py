#!/usr/bin/env python3
"""Delay and slew at the normal transient step against a step four times finer."""
import os
import sys
import tempfile
from datetime import date

from basalt_arrival.characterise import decks
from basalt_arrival.characterise.cells import cell_spec
from basalt_arrival.characterise.report import git_commit
from basalt_arrival.characterise.run import SlewModel
from basalt_arrival.config import load_settings
from basalt_arrival.spice.cache import ngspice_version
from basalt_arrival.spice.runner import run_all

POINTS = [(5e-12, 0.5e-15), (1.5e-9, 0.5e-15), (5e-12, 280e-15), (1.5e-9, 280e-15), (80e-12, 20e-15)]
# rough slew and delay lines against load; only the step size and stop time depend on them
MODEL = SlewModel([1e-15, 16e-15, 256e-15, 1024e-15], [10e-12, 70e-12, 1000e-12, 4000e-12],
                  [400e-12, 450e-12, 1200e-12, 4000e-12])


def measure(divisor: int) -> dict:
    normal = decks.time_step

    def finer(slew, expected, delay=0.0):
        step, stop = normal(slew, expected, delay)
        return step * 25 / divisor, stop

    decks.time_step = finer
    try:
        settings = load_settings()
        results = {}
        for cell in settings.cells:
            context = decks.DeckContext(cell_spec(cell), settings.corner("tt_025C_1v80"), settings.spice_options)
            for arc in context.cell.arcs:
                for edge in arc.input_edges():
                    points = [decks.Point(slew, load, f"p{i}") for i, (slew, load) in enumerate(POINTS)]
                    deck = decks.arc_decks(context, arc, edge, points, MODEL, f"step{divisor}")
                    results[(cell, arc.key(edge))] = run_all(deck)[0]
        return results
    finally:
        decks.time_step = normal


def main() -> int:
    os.environ.setdefault("BASALT_CACHE", tempfile.mkdtemp(prefix="basalt_step_"))
    print(f"# written by scripts/step_convergence.py, run of {date.today().isoformat()} at commit {git_commit()}, "
          f"{ngspice_version().split(' :')[0]}")
    normal, fine = measure(25), measure(100)
    worst = 0.0
    for key, values in normal.items():
        for name, value in values.items():
            change = abs(value - fine[key][name]) / abs(fine[key][name])
            worst = max(worst, change)
            print(f"{key[0]} {key[1]:17} {name:10} {value * 1e12:9.3f} ps  finer {fine[key][name] * 1e12:9.3f} ps  "
                  f"{100 * change:5.2f}%")
    print(f"largest change at four times finer steps: {100 * worst:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
