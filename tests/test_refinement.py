import math

from basalt_arrival.characterise import grid
from basalt_arrival.characterise.run import Sweep


def sweep_of(function):
    sweep = Sweep(None, None, "rise", None, grid.log_grid(5e-12, 1.5e-9), grid.log_grid(0.5e-15, 300e-15),
                  open_slew=list(range(7)), open_load=list(range(7)))
    points = [(s, l) for s in sweep.slews for l in sweep.loads]
    sweep.absorb(points, [{f"p{i}_delay": function(*p) for i, p in enumerate(points)} |
                          {f"p{i}_slew": function(*p) for i, p in enumerate(points)}])
    return sweep


def one_round(sweep, function):
    points = sweep.missing(sweep.candidates())
    sweep.absorb(points, [{f"p{i}_delay": function(*p) for i, p in enumerate(points)} |
                          {f"p{i}_slew": function(*p) for i, p in enumerate(points)}])
    return sweep.refine()


def test_bilinear_surface_never_splits():
    def plane(slew, load):
        return 10e-12 + 0.3 * slew + 2e3 * load + 1e12 * slew * load
    sweep = sweep_of(plane)
    assert not one_round(sweep, plane)
    assert (len(sweep.slews), len(sweep.loads)) == (8, 8)
    assert sweep.open_slew == [] and sweep.open_load == []


def test_curved_load_axis_splits_loads_only():
    def curved(slew, load):
        return 20e-12 + 0.1 * slew + 500e-12 * (1 - math.exp(-load / 30e-15))
    sweep = sweep_of(curved)
    assert one_round(sweep, curved)
    assert len(sweep.slews) == 8
    assert len(sweep.loads) > 8
    for _ in range(2):
        one_round(sweep, curved)
    assert sweep.rounds == 3


def test_split_opens_both_halves():
    lines, opened = grid.split([1.0, 2.0, 4.0, 8.0], [1])
    assert lines == [1.0, 2.0, 3.0, 4.0, 8.0]
    assert opened == [1, 2]
    lines, opened = grid.split([1.0, 2.0, 4.0], [0, 1])
    assert lines == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert opened == [0, 1, 2, 3]
