import time
from pathlib import Path

import pytest

from basalt_arrival.design.verilog import library_pins, read_verilog
from basalt_arrival.errors import DesignError
from basalt_arrival.liberty import Cell, PgPin, Pin, read_liberty
from basalt_arrival.liberty.reader import Library, Thresholds, Units

CASES = Path(__file__).parent / "cases" / "verilog"

CELLS = {
    "buffer": {"A": "input", "X": "output", "VPWR": "pg", "VGND": "pg"},
    "and2": {"A": "input", "B": "input", "X": "output", "VPWR": "pg", "VGND": "pg"},
    "latch": {
        "D": "input", "SLEEP_B": "input", "Q": "output", "IQ": "internal",
        "VPWR": "pg", "VGND": "pg",
    },
    "kbuf": {"A": "input", "X": "output", "KAPWR": "pg", "VPWR": "pg", "VGND": "pg"},
}


def read(name: str, top: str | None = None, cells=CELLS):
    return read_verilog(CASES / name, top or name.removesuffix(".v"), cells)


@pytest.fixture(scope="module")
def names():
    return read("names.v")


@pytest.fixture(scope="module")
def assigns():
    return read("assigns.v")


@pytest.fixture(scope="module")
def pins():
    return read("pins.v")


# names, buses, selects

def test_escaped_names_and_bus_ports(names):
    assert list(names.ports) == [
        "in/a", "d[3]", "d[2]", "d[1]", "d[0]", "q[1]", "q[0]", "x[3]",
    ]
    assert names.ports["d[1]"].direction == "input"
    assert names.ports["q[0]"].direction == "output"
    # \x[3] is a scalar whose name holds brackets
    assert names.ports["x[3]"].net == "x[3]"
    assert names.instances["u/first"].pins == {"A": "in/a", "X": "n/1"}
    assert names.instances["last"].pins == {"A": "n/1", "X": "x[3]"}


def test_bus_declared_low_to_high(names):
    # up is [0:2]; up[2] is the last bit either way
    assert names.instances["low"].pins == {"A": "d[0]", "B": "d[3]", "X": "up[2]"}
    assert [name for name in names.nets if name.startswith("up[")] == ["up[0]", "up[1]", "up[2]"]


def test_concatenation_and_part_select_into_submodule(names):
    # {up[2], d[2:1], n/1} onto D[3:0]: D[3] = up[2], D[2] = d[2], D[1] = d[1], D[0] = n/1
    assert names.instances["p/g"].pins == {"A": "up[2]", "B": "n/1", "X": "q[1]"}
    assert names.instances["p/b"].pins == {"A": "d[2]", "X": "q[0]"}
    assert names.aliases["p/D[3]"] == "up[2]"
    assert names.aliases["p/D[1]"] == "d[1]"
    assert names.aliases["p/Q[0]"] == "q[0]"


def test_ordered_connections_to_submodule(names):
    # half h (d[3:2], up[0:1]): i[1] = d[3], i[0] = d[2], o[1] = up[0], o[0] = up[1]
    assert names.instances["h/g"].pins == {"A": "d[3]", "B": "d[2]", "X": "h/m"}
    assert names.instances["h/b0"].pins == {"A": "h/m", "X": "up[0]"}
    assert names.instances["h/b1"].pins == {"A": "d[2]", "X": "up[1]"}
    assert "h/m" in names.nets
    assert names.net("h/o[0]") is names.nets["up[1]"]


def test_drivers_and_loads(names):
    assert names.nets["in/a"].driver == "in/a"
    assert names.nets["d[2]"].driver == "d[2]"
    assert sorted(names.nets["d[2]"].loads) == ["h/b1/A", "h/g/B", "p/b/A"]
    assert names.nets["n/1"].driver == "u/first/X"
    assert sorted(names.nets["n/1"].loads) == ["last/A", "p/g/B"]
    assert names.nets["q[1]"].driver == "p/g/X"
    assert names.nets["q[1]"].loads == ["q[1]"]
    assert names.nets["d[1]"].loads == []
    assert names.pin_net("p/g/A") == "up[2]"
    assert names.instances["h/g"].location.line == 31


# assigns

def test_assign_keeps_right_hand_side_in_both_orders(assigns):
    # p is declared before q, t after r; the right-hand side wins either way
    assert assigns.aliases["p"] == "q"
    assert assigns.aliases["t"] == "r"
    assert "p" not in assigns.nets and "t" not in assigns.nets
    assert assigns.nets["q"].driver == "u1/X"
    assert assigns.nets["q"].loads == ["u2/A"]
    assert assigns.instances["u3"].pins == {"A": "r", "X": "y"}


def test_assign_keeps_port_name(assigns):
    # a port on the right (s[1] = a) and on the left (z = b through m)
    assert assigns.aliases["s[1]"] == "a"
    assert assigns.ports["s[1]"].net == "a"
    assert sorted(assigns.nets["a"].loads) == ["s[1]", "u1/A", "u4/B"]
    assert "y" in assigns.nets


def test_bus_assigned_bit_by_bit(assigns):
    # m = b, then z = {m[0], m[1]}: z[1] = b[0], z[0] = b[1]
    assert assigns.aliases["m[1]"] == "b[1]"
    assert assigns.aliases["z[1]"] == "b[0]"
    assert assigns.aliases["z[0]"] == "b[1]"
    assert assigns.ports["z[1]"].net == "b[0]"
    assert assigns.nets["b[0]"].driver == "b[0]"
    assert assigns.nets["b[0]"].loads == ["z[1]"]


def test_assigned_constants(assigns):
    # s = {1'b0, a, 1'b1}; low = 1'b0 reaches u4/A
    assert assigns.constants == {"s[2]": "0", "s[0]": "1", "u4/A": "0"}
    assert assigns.instances["u4"].pins == {"A": None, "B": "a", "X": None}
    assert assigns.nets["low"].loads == []
    assert assigns.nets["s[2]"].driver is None


# pins

def test_unconnected_pins(pins):
    # .SLEEP_B() and pins left out
    assert pins.instances["l2"].pins == {"D": "n", "SLEEP_B": None, "Q": "q"}
    assert pins.instances["k2"].pins == {"A": "en", "X": None}
    assert "l2/SLEEP_B" not in pins.constants


def test_constants_on_input_pins(pins):
    # 1'b1, 1'b0, the supply1 net vdd, and 1'bz which leaves the pin open
    assert pins.constants == {"l1/SLEEP_B": "1", "k1/A": "0", "k3/A": "1"}
    assert pins.instances["l1"].pins["SLEEP_B"] is None
    assert pins.instances["k3"].pins["A"] is None
    assert pins.instances["k4"].pins == {"A": None, "X": None}


def test_pg_and_internal_pins_left_out(pins):
    for instance in pins.instances.values():
        expected = [
            pin for pin, direction in CELLS[instance.cell].items()
            if direction in ("input", "output", "inout")
        ]
        assert list(instance.pins) == expected
    assert pins.nets["vdd"].loads == []
    assert pins.nets["n"].driver == "l1/Q"
    assert pins.nets["n"].loads == ["l2/D"]


def test_kit_cell_names():
    cells = library_pins([read_liberty(CASES / "kit_cells.lib")])
    assert cells["sky130_fd_sc_hd__lpflow_clkbufkapwr_2"] == {
        "A": "input", "X": "output",
        "KAPWR": "pg", "VGND": "pg", "VNB": "pg", "VPB": "pg", "VPWR": "pg",
    }
    netlist = read("kit_cells.v", cells=cells)
    assert netlist.instances["hold"].cell == "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    assert netlist.instances["hold"].pins == {"D": "n3", "Q": "q", "SLEEP_B": "sleep_b"}
    assert netlist.instances["kinv"].pins == {"A": "n2", "Y": "y"}
    assert netlist.nets["n2"].driver == "kbuf/X"
    assert sorted(netlist.nets["n2"].loads) == ["iso0n/A", "kinv/A"]
    assert sorted(netlist.nets["sleep_b"].loads) == ["hold/SLEEP_B", "iso0n/SLEEP_B"]
    assert netlist.constants == {}


def small_library(name: str, pins: dict[str, str]) -> Library:
    cell = Cell(
        name="shared",
        pg_pins={"VPWR": PgPin("VPWR", "primary_power", None)},
        pins={pin: Pin(pin, direction=direction) for pin, direction in pins.items()},
    )
    return Library(
        name=name,
        path=Path(f"{name}.lib"),
        units=Units(time=1e-9, voltage=1.0, capacitance=1e-12, current=None, leakage_power=None),
        thresholds=Thresholds(),
        cells={"shared": cell},
    )


def test_first_library_wins_in_both_orders():
    plain = small_library("plain", {"A": "input", "X": "output"})
    enabled = small_library("enabled", {"A": "input", "EN": "input", "X": "output"})
    assert library_pins([plain, enabled])["shared"] == {"A": "input", "X": "output", "VPWR": "pg"}
    assert library_pins([enabled, plain])["shared"] == {
        "A": "input", "EN": "input", "X": "output", "VPWR": "pg",
    }


def test_pin_without_direction():
    library = small_library("broken", {"A": None, "X": "output"})
    with pytest.raises(DesignError, match="broken.lib: cell shared, pin A"):
        library_pins([library])


def test_bad_direction_in_cell_map():
    with pytest.raises(DesignError, match="cell buffer, pin A: direction 'in'"):
        read("names.v", cells={**CELLS, "buffer": {"A": "in", "X": "output"}})


# errors

@pytest.mark.parametrize(
    "name, line, message",
    [
        ("parse_error.v", 5, "expected ','"),
        ("truncated.v", 7, "expected expression"),
        ("garbled.v", 3, "not UTF-8 text"),
        ("unknown_module.v", 7, "unknown module 'nand9'"),
        ("unknown_pin.v", 5, "port 'Z' does not exist in 'buffer'"),
        ("internal_pin.v", 5, "port 'IQ' does not exist in 'latch'"),
        ("two_drivers.v", 7, r"net n has two drivers, u1/X \(line 6\) and u2/X"),
        ("constant_and_driver.v", 7, r"net n has two drivers, constant 1 \(line 6\) and u1/X"),
        ("always_block.v", 6, "always block is not structural"),
        ("gate_assign.v", 7, "'n & b' is not structural"),
        ("ordered_cell.v", 5, "library cell buffer is connected by position"),
        ("select_past_end.v", 6, r"'d\[4\]' selects bit 4 outside d\[3:0\]"),
        ("port_too_wide.v", 5, "'d' is 3 bits wide where 2 are connected"),
        ("cell_module.v", 8, "module buffer has the name of a library cell"),
        ("clash.v", 13, "net h/m is a second net of that name"),
        ("x_on_pin.v", 5, "pin u1/B is tied to x"),
    ],
)
def test_error_names_file_and_line(name, line, message):
    with pytest.raises(DesignError, match=message) as raised:
        read(name)
    assert str(raised.value).startswith(f"{CASES / name}, line {line}: ")


def test_error_list_is_cut_after_five():
    with pytest.raises(DesignError) as raised:
        read("six_errors.v")
    lines = str(raised.value).splitlines()
    # one unknown pin on each of lines 5 to 10
    assert [line.split(": ")[0] for line in lines[:5]] == [
        f"{CASES / 'six_errors.v'}, line {number}" for number in range(5, 10)
    ]
    assert lines[5] == "and 1 more error"


def test_missing_file():
    path = CASES / "no_such_netlist.v"
    with pytest.raises(DesignError, match=f"{path}: cannot read"):
        read_verilog(path, "top", CELLS)


def test_top_not_in_file():
    with pytest.raises(DesignError, match=r"names.v: no module missing_top in the file \(modules: names, pick, half\)"):
        read("names.v", top="missing_top")


# size

def test_ten_thousand_instances(tmp_path):
    count = 10_000
    lines = ["module chain (a, y);", "  input a;", "  output y;", f"  wire [{count}:0] n;", "  assign n[0] = a;"]
    lines += [
        f"  and2 u{index} (.A(n[{index - 1}]), .B(1'b1), .X(n[{index}]), .VPWR(1'b1), .VGND(1'b0));"
        for index in range(1, count + 1)
    ]
    lines += [f"  assign y = n[{count}];", "endmodule", ""]
    path = tmp_path / "chain.v"
    path.write_text("\n".join(lines))

    start = time.perf_counter()
    netlist = read_verilog(path, "chain", CELLS)
    print(f"read {count} instances in {time.perf_counter() - start:.2f} s")

    assert len(netlist.instances) == count
    # n[0] and n[count] take the port names; n[1] .. n[count - 1] stay
    assert len(netlist.nets) == count + 1
    assert netlist.nets["y"].driver == f"u{count}/X"
    assert netlist.nets["a"].loads == ["u1/A"]
    assert len(netlist.constants) == count
