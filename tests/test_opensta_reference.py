import functools
import re
from pathlib import Path

import pytest

from basalt_arrival.errors import BasaltError
from basalt_arrival.reference import opensta
from basalt_arrival.reference.opensta import OpenStaError, parse_output, run_opensta

KIT_LIBERTY = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CASES = Path(__file__).parent / "cases"
LESSON = CASES / "timing_graph_lesson"
SLEW_MERGE = CASES / "slew_merge"
LATCH = CASES / "latch"
NS = 1e-9


@functools.cache
def timed(folder: Path, netlist: str, top: str, sdc: str, analysis: str = "max",
          through: tuple[str, ...] = (), to_pin: str | None = None, paths: int = 1) -> dict:
    """One OpenSTA run, shared by the tests that read it."""
    return run_opensta(KIT_LIBERTY, folder / netlist, top, folder / sdc, analysis=analysis,
                       through=through, to_pin=to_pin, paths=paths)


def only_check(result: dict) -> dict:
    assert len(result["checks"]) == 1
    return result["checks"][0]


def points(check: dict) -> dict:
    return {point["pin"]: point for point in check["source_path"]}


def ns4(seconds: float) -> float:
    return round(seconds / NS, 4)


# timing-graph lesson

def test_lesson_hook_through_a_with_inv_1():
    check = only_check(timed(LESSON, "hook_inv_1_32.v", "hook", "constraints.sdc",
                             through=("g/A",), to_pin="ffc/D"))
    assert check["startpoint"] == "ffa/Q"
    assert ns4(check["data_arrival_time"]) == 0.4497
    assert ns4(points(check)["g/Y"]["slew"]) == 0.0781
    assert points(check)["g/Y"]["edge"] == "rise"


def test_lesson_hook_through_a_with_inv_4():
    check = only_check(timed(LESSON, "hook_inv_4_32.v", "hook", "constraints.sdc",
                             through=("g/A",), to_pin="ffc/D"))
    assert ns4(check["data_arrival_time"]) == 0.4424


def test_lesson_path2_setup_and_hold():
    setup = only_check(timed(LESSON, "path2.v", "path2", "path2.sdc", to_pin="ff2/D"))
    hold = only_check(timed(LESSON, "path2.v", "path2", "path2.sdc", analysis="min", to_pin="ff2/D"))
    assert (setup["startpoint"], ns4(setup["data_arrival_time"]), ns4(setup["slack"])) == ("ff1/Q", 0.3789, 0.5329)
    assert (hold["startpoint"], ns4(hold["data_arrival_time"]), ns4(hold["slack"])) == ("b", 0.2350, 0.2555)
    # the input port is the first point, at its input delay
    first = hold["source_path"][0]
    assert (first["pin"], first["edge"], first["slew"]) == ("b", "fall", 0.0)
    assert first["arrival"] == pytest.approx(0.2 * NS, abs=1e-18)


def test_clock_pin_takes_the_clock_transition():
    # OpenSTA's slew property at a flop's CLK is zero; set_clock_transition is 0.1 ns
    result = timed(LESSON, "path2.v", "path2", "path2.sdc", to_pin="ff2/D")
    for pin in ("ff1/CLK", "ff2/CLK"):
        assert result["pins"][pin]["max"]["rise"]["slew"] == pytest.approx(0.1 * NS, abs=1e-18)


def test_report_text_is_report_checks_layout():
    report = timed(LESSON, "path2.v", "path2", "path2.sdc", to_pin="ff2/D")["report"]
    assert report.startswith("Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)\n")
    assert re.search(r"^\s+0\.0024\s+0\.0299\s+0\.0376\s+0\.3459 \^ u1/Y \(sky130_fd_sc_hd__inv_1\)$", report, re.M)
    assert "0.5329   slack (MET)" in report


def test_time_unit_scale_is_read_from_opensta(tmp_path):
    # the same constraints in ps and fF give the same figures in seconds
    sdc = tmp_path / "path2_ps.sdc"
    sdc.write_text("set_cmd_units -time ps -capacitance fF\n"
                   "create_clock -name clk -period 1000 [get_ports clk]\n"
                   "set_clock_transition 100 [all_clocks]\n"
                   "set_input_delay 200 -clock clk [get_ports a]\n"
                   "set_input_delay 200 -clock clk [get_ports b]\n"
                   "set_output_delay 200 -clock clk [get_ports y]\n")
    in_ps = only_check(run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", sdc, to_pin="ff2/D"))
    in_ns = only_check(timed(LESSON, "path2.v", "path2", "path2.sdc", to_pin="ff2/D"))
    assert "ps" not in in_ps and len(in_ps["source_path"]) == len(in_ns["source_path"]) == 6
    for ps_point, ns_point in zip(in_ps["source_path"], in_ns["source_path"]):
        # ns figures carry six decimals of a ns, 0.5 fs
        assert ps_point["arrival"] == pytest.approx(ns_point["arrival"], abs=1e-18 + 0.5e-15)
        assert ps_point["slew"] == pytest.approx(ns_point["slew"], abs=1e-18 + 0.5e-15)
        assert ps_point.get("capacitance") == pytest.approx(ns_point.get("capacitance"), abs=1e-21)


# slew merge at the isobufsrc_4 output

def test_a_path_slows_as_the_sleep_driver_load_grows():
    arrivals, slews = [], []
    for loads in (1, 8, 32, 64):
        check = only_check(timed(SLEW_MERGE, f"fanout_{loads}.v", "slew_merge", "constraints.sdc",
                                 through=("iso/A",), to_pin="ffx/D"))
        assert check["startpoint"] == "ffa/Q"
        arrivals.append(check["data_arrival_time"])
        slews.append(points(check)["iso/X"]["slew"])
    assert arrivals == sorted(arrivals) and len(set(arrivals)) == 4
    assert slews == sorted(slews) and len(set(slews)) == 4
    # iso/X rises at the same time; only the merged slew, and so o, changed
    assert ns4(arrivals[0]) == 0.5239 and ns4(arrivals[-1]) == 0.5316


def test_min_path_keeps_the_least_slew():
    slews = {loads: points(only_check(timed(
        SLEW_MERGE, f"fanout_{loads}.v", "slew_merge", "constraints.sdc", analysis="min",
        through=("iso/A",), to_pin="ffx/D")))["iso/X"]["slew"] for loads in (1, 64)}
    assert slews[1] == slews[64]


def test_pin_arrival_property_is_not_the_path_arrival():
    # at 64 loads the unclocked arrival from port sleep is the latest at iso/X
    result = timed(SLEW_MERGE, "fanout_64.v", "slew_merge", "constraints.sdc",
                   through=("iso/A",), to_pin="ffx/D")
    on_path = points(only_check(result))["iso/X"]
    stored = result["pins"]["iso/X"]["max"][on_path["edge"]]["arrival"]
    assert ns4(on_path["arrival"]) == 0.4923
    assert ns4(stored) == 0.6417


def test_through_a_finds_the_a_path_behind_a_later_sleep():
    worst = only_check(timed(SLEW_MERGE, "late_sleep.v", "slew_merge", "late_sleep.sdc", to_pin="ffx/D"))
    result = timed(SLEW_MERGE, "late_sleep.v", "slew_merge", "late_sleep.sdc",
                   through=("iso/A",), to_pin="ffx/D")
    through_a = only_check(result)
    assert "iso/SLEEP" in points(worst) and worst["startpoint"] == "ffs/Q"
    assert "iso/A" in points(through_a) and through_a["startpoint"] == "ffa/Q"
    assert through_a["data_arrival_time"] < worst["data_arrival_time"]

    # the stored max arrival at X comes from SLEEP
    at_x = points(through_a)["iso/X"]
    assert result["pins"]["iso/X"]["max"][at_x["edge"]]["arrival"] > at_x["arrival"]


# latch

def latch(sdc: str, analysis: str) -> dict:
    return timed(LATCH, "design.v", "latch", sdc, analysis=analysis, paths=5)


def test_latch_held_open_passes_d_to_q_in_max_only():
    check = only_check(latch("case_analysis_1.sdc", "max"))
    path = points(check)
    assert check["startpoint"] == "ffd/Q" and check["endpoint"] == "ffy/D"
    assert [pin for pin in path if pin.startswith("lat/")] == ["lat/D", "lat/Q"]
    for pin, edge, arrival, slew in (("lat/Q", "fall", 0.6284, 0.0635), ("o/Y", "rise", 0.6773, 0.0301)):
        assert (path[pin]["edge"], ns4(path[pin]["arrival"]), ns4(path[pin]["slew"])) == (edge, arrival, slew)

    held_min = latch("case_analysis_1.sdc", "min")
    assert held_min["checks"] == []
    assert "No paths found." in held_min["report"]
    assert held_min["pins"]["lat/Q"]["min"]["fall"]["arrival"] is None


@pytest.mark.parametrize("analysis", ["max", "min"])
def test_latch_held_closed_has_no_path(analysis):
    result = latch("case_analysis_0.sdc", analysis)
    assert result["checks"] == []
    assert result["pins"]["lat/Q"][analysis]["rise"]["arrival"] is None


@pytest.mark.parametrize("analysis, q_edge, q_arrival, o_arrival", [
    # SLEEP_B rises at 1.0 ns: cell_fall 0.3235 ns (max), cell_rise 0.2730 ns (min)
    ("max", "fall", 1.3235, 1.3724),
    ("min", "rise", 1.2730, 1.3047),
])
def test_clocked_latch_launches_q_from_sleep_b(analysis, q_edge, q_arrival, o_arrival):
    checks = {check["endpoint"]: check for check in latch("clocked.sdc", analysis)["checks"]}
    assert sorted(checks) == ["ffy/D", "lat/D"]
    launched = checks["ffy/D"]
    assert launched["startpoint"] == "lat/Q" and "lat/D" not in points(launched)
    path = points(launched)
    assert path["lat/Q"]["edge"] == q_edge
    assert (ns4(path["lat/Q"]["arrival"]), ns4(path["o/Y"]["arrival"])) == (q_arrival, o_arrival)
    # D reaches the latch at 0.34 ns: setup against the opening edge (no borrowing), hold against the closing one
    # OpenSTA's slew property at a clocked SLEEP_B is zero; the path uses the 0.1 ns clock transition
    enable = latch("clocked.sdc", analysis)["pins"]["lat/SLEEP_B"][analysis]["rise"]
    assert enable["slew"] == pytest.approx(0.1 * NS, abs=1e-18)
    to_latch = checks["lat/D"]
    assert to_latch["startpoint"] == "ffd/Q"
    assert ns4(to_latch["required_time"]) == (1.0 if analysis == "max" else 0.0413)


def kit_table(cell: str, pin: str, related_pin: str, table: str):
    """Index and values of one table of the kit Liberty, read as text."""
    text = KIT_LIBERTY.read_text()
    start = text.index(f'cell ("{cell}")')
    cell_text = text[start:text.index('\n    cell (', start + 1)]
    pin_text = cell_text[cell_text.index(f'pin ("{pin}")'):]
    for timing in pin_text.split("timing () {")[1:]:
        # the first related_pin after the split is the group's own
        if re.search(r'related_pin : "(\w+)"', timing).group(1) != related_pin:
            continue
        body = re.search(rf"{table} \(\"\w+\"\) \{{(.*?)\}}", timing, re.S).group(1)
        slews = [float(value) for value in re.search(r'index_1\("([^"]*)"\)', body).group(1).split(",")]
        loads = [float(value) for value in re.search(r'index_2\("([^"]*)"\)', body).group(1).split(",")]
        rows = re.findall(r'"([^"]*)"', re.search(r"values\((.*?)\);", body, re.S).group(1))
        return slews, loads, [[float(value) for value in row.split(",")] for row in rows]
    raise AssertionError(f"no {table} from {related_pin} on {cell}/{pin}")


def bilinear(table, slew: float, load: float) -> float:
    slews, loads, values = table

    def bracket(axis, value):
        index = max(0, min(len(axis) - 2, sum(point <= value for point in axis) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, slew_fraction = bracket(slews, slew)
    column, load_fraction = bracket(loads, load)
    low = values[row][column] + load_fraction * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + load_fraction * (values[row + 1][column + 1] - values[row + 1][column])
    return low + slew_fraction * (high - low)


def test_latch_q_slew_comes_from_the_enable_arc():
    result = latch("case_analysis_1.sdc", "max")
    path = points(only_check(result))
    q_slew = path["lat/Q"]["slew"] / NS
    load = path["lat/Q"]["capacitance"] / 1e-12
    enable_slew = result["pins"]["lat/SLEEP_B"]["max"]["rise"]["slew"] / NS
    d_slew = path["lat/D"]["slew"] / NS
    assert enable_slew == pytest.approx(0.1)  # set_input_transition stands on a held SLEEP_B

    cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    from_enable = bilinear(kit_table(cell, "Q", "SLEEP_B", "fall_transition"), enable_slew, load)
    from_d = bilinear(kit_table(cell, "Q", "D", "fall_transition"), d_slew, load)
    assert q_slew == pytest.approx(from_enable, abs=1e-6)
    assert abs(q_slew - from_d) > 1e-4

    # same Q slews whatever holds or clocks SLEEP_B, each at a 0.1 ns enable slew
    for sdc in ("case_analysis_0.sdc", "clocked.sdc"):
        for analysis in ("max", "min"):
            assert latch(sdc, analysis)["pins"]["lat/Q"][analysis]["fall"]["slew"] == path["lat/Q"]["slew"]


# failures

def test_missing_object_raises():
    with pytest.raises(OpenStaError, match="nosuch/A.*not found"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", through=["nosuch/A"])


def test_crash_raises(tmp_path, monkeypatch):
    # an arrival property read before timing is updated ends OpenSTA 3.1.0 with a segmentation fault
    script = tmp_path / "crash.tcl"
    script.write_text(f"read_liberty {KIT_LIBERTY}\nread_verilog $basalt(verilog)\nlink_design path2\n"
                      "read_sdc $basalt(sdc)\nputs [get_property [get_pins u1/Y] arrival_max_rise]\n"
                      "puts \"basalt done\"\n")
    monkeypatch.setattr(opensta, "SCRIPT", script)
    with pytest.raises(OpenStaError, match="sta ended by signal 11"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc")


def test_from_pin_selects_the_startpoint():
    check = only_check(run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", from_pin="b"))
    assert (check["startpoint"], check["endpoint"]) == ("b", "ff2/D")
    assert check["source_path"][0]["arrival"] == pytest.approx(0.2 * NS, abs=1e-18)


def test_missing_file_raises_before_running(tmp_path):
    with pytest.raises(OpenStaError, match="Verilog file .*absent.v does not exist"):
        run_opensta(KIT_LIBERTY, tmp_path / "absent.v", "path2", LESSON / "path2.sdc")


def test_missing_sta_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(OpenStaError, match="sta not found"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc")


def test_bad_arguments_raise():
    with pytest.raises(OpenStaError, match="analysis"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", analysis="typ")
    with pytest.raises(OpenStaError, match="paths"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", paths=0)


@pytest.fixture(scope="module")
def recorded(tmp_path_factory) -> str:
    folder = tmp_path_factory.mktemp("recorded")
    run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", to_pin="ff2/D", work_dir=folder)
    return (folder / "opensta_run.log").read_text()


def test_recorded_output_parses(recorded):
    assert ns4(only_check(parse_output(recorded, "max"))["data_arrival_time"]) == 0.3789


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("basalt pin")], "ends before"),
    (lambda text: text[:text.index("basalt end detail")], "not closed"),
    (lambda text: text.replace("basalt begin report\n", "").replace("basalt end report\n", ""), "unexpected line"),
    (lambda text: text.replace("basalt searched 1\n", ""), "searched"),
    (lambda text: text.replace("basalt searched 1", "basalt searched 0"), "0 paths"),
    (lambda text: text.replace("basalt done", "Warning 101: x.tcl line 1, object 'u9/A' not found.\nbasalt done"),
     "u9/A"),
    (lambda text: text.replace("basalt done", "basalt wns 0\nbasalt done"), "unknown record"),
    (lambda text: text.replace("basalt point 0 u1/Y ^", "basalt point 0 u1/Y {^"), "unreadable"),
    # a time unit read wrong by a thousand
    (lambda text: re.sub(r"basalt units \S+", "basalt units 1e-12", text), "time unit"),
    # a slew on the path that is not the pin's
    (lambda text: re.sub(r"0\.029904(\s+0\.000000\s+0\.345878 \^ u2/A)", r"0.029999\1", text), "u2/A"),
], ids=["truncated", "open section", "no report", "no count", "count", "warning", "record", "garbled",
        "unit", "slew"])
def test_bad_output_raises(recorded, change, message):
    changed = change(recorded)
    assert changed != recorded
    with pytest.raises(BasaltError, match=message):
        parse_output(changed, "max")


def test_failure_inside_the_script_raises():
    with pytest.raises(OpenStaError, match="output line 2: link failed"):
        parse_output("basalt units 1e-9 1e-12\nbasalt failed {link failed}\n", "max")


# parasitics

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "path2"
*DATE "none"
*VENDOR "basalt"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET {net} 10.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 5.0
2 u2:A 5.0
*RES
1 u1:Y u2:A 1000.0
*END
"""


def test_spef_is_timed_with_lumped_capacitance(tmp_path):
    spef = tmp_path / "path2.spef"
    spef.write_text(SPEF.format(net="n1"))
    path = points(only_check(run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc",
                                         spef=spef, to_pin="ff2/D")))
    bare = points(only_check(timed(LESSON, "path2.v", "path2", "path2.sdc", to_pin="ff2/D")))
    # 2.375 fF of u2/A plus 5 + 5 fF of wire; the 1 kOhm adds no wire delay
    assert path["u1/Y"]["capacitance"] == pytest.approx(bare["u1/Y"]["capacitance"] + 10e-15, abs=1e-21)
    assert path["u2/A"]["arrival"] == path["u1/Y"]["arrival"] > bare["u1/Y"]["arrival"]


def test_spef_net_not_in_the_design_raises(tmp_path):
    spef = tmp_path / "path2.spef"
    spef.write_text(SPEF.format(net="n9"))
    with pytest.raises(OpenStaError, match="path2.spef line 16, net n9 not found"):
        run_opensta(KIT_LIBERTY, LESSON / "path2.v", "path2", LESSON / "path2.sdc", spef=spef)
