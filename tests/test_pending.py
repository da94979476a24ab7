import pytest

from basalt_arrival.cli import main
from basalt_arrival.errors import BasaltError
from basalt_arrival.pending import accuracy_rows, read_pending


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
