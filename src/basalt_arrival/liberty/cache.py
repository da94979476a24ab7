"""Parsed Liberty kept in the cache under the hash of the file and of the reader."""

from __future__ import annotations

import hashlib
import os
import pickle
from pathlib import Path

from basalt_arrival.liberty import reader
from basalt_arrival.liberty.reader import Library, read_liberty
from basalt_arrival.liberty.table import LibertyError
from basalt_arrival.liberty.writer import write_atomic
from basalt_arrival.spice.cache import cache_root

# bump when the library model changes shape
FORMAT = 2


def _reader_digest() -> str:
    source = Path(reader.__file__).read_bytes() + Path(reader.__file__).with_name("table.py").read_bytes()
    return hashlib.sha256(source).hexdigest()[:16]


def load_liberty(path: str | os.PathLike) -> Library:
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror or error}") from None
    key = hashlib.sha256(content).hexdigest()
    entry = cache_root() / "liberty" / f"{key}-{_reader_digest()}-{FORMAT}.pickle"

    if entry.exists():
        try:
            library = pickle.loads(entry.read_bytes())
        except Exception as error:
            raise LibertyError(f"garbled cache entry {entry}: {error}; delete it to read {path} again") from None
        if not isinstance(library, Library):
            raise LibertyError(f"garbled cache entry {entry}: not a library; delete it to read {path} again")
        library.path = path
        return library

    library = read_liberty(path)
    write_atomic(entry, pickle.dumps(library, protocol=pickle.HIGHEST_PROTOCOL))
    return library
