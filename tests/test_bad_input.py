import re

import pytest

from basalt_arrival.characterise.cells import cell_spec, extracted_netlist
from basalt_arrival.cli import main
from basalt_arrival.config import Settings, gmin, kit_root, load_settings
from basalt_arrival.errors import ConfigError, KitError, SpiceError
from basalt_arrival.spice.models import corner_model_lines

UNKNOWN_CELL = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(autouse=True)
def folders(tmp_path, monkeypatch):
    monkeypatch.setenv("BASALT_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("BASALT_RUN", str(tmp_path / "run"))


# cells

def test_unknown_cell():
    with pytest.raises(ConfigError, match=UNKNOWN_CELL):
        cell_spec(UNKNOWN_CELL)


def test_characterise_unknown_cell_writes_nothing(tmp_path, capsys):
    out, work = tmp_path / "out", tmp_path / "work"
    out.mkdir()
    work.mkdir()
    code = main(["characterise", "--corner", "tt_025C_1v80", "--cells", UNKNOWN_CELL,
                 "--out", str(out), "--work", str(work)])
    assert code == 2
    assert re.search(rf"error: cell {UNKNOWN_CELL}\b", capsys.readouterr().err)
    assert list(out.iterdir()) == [] and list(work.iterdir()) == []
    assert not (tmp_path / "cache").exists() and not (tmp_path / "run").exists()


def test_missing_extracted_netlist(tmp_path):
    name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
    with pytest.raises(SpiceError, match=re.escape(f"{tmp_path / name}.spice") + r".*signoff extract .*" + name):
        extracted_netlist(name, folder=tmp_path)


# kit

def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        kit_root()
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        corner_model_lines("tt")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit not found"):
        kit_root("nokit")
    with pytest.raises(KitError, match="kit nokit not found"):
        corner_model_lines("tt", kit="nokit")


def test_unknown_process_section():
    with pytest.raises(KitError, match=r"sky130\.lib\.spice: no \.lib section 'nokit'"):
        corner_model_lines("nokit")


# settings

def test_missing_settings_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ConfigError, match=re.escape(f"{path}: no such configuration")):
        load_settings(path)


def test_garbled_settings_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(ConfigError, match=re.escape(str(path))):
        load_settings(path)


def test_settings_file_not_utf8(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe[[corner]]\n")
    with pytest.raises(ConfigError, match=re.escape(str(path))):
        load_settings(path)


def test_corner_voltage_not_a_number(tmp_path):
    path = tmp_path / "voltage.toml"
    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "1v8"\ntemp = 25\n'
                    '[library]\ncells = ["sky130_fd_sc_hd__lpflow_clkbufkapwr_2"]\n')
    with pytest.raises(ConfigError, match="vdd"):
        load_settings(path)


def test_options_without_gmin():
    with pytest.raises(ConfigError, match="sets no gmin"):
        gmin(Settings({}, [], "reltol=1e-4 abstol=1e-12"))


@pytest.mark.parametrize("options", ["gmin=small", "gmin = 1e-12x"])
def test_gmin_not_a_number(options):
    with pytest.raises(ConfigError, match="gmin"):
        gmin(Settings({}, [], options))


def test_gmin_read_with_spaces():
    assert gmin(Settings({}, [], "reltol=1e-4 gmin = 1e-12")) == 1e-12
