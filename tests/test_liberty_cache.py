import pytest

from basalt_arrival.liberty import cache
from basalt_arrival.liberty.table import LibertyError
from timing_helpers import CELLS


@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))


def test_second_load_comes_from_the_cache(monkeypatch):
    first = cache.load_liberty(CELLS)

    def refuse(path):
        raise AssertionError("parsed again")

    monkeypatch.setattr(cache, "read_liberty", refuse)
    second = cache.load_liberty(CELLS)
    assert list(second.cells) == list(first.cells)
    table = second.cells["nand2"].pins["Y"].timings[1].cell_rise
    # 0.07 + 0.3 * 0.5 + 12 * 0.005 = 0.28 ns
    assert table.delay_lookup(0.5e-9, 0.005e-12) == pytest.approx(0.28e-9)


def test_changed_file_is_parsed_again(tmp_path):
    copy = tmp_path / "cells.lib"
    copy.write_text(CELLS.read_text())
    assert "inv" in cache.load_liberty(copy).cells
    copy.write_text(CELLS.read_text().replace('cell ("inv")', 'cell ("inv_renamed")'))
    assert "inv_renamed" in cache.load_liberty(copy).cells


def test_garbled_entry_fails(tmp_path):
    cache.load_liberty(CELLS)
    for entry in (tmp_path / "cache" / "liberty").glob("*.pickle"):
        entry.write_bytes(b"not a pickle")
    with pytest.raises(LibertyError, match="garbled cache entry"):
        cache.load_liberty(CELLS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        cache.load_liberty(tmp_path / "nokit.lib")
