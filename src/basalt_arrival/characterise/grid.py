import numpy as np

SLEW_MIN = 5e-12
SLEW_MAX = 1.5e-9
LOAD_MIN = 0.5e-15
START_POINTS = 8
ROUNDS = 3
BOUND_PCT = 5.0
BOUND_S = 2e-12
MAX_TRANSITION = 1.5e-9


def log_grid(low: float, high: float, count: int = START_POINTS) -> list[float]:
    return [float(value) for value in np.geomspace(low, high, count)]


def allowed_error(value: float, share: float = 1.0) -> float:
    """The accuracy bound (5% or 2 ps, whichever is larger), scaled by `share`."""
    return share * max(abs(value) * BOUND_PCT / 100.0, BOUND_S)


def midpoints(lines: list[float], intervals: list[int]) -> dict[int, float]:
    return {index: 0.5 * (lines[index] + lines[index + 1]) for index in intervals}


def key(value: float) -> float:
    return float(f"{value:.6g}")


def split(lines: list[float], intervals: list[int]) -> tuple[list[float], list[int]]:
    """Lines with the named intervals halved, and the indices of the new halves."""
    new_lines, opened = [], []
    for index, value in enumerate(lines):
        new_lines.append(value)
        if index in intervals:
            opened += [len(new_lines) - 1, len(new_lines)]
            new_lines.append(0.5 * (value + lines[index + 1]))
    return new_lines, opened


class AgainstSimulation:
    """A library value against its simulation, held to the accuracy bound; needs `library` and `simulated`."""

    @property
    def error(self) -> float:
        return abs(self.library - self.simulated)

    @property
    def bound(self) -> float:
        return allowed_error(self.simulated)

    @property
    def ratio(self) -> float:
        return self.error / self.bound

    @property
    def passed(self) -> bool:
        return self.error <= self.bound
