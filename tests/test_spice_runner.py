import io
import re
import sys
import threading
from pathlib import Path

import pytest

from basalt_arrival.errors import CacheError, SpiceError
from basalt_arrival.spice import cache, runner
from basalt_arrival.spice.runner import Deck, parse_output, run_all, simulate

DECKS = Path(__file__).parent / "cases" / "decks"


@pytest.fixture(autouse=True)
def folders(tmp_path, monkeypatch):
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("BASALT_RUN", str(tmp_path / "run"))
    # A thread keeps its first run folder, which could be an earlier test's.
    monkeypatch.setattr(runner, "_worker", threading.local())
    return tmp_path


def deck(name: str, *expects: str) -> Deck:
    return Deck(name, (DECKS / f"{name}.sp").read_text(), expects)


def cache_entries(tmp_path: Path) -> list[Path]:
    return sorted((tmp_path / "cache").rglob("*.json"))


def refuse_ngspice(*arguments, **options):
    raise AssertionError("ngspice run although the cache holds the deck")


# failing decks

@pytest.mark.parametrize("failing, message", [
    (deck("rc_sweep_unreachable", "first_time", "second_time", "third_time"), "failed"),
    (deck("rc_control_syntax", "swing"), "invalid"),
    (deck("rc_good", "rise_time", "fall_time"), "missing: fall_time"),
])
def test_failing_deck_raises_and_caches_nothing(failing, message, tmp_path):
    with pytest.raises(SpiceError, match=rf"deck {failing.name}\b.*{message}"):
        simulate(failing)
    assert cache_entries(tmp_path) == []


def test_unknown_control_command_raises(tmp_path):
    with pytest.raises(SpiceError, match="rc_unknown_command"):
        simulate(deck("rc_unknown_command", "rise_time"))
    assert cache_entries(tmp_path) == []


# cache

def test_good_deck_is_cached_and_not_rerun(tmp_path, monkeypatch):
    good = deck("rc_good", "rise_time")
    values = simulate(good)
    assert 1e-9 < values["rise_time"] < 3e-9
    assert len(cache_entries(tmp_path)) == 1

    monkeypatch.setattr(runner.subprocess, "Popen", refuse_ngspice)
    assert simulate(good) == values


@pytest.mark.parametrize("junk", [b"{not json", b"\xff\xfe\x00", b'{"key": "other", "values": {}}', b""])
def test_garbled_cache_entry_raises(junk):
    good = deck("rc_good", "rise_time")
    key = cache.deck_key(good.text)
    entry = cache.cache_root() / key[:2] / f"{key}.json"
    entry.parent.mkdir(parents=True)
    entry.write_bytes(junk)
    with pytest.raises(CacheError, match=re.escape(str(entry))):
        simulate(good)
    assert entry.read_bytes() == junk


def test_cache_entry_without_expected_name_raises(monkeypatch):
    good = deck("rc_good", "rise_time")
    key = cache.deck_key(good.text)
    cache.store(key, good.name, {"fall_time": 1e-9})
    monkeypatch.setattr(runner.subprocess, "Popen", refuse_ngspice)
    with pytest.raises(SpiceError, match=rf"deck rc_good: cache entry .*{key}\.json lacks \['rise_time'\]"):
        simulate(good)


# parse_output

def test_parse_output_error_line_raises():
    with pytest.raises(SpiceError, match="deck probe: ngspice error: Error: something"):
        parse_output(Deck("probe", "", ()), "Error: something\n")


def test_parse_output_values():
    output = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "delay = 1.5e-12",
        "crossing            =  1.743567e-09",
        "slew = -2E-11",
        "unasked = 4.0",
    ])
    values = parse_output(Deck("probe", "", ("delay", "slew", "crossing")), output)
    assert values == {"delay": 1.5e-12, "crossing": 1.743567e-09, "slew": -2e-11}


def test_parse_output_line_with_equals_is_not_a_value():
    with pytest.raises(SpiceError, match="deck probe: 1 measurement"):
        parse_output(Deck("probe", "", ("TEMP",)), "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


# run_all

def test_run_all_raises_the_failing_deck(tmp_path):
    good = deck("rc_good", "rise_time")
    other = Deck("rc_good_double_load", good.text.replace("cload out 0 1p", "cload out 0 2p"), good.expects)
    failing = deck("rc_sweep_unreachable", "first_time", "second_time", "third_time")
    with pytest.raises(SpiceError, match="deck rc_sweep_unreachable"):
        run_all([good, failing, other])
    assert cache.lookup(cache.deck_key(failing.text)) is None
    assert len(cache_entries(tmp_path)) == 2


# run folders

def test_run_folder_follows_basalt_run(tmp_path, monkeypatch):
    simulate(deck("rc_good", "rise_time"))
    monkeypatch.setenv("BASALT_RUN", str(tmp_path / "second"))
    with pytest.raises(SpiceError):
        simulate(deck("rc_control_syntax", "swing"))
    assert list((tmp_path / "second").rglob("rc_control_syntax.sp"))


def test_run_folder_set_by_the_command_beats_basalt_run(tmp_path):
    runner.use_run_root(tmp_path / "work" / "run")
    try:
        with pytest.raises(SpiceError):
            simulate(deck("rc_control_syntax", "swing"))
    finally:
        runner.use_run_root(None)
    assert list((tmp_path / "work" / "run").rglob("rc_control_syntax.sp"))
    assert not (tmp_path / "run").exists()


# progress

def test_progress_line_a_batch_without_terminal(capsys):
    good = deck("rc_good", "rise_time")
    other = Deck("rc_good_double_load", good.text.replace("cload out 0 1p", "cload out 0 2p"), good.expects)
    run_all([good, other], progress="start grid")
    assert re.fullmatch(r"start grid: 2 decks, \d+\.\d s\n", capsys.readouterr().err)


def test_no_progress_line_without_label(capsys):
    run_all([deck("rc_good", "rise_time")])
    assert capsys.readouterr().err == ""


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_bar_instead_of_line_on_a_terminal(monkeypatch):
    terminal = Terminal()
    monkeypatch.setattr(sys, "stderr", terminal)
    run_all([deck("rc_good", "rise_time")], progress="start grid")
    assert "start grid" in terminal.getvalue()
    assert "1 decks" not in terminal.getvalue()
