import hashlib
import json
import os
import subprocess
from functools import lru_cache
from pathlib import Path

from ..config import ROOT
from ..errors import CacheError, SpiceError
from ..liberty.writer import write_atomic
from .models import included_files


def cache_root() -> Path:
    return Path(os.environ.get("BASALT_CACHE", ROOT / "build" / "cache"))


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError(f"ngspice -v printed no version: {result.stdout[:200]!r}")


@lru_cache(maxsize=None)
def _file_digest(path: Path, stamp: tuple[int, int]) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def deck_key(deck: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.encode())
    for path in included_files(deck):
        status = path.stat()
        digest.update(str(path).encode())
        digest.update(_file_digest(path, (status.st_mtime_ns, status.st_size)).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def entry_path(key: str) -> Path:
    return cache_root() / key[:2] / f"{key}.json"


def lookup(key: str) -> dict[str, float] | None:
    path = entry_path(key)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        values = data["values"]
        if data.get("key") != key or not isinstance(values, dict):
            raise ValueError("wrong key or layout")
        return {name: float(value) for name, value in values.items()}
    except (ValueError, KeyError, TypeError, UnicodeDecodeError) as error:
        raise CacheError(f"garbled cache entry {path}: {error}; delete it to rerun the deck") from None


def store(key: str, deck_name: str, values: dict[str, float]) -> None:
    write_atomic(entry_path(key), json.dumps({"key": key, "deck": deck_name, "values": values}, sort_keys=True))
