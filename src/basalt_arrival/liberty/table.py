"""Liberty lookup tables in SI units."""

from __future__ import annotations

import itertools
from bisect import bisect_right
from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import numpy as np

from basalt_arrival.errors import BasaltError

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


class LibertyError(BasaltError):
    pass


@dataclass(frozen=True, eq=False)
class Table:
    """Values over named axes; lookups go by variable name, never position."""

    variables: tuple[str, ...]
    indices: tuple[np.ndarray, ...]
    values: np.ndarray

    def __post_init__(self) -> None:
        variables = tuple(str(name) for name in self.variables)
        if len(set(variables)) != len(variables):
            raise LibertyError(f"table variables repeat: {variables}")
        if len(self.indices) != len(variables):
            raise LibertyError(
                f"table has {len(variables)} variables {variables} "
                f"but {len(self.indices)} indices"
            )
        indices = tuple(
            _checked_index(name, index) for name, index in zip(variables, self.indices)
        )
        values = _checked_values(self.values, variables, indices)
        object.__setattr__(self, "variables", variables)
        object.__setattr__(self, "indices", indices)
        object.__setattr__(self, "values", values)
        # plain lists for the two-variable lookup, which timing runs most
        object.__setattr__(self, "_lists", tuple(index.tolist() for index in indices))
        object.__setattr__(self, "_rows", values.tolist() if values.ndim == 2 else None)

    @classmethod
    def scalar(cls, value: float) -> Table:
        return cls((), (), np.asarray(value, dtype=float))

    @property
    def is_scalar(self) -> bool:
        return not self.variables

    def index(self, variable: str) -> np.ndarray:
        try:
            return self.indices[self.variables.index(variable)]
        except ValueError:
            raise LibertyError(
                f"table has no variable {variable!r}; it has {self.variables}"
            ) from None

    def at(self, **by_name: float) -> float:
        return self.lookup(by_name)

    def lookup(self, point: Mapping[str, float]) -> float:
        """Interpolate at a point; names the table does not use are ignored."""
        missing = [name for name in self.variables if name not in point]
        if missing:
            raise LibertyError(
                f"lookup in table over {self.variables} lacks {', '.join(missing)}"
            )
        if self.is_scalar:
            return float(self.values)
        if self._rows is not None and len(self._lists[0]) > 1 and len(self._lists[1]) > 1:
            first, second = self._lists
            low_1, weight_1 = _interval(first, float(point[self.variables[0]]))
            low_2, weight_2 = _interval(second, float(point[self.variables[1]]))
            row_low, row_high = self._rows[low_1], self._rows[low_1 + 1]
            return (
                (1.0 - weight_1) * ((1.0 - weight_2) * row_low[low_2] + weight_2 * row_low[low_2 + 1])
                + weight_1 * ((1.0 - weight_2) * row_high[low_2] + weight_2 * row_high[low_2 + 1])
            )

        # interval and weight per axis
        axes = []
        for name, index in zip(self.variables, self._lists):
            if len(index) == 1:
                axes.append(((0, 1.0),))
                continue
            lower, fraction = _interval(index, float(point[name]))
            axes.append(((lower, 1.0 - fraction), (lower + 1, fraction)))

        # weighted sum over the cell corners
        total = 0.0
        for corner in itertools.product(*axes):
            weight = 1.0
            for _, axis_weight in corner:
                weight *= axis_weight
            total += weight * self.values[tuple(position for position, _ in corner)]
        return float(total)

    def outside_grid(self, point: Mapping[str, float]) -> list[tuple[str, float, float, float]]:
        """Each axis the point lies beyond: variable, value, first and last index."""
        outside = []
        for name, index in zip(self.variables, self._lists):
            value = point.get(name)
            if value is None or len(index) < 2:
                continue
            if value < index[0] * (1 - 1e-9) or value > index[-1] * (1 + 1e-9):
                outside.append((name, float(value), index[0], index[-1]))
        return outside

    def delay_lookup(self, slew: float, load: float) -> float:
        point = {name: slew for name in SLEW_VARIABLES}
        point[LOAD_VARIABLE] = load
        return self.lookup(point)

    def __repr__(self) -> str:
        shape = "x".join(str(index.size) for index in self.indices) or "scalar"
        return f"Table({', '.join(self.variables)}; {shape})"


def _interval(index: list[float], x: float) -> tuple[int, float]:
    lower = bisect_right(index, x) - 1
    lower = min(max(lower, 0), len(index) - 2)
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def _checked_index(name: str, index: Sequence[float] | np.ndarray) -> np.ndarray:
    try:
        array = np.array(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"index of {name} is not a list of numbers: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"index of {name} must be a non-empty list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"index of {name} holds a non-finite number: {array.tolist()}")
    steps = np.diff(array)
    if np.any(steps <= 0):
        position = int(np.argmax(steps <= 0))
        raise LibertyError(
            f"index of {name} is not strictly increasing at entries "
            f"{position + 1} and {position + 2}: {array[position]:g} then {array[position + 1]:g}"
        )
    array.setflags(write=False)
    return array


def _checked_values(
    values: Sequence | np.ndarray,
    variables: tuple[str, ...],
    indices: tuple[np.ndarray, ...],
) -> np.ndarray:
    expected = tuple(index.size for index in indices)
    try:
        array = np.array(values, dtype=float)
    except ValueError as error:
        raise LibertyError(
            f"table values over {variables} are ragged or not numbers "
            f"(expected shape {expected}): {error}"
        ) from None
    if array.shape != expected:
        raise LibertyError(
            f"table values over {variables} have shape {array.shape}, "
            f"indices give {expected}"
        )
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"table values over {variables} hold a non-finite number")
    array.setflags(write=False)
    return array
