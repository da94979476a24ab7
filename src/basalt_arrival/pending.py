import re
from dataclasses import dataclass
from pathlib import Path

from .errors import BasaltError

# sign-off accuracy checks and the project's own accuracy gates
ACCURACY_KEYS = (
    re.compile(r"^basalt:arcs\b"),
    re.compile(r"^basalt:reference\b"),
    re.compile(r"^gate:"),
)
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise BasaltError(f"pending list missing: {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            raise BasaltError(f"{path}:{number}: a row needs a key and a reason: {text!r}")
        rows.append(Row(match.group(1), match.group(2).strip(), number))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise BasaltError(f"{path}: repeated keys {', '.join(repeated)}")
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if any(pattern.search(row.key) for pattern in ACCURACY_KEYS)]


def listed_misses(failed: list[str], rows: list[Row], prefix: str) -> tuple[list[str], list[Row]]:
    """Failed keys that no row lists, and rows under `prefix` that list nothing that failed."""
    listed = {row.key for row in rows}
    unlisted = [key for key in failed if key not in listed]
    stale = [row for row in rows if row.key.startswith(prefix) and row.key not in set(failed)]
    return unlisted, stale
