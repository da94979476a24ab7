import os
import re
import subprocess
import sys
import threading
import time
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


_run_root: Path | None = None


def use_run_root(path: Path | None) -> None:
    """Put the workers' run folders under `path`; None goes back to $BASALT_RUN or build/run."""
    global _run_root, _worker
    _run_root = Path(path) if path is not None else None
    _worker = threading.local()


def run_root() -> Path:
    if _run_root is not None:
        return _run_root
    return Path(os.environ.get("BASALT_RUN", ROOT / "build" / "run"))


_worker = threading.local()
_worker_count = 0
_worker_lock = threading.Lock()

# running ngspice processes, ended by stop()
_processes: set[subprocess.Popen] = set()
_process_lock = threading.Lock()
_stopping = threading.Event()


def stop() -> None:
    """Start no more decks and end every ngspice process still running."""
    _stopping.set()
    with _process_lock:
        for process in _processes:
            process.kill()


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
    with _process_lock:
        if _stopping.is_set():
            raise SpiceError(f"deck {deck.name}: not run, the run was stopped")
        try:
            process = subprocess.Popen(
                ["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SpiceError("ngspice not found on PATH") from None
        _processes.add(process)
    try:
        stdout, stderr = process.communicate()
    finally:
        with _process_lock:
            _processes.discard(process)
    if _stopping.is_set():
        raise SpiceError(f"deck {deck.name}: stopped")
    output = stdout + "\n" + stderr
    (folder / f"{deck.name}.out").write_text(output)
    if process.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise SpiceError(f"deck {deck.name}: ngspice exited {process.returncode}: {tail}")
    values = parse_output(deck, output)
    cache.store(key, deck.name, values)
    return values


def run_all(decks: list[Deck], executor: Executor | None = None, progress: str | None = None) -> list[dict[str, float]]:
    """Run decks on the executor; the first failure is raised after the rest finish.

    On an interrupt the queued decks are cancelled and the running ngspice
    processes killed before the interrupt goes on, so that the executor's
    shutdown does not wait for the whole batch.
    """
    if len(decks) > DECK_LIMIT:
        raise SpiceError(f"{len(decks)} decks in one batch, over the limit of {DECK_LIMIT}")
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)))
    started = time.monotonic()
    futures, bar = [], None
    try:
        for deck in decks:
            futures.append(executor.submit(simulate, deck))
        if progress and sys.stderr.isatty():
            from tqdm import tqdm
            bar = tqdm(total=len(futures), desc=progress, unit="deck", leave=False)
        results, failure = [], None
        for future in futures:
            try:
                results.append(future.result())
            except Exception as error:
                failure = failure or error
                results.append(None)
            if bar is not None:
                bar.update()
        if failure:
            raise failure
        if progress and bar is None:
            print(f"{progress}: {len(decks)} decks, {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
        return results
    except KeyboardInterrupt:
        for future in futures:
            future.cancel()
        stop()
        raise
    finally:
        if bar is not None:
            bar.close()
        if own:
            executor.shutdown()
