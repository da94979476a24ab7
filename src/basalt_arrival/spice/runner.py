import os
import re
import subprocess
import threading
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..config import ROOT
from ..errors import SpiceError
from . import cache

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(?:error\b|.*\berror:|.*\bfailed\b|.*\bno such (?:vector|command)\b|.*\bcan't find\b"
    r"|.*\bnot found\b|.*\bunknown\b|.*\bundefined\b|.*\bcould not\b|.*singular matrix|.*timestep too small)",
    re.IGNORECASE)
DECK_LIMIT = 5000


@dataclass(frozen=True)
class Deck:
    """One rendered deck and the names it must print."""
    name: str
    text: str
    expects: tuple[str, ...]


def run_root() -> Path:
    return Path(os.environ.get("BASALT_RUN", ROOT / "build" / "run"))


_worker = threading.local()
_worker_count = 0
_worker_lock = threading.Lock()


def _worker_folder() -> Path:
    """The calling thread's own run folder under the current run root."""
    global _worker_count
    if not hasattr(_worker, "number"):
        with _worker_lock:
            _worker.number = _worker_count
            _worker_count += 1
    folder = run_root() / f"worker{_worker.number}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def parse_output(deck: Deck, output: str) -> dict[str, float]:
    values: dict[str, float] = {}
    for line in output.splitlines():
        if ERROR_LINE.match(line):
            raise SpiceError(f"deck {deck.name}: ngspice error: {line.strip()}")
        match = VALUE_LINE.match(line)
        if match and match.group(1) in deck.expects:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in deck.expects if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"deck {deck.name}: {len(missing)} measurement(s) missing: {shown}")
    return values


def simulate(deck: Deck) -> dict[str, float]:
    """Run one deck, or take its measurements from the cache."""
    key = cache.deck_key(deck.text)
    cached = cache.lookup(key)
    if cached is not None:
        missing = [name for name in deck.expects if name not in cached]
        if missing:
            raise SpiceError(f"deck {deck.name}: cache entry {cache.entry_path(key)} lacks {missing[:3]}")
        return cached

    folder = _worker_folder()
    deck_path = folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    output = result.stdout + "\n" + result.stderr
    (folder / f"{deck.name}.out").write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise SpiceError(f"deck {deck.name}: ngspice exited {result.returncode}: {tail}")
    values = parse_output(deck, output)
    cache.store(key, deck.name, values)
    return values


def run_all(decks: list[Deck], executor: Executor | None = None, progress: str | None = None) -> list[dict[str, float]]:
    """Run decks on the executor; the first failure is raised after the rest finish."""
    if len(decks) > DECK_LIMIT:
        raise SpiceError(f"{len(decks)} decks in one batch, over the limit of {DECK_LIMIT}")
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)))
    try:
        futures = [executor.submit(simulate, deck) for deck in decks]
        if progress:
            from tqdm import tqdm
            iterator = tqdm(futures, desc=progress, unit="deck", leave=False, disable=None)
        else:
            iterator = futures
        results, failure = [], None
        for future in iterator:
            try:
                results.append(future.result())
            except Exception as error:
                failure = failure or error
                results.append(None)
        if failure:
            raise failure
        return results
    finally:
        if own:
            executor.shutdown()
