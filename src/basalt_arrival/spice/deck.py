import stat
from functools import lru_cache
from pathlib import Path
from string import Template

from ..config import ROOT
from ..errors import SpiceError

DECKS = ROOT / "decks"


def template(name: str) -> Template:
    path = DECKS / name
    try:
        status = path.stat()
    except OSError:
        status = None
    if status is None or not stat.S_ISREG(status.st_mode):
        raise SpiceError(f"deck template missing: {path}")
    return _read(path, (status.st_mtime_ns, status.st_size))


# one read a template and version, because a characterisation renders thousands of blocks
@lru_cache(maxsize=None)
def _read(path: Path, stamp: tuple[int, int]) -> Template:
    return Template(path.read_text())


def render(name: str, **values) -> str:
    try:
        return template(name).substitute(**{key: str(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise SpiceError(f"deck template {name}: {error}") from None


def spice_number(value: float) -> str:
    return f"{value:.6g}"
