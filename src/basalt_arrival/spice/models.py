import re
from functools import lru_cache
from pathlib import Path

from ..config import kit_path
from ..errors import KitError

COMBINED = ("libs.tech", "combined", "sky130.lib.spice")


def corner_model_lines(process: str, kit: str | None = None) -> list[str]:
    """The body of the combined library's `.lib PROCESS` section, includes made absolute.

    Going through `.lib sky130.lib.spice tt` costs seconds a process, so decks
    carry the section's own lines instead.
    """
    library = kit_path(*COMBINED, kit=kit)
    lines: list[str] = []
    inside = False
    for raw in library.read_text().splitlines():
        line = raw.strip()
        if not inside:
            if re.fullmatch(rf"\.lib\s+{re.escape(process)}", line, re.IGNORECASE):
                inside = True
            continue
        if re.match(r"\.endl\b", line, re.IGNORECASE):
            break
        if not line or line.startswith("*"):
            continue
        include = re.fullmatch(r'\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if include:
            target = (library.parent / include.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"{library}: section {process} includes missing {target}")
            lines.append(f'.include "{target}"')
        else:
            lines.append(line)
    if not inside:
        raise KitError(f"{library}: no .lib section '{process}'")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"{library}: section '{process}' includes no model file")
    return lines


INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.MULTILINE | re.IGNORECASE)


def _direct_includes(text: str, folder: Path | None) -> list[Path]:
    found = []
    for match in INCLUDE.finditer(text):
        path = Path(match.group(1))
        if not path.is_absolute() and folder is not None:
            path = folder / path
        found.append(path.resolve())
    return found


@lru_cache(maxsize=None)
def _file_includes(path: Path, stamp: tuple[int, int]) -> tuple[Path, ...]:
    return tuple(_direct_includes(path.read_text(errors="replace"), path.parent))


def included_files(deck_text: str, base: Path | None = None) -> list[Path]:
    """Every file a deck includes, followed through nested includes, for the cache key."""
    seen: set[Path] = set()
    pending = _direct_includes(deck_text, base)
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise KitError(f"included file missing: {path}")
        seen.add(path)
        status = path.stat()
        pending.extend(_file_includes(path, (status.st_mtime_ns, status.st_size)))
    return sorted(seen)
