import json

import pytest

from basalt_arrival.cli import main
from basalt_arrival.errors import BasaltError
from basalt_arrival.pending import accuracy_rows, listed_misses, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plain_rows_pass(tmp_path):
    path = write(tmp_path, "# comment\nreader:spef   not built yet\n\nbasalt:liberty:ss_100C_1v60/present  not built\n")
    assert [row.key for row in read_pending(path)] == ["reader:spef", "basalt:liberty:ss_100C_1v60/present"]
    assert main(["pending-check", str(path)]) == 0


@pytest.mark.parametrize("key", ["basalt:arcs:cell/tt/delay/A-Y/rise", "basalt:reference:tt/extracted",
                                 "basalt:reference", "gate:unseen"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"reader:spef  not built yet\n{key}  missed\n")
    assert [row.key for row in accuracy_rows(read_pending(path))] == [key]
    assert main(["pending-check", str(path)]) == 1


def test_near_names_are_not_accuracy_rows(tmp_path):
    path = write(tmp_path, "basalt:arcsx:thing  other\nreference:stages  not built\n")
    assert accuracy_rows(read_pending(path)) == []


@pytest.mark.parametrize("text", ["key-without-reason\n", "same  one\nsame  two\n"])
def test_garbled_list_fails(tmp_path, text):
    with pytest.raises(BasaltError):
        read_pending(write(tmp_path, text))
    assert main(["pending-check", str(tmp_path / "pending")]) == 2


def test_missing_list_fails(tmp_path):
    assert main(["pending-check", str(tmp_path / "absent")]) == 2


# listed misses of an own check
def rows_of(tmp_path, text):
    return read_pending(write(tmp_path, text))


@pytest.mark.parametrize("failed", [["power:energy:a/Y", "power:gmin:b/!A"], ["power:gmin:b/!A", "power:energy:a/Y"]])
def test_unlisted_miss_found_in_either_order(tmp_path, failed):
    rows = rows_of(tmp_path, "power:energy:a/Y  measured 15%\n")
    assert listed_misses(failed, rows, "power:") == (["power:gmin:b/!A"], [])


def test_row_with_nothing_failing_is_stale(tmp_path):
    rows = rows_of(tmp_path, "power:energy:a/Y  measured 15%\nsdf:opensta  not built\n")
    unlisted, stale = listed_misses([], rows, "power:")
    assert unlisted == [] and [row.key for row in stale] == ["power:energy:a/Y"]


def test_power_check_lists_misses(tmp_path, capsys):
    from test_power import summary

    path = tmp_path / "summary.json"
    # 66.7 fJ against 60 fJ is 11% apart
    path.write_text(json.dumps(summary(first=66.7, second=60.0)))
    key = "power:energy:cell/Y/A/-/rise_power"
    assert main(["power-check", "--summary", str(path), "--pending", str(write(tmp_path, "other  x\n"))]) == 1
    assert f"miss: {key}" in capsys.readouterr().out
    assert main(["power-check", "--summary", str(path), "--pending", str(write(tmp_path, f"{key}  11%\n"))]) == 0
    assert "11.167  FAIL, listed" in capsys.readouterr().out
    path.write_text(json.dumps(summary()))
    assert main(["power-check", "--summary", str(path), "--pending", str(write(tmp_path, f"{key}  11%\n"))]) == 1
    assert "nothing fails under the pending row" in capsys.readouterr().out


def test_power_check_refuses_a_missing_summary(tmp_path, capsys):
    pending = write(tmp_path, "a  b\n")
    assert main(["power-check", "--summary", str(tmp_path / "none.json"), "--pending", str(pending)]) != 0
    assert "characterisation summary missing" in capsys.readouterr().err
