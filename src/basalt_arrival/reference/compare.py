"""Path-by-path comparison of two timing results in the form of `time --json`."""
import math
from dataclasses import dataclass
from difflib import SequenceMatcher

from ..errors import BasaltError

BOUND = 0.5e-12


class ComparisonError(BasaltError):
    pass


@dataclass(frozen=True)
class Mismatch:
    """One figure, point or check that differs; times in seconds, None where a side lacks it."""
    endpoint: str
    path_type: str
    kind: str
    pin: str = ""
    edge: str = ""
    ours: float | str | None = None
    theirs: float | str | None = None

    @property
    def difference(self) -> float | None:
        if isinstance(self.ours, float) and isinstance(self.theirs, float):
            return self.ours - self.theirs
        return None


def compare_timing(ours: dict, theirs: dict, bound: float = BOUND,
                   names: tuple[str, str] = ("ours", "theirs")) -> list[Mismatch]:
    """Every arrival, slew and slack more than `bound` apart, and every point or check on one side only."""
    if not (isinstance(bound, (int, float)) and math.isfinite(bound) and bound >= 0):
        raise ComparisonError(f"bound {bound!r} is not a time")
    our_checks = _checks(ours, names[0])
    their_checks = _checks(theirs, names[1])

    mismatches = []
    for key in list(our_checks) + [key for key in their_checks if key not in our_checks]:
        endpoint, path_type = key
        mine, other = our_checks.get(key), their_checks.get(key)
        if mine is None or other is None:
            present = mine or other
            mismatches.append(Mismatch(endpoint, path_type, "check",
                                       ours=mine and present["startpoint"],
                                       theirs=other and present["startpoint"]))
            continue
        if mine["startpoint"] != other["startpoint"]:
            mismatches.append(Mismatch(endpoint, path_type, "startpoint",
                                       ours=mine["startpoint"], theirs=other["startpoint"]))
        mismatches += _compare_points(key, mine["source_path"], other["source_path"], bound)
        for field, kind in (("data_arrival_time", "data arrival"), ("slack", "slack")):
            if abs(mine[field] - other[field]) > bound:
                mismatches.append(Mismatch(endpoint, path_type, kind, ours=float(mine[field]),
                                           theirs=float(other[field])))
    return mismatches


def _compare_points(key, mine, other, bound):
    endpoint, path_type = key
    mismatches = []
    pins = SequenceMatcher(None, [point["pin"] for point in mine],
                           [point["pin"] for point in other], autojunk=False)
    for tag, our_start, our_end, their_start, their_end in pins.get_opcodes():
        if tag == "equal":
            for our_point, their_point in zip(mine[our_start:our_end], other[their_start:their_end]):
                pin = our_point["pin"]
                if our_point["edge"] != their_point["edge"]:
                    mismatches.append(Mismatch(endpoint, path_type, "edge", pin,
                                               ours=our_point["edge"], theirs=their_point["edge"]))
                    continue
                for quantity in ("arrival", "slew"):
                    if abs(our_point[quantity] - their_point[quantity]) > bound:
                        mismatches.append(Mismatch(endpoint, path_type, quantity, pin, our_point["edge"],
                                                   float(our_point[quantity]), float(their_point[quantity])))
            continue
        for point in mine[our_start:our_end]:
            mismatches.append(Mismatch(endpoint, path_type, "point", point["pin"], point["edge"], ours="present"))
        for point in other[their_start:their_end]:
            mismatches.append(Mismatch(endpoint, path_type, "point", point["pin"], point["edge"], theirs="present"))
    return mismatches


def _checks(result, name: str) -> dict:
    """Checks keyed by endpoint and path type, after a check of every field used."""
    if not isinstance(result, dict) or not isinstance(result.get("checks"), list):
        raise ComparisonError(f"{name}: no list of checks")
    checks = {}
    for index, check in enumerate(result["checks"]):
        where = f"{name}: checks[{index}]"
        if not isinstance(check, dict):
            raise ComparisonError(f"{where} is not an object")
        for field in ("endpoint", "startpoint", "path_type"):
            if not isinstance(check.get(field), str) or not check[field]:
                raise ComparisonError(f"{where}: {field} missing or not a name")
        if check["path_type"] not in ("max", "min"):
            raise ComparisonError(f"{where}: path_type {check['path_type']!r}")
        _time(check, "data_arrival_time", where)
        _time(check, "slack", where)
        if not isinstance(check.get("source_path"), list) or not check["source_path"]:
            raise ComparisonError(f"{where}: source_path missing or empty")
        for position, point in enumerate(check["source_path"]):
            point_where = f"{where}.source_path[{position}]"
            if not isinstance(point, dict):
                raise ComparisonError(f"{point_where} is not an object")
            if not isinstance(point.get("pin"), str) or not point["pin"]:
                raise ComparisonError(f"{point_where}: pin missing or not a name")
            if point.get("edge") not in ("rise", "fall"):
                raise ComparisonError(f"{point_where}: edge {point.get('edge')!r}")
            _time(point, "arrival", point_where)
            _time(point, "slew", point_where)
        key = (check["endpoint"], check["path_type"])
        if key in checks:
            raise ComparisonError(f"{where}: a second {key[1]} check at {key[0]}")
        checks[key] = check
    return checks


def _time(entry: dict, field: str, where: str) -> None:
    value = entry.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"{where}: {field} {value!r} is not a time")


def format_mismatches(mismatches: list[Mismatch], names: tuple[str, str] = ("ours", "theirs")) -> str:
    """A table of the mismatches with times in ps."""
    if not mismatches:
        return "no mismatch\n"
    header = ("endpoint", "type", "kind", "pin", "edge", f"{names[0]} (ps)", f"{names[1]} (ps)", "difference (ps)")
    rows = [header]
    for mismatch in mismatches:
        difference = mismatch.difference
        rows.append((mismatch.endpoint, mismatch.path_type, mismatch.kind, mismatch.pin, mismatch.edge,
                     _cell(mismatch.ours), _cell(mismatch.theirs),
                     "" if difference is None else f"{difference * 1e12:+.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = []
    for number, row in enumerate(rows):
        cells = [text.rjust(width) if column >= 5 else text.ljust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def _cell(value) -> str:
    if value is None:
        return "-"
    if isinstance(value, float):
        return f"{value * 1e12:.3f}"
    return str(value)
