import importlib.util
import itertools
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from basalt_arrival.config import load_settings
from basalt_arrival.liberty import read_liberty
from basalt_arrival.timing.functions import parse_function

ROOT = Path(__file__).resolve().parents[1]
ROUND = ROOT / "tests" / "cases" / "mapping" / "lpflow_round.lib"
VIEWS = ROOT / "verilog"
PREFIX = "sky130_fd_sc_hd__lpflow_"
NS = 1e-9
# Icarus rounds every delay to the 1 fs precision of the views
PLAYBACK = 1e-6
STEP_NS = 5

# the cells' functions as the specification's cell table gives them
FUNCTIONS = {
    "isobufsrc_4": ("X", lambda A, SLEEP: A & (1 - SLEEP)),
    "inputiso0n_1": ("X", lambda A, SLEEP_B: A & SLEEP_B),
    "clkbufkapwr_2": ("X", lambda A: A),
    "clkinvkapwr_8": ("Y", lambda A: 1 - A),
}

spec = importlib.util.spec_from_file_location("verilog_views", ROOT / "scripts" / "verilog_views.py")
views = importlib.util.module_from_spec(spec)
# dataclasses look the module up by name
sys.modules["verilog_views"] = views
spec.loader.exec_module(views)


@pytest.fixture(scope="module")
def round_views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("round_views")
    assert views.main([str(ROUND), "--output", str(folder)]) == 0
    return folder


def tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


# reading a view, apart from the generator

@dataclass
class Statement:
    kind: str  # path, setup, hold, setuphold, width
    text: str
    values: tuple[float, ...]
    label: str
    pin: str = ""
    related: str = ""
    edge: str | None = None
    related_edge: str | None = None


PATH = re.compile(r"\((?:(posedge|negedge)\s+)?(\w+)\s*=>\s*(?:\((\w+)\s*\+:\s*\w+\)|(\w+))\)\s*=\s*"
                  r"\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\);")
TIMING_CHECK = re.compile(r"\$(setuphold|setup|hold|width)\((.*)\);")
EVENT = re.compile(r"(?:(posedge|negedge)\s+)?(\w+)")


def parse_view(text: str) -> dict:
    lines = text.splitlines()
    module = re.search(r"^module (\w+) \(([\w, ]*)\);$", text, re.MULTILINE)
    assert module, "no module header"
    ports = [port.strip() for port in module.group(2).split(",")]
    directions = dict((name, kind) for kind, name in re.findall(r"^    (input|output) (\w+);$", text, re.MULTILINE))
    assert sorted(directions) == sorted(ports), f"ports {ports} against declarations {directions}"
    body = text[text.index("    specify\n") + len("    specify\n"):text.index("    endspecify")]
    statements, label = [], None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("//"):
            label = line[2:].strip()
            continue
        if (match := PATH.fullmatch(line)):
            edge, related, edge_output, plain_output, rise, fall = match.groups()
            statements.append(Statement("path", line, (float(rise), float(fall)), label, edge_output or plain_output,
                                        related, None, edge))
            continue
        match = TIMING_CHECK.fullmatch(line)
        assert match, f"unparsed specify line: {line!r}"
        kind, arguments = match.group(1), [argument.strip() for argument in match.group(2).split(",")]
        events = [EVENT.fullmatch(argument) for argument in arguments[:2]]
        if kind == "width":
            assert len(arguments) == 2 and events[0], line
            statements.append(Statement(kind, line, (float(arguments[1]),), label, events[0].group(2), "",
                                        events[0].group(1)))
            continue
        assert all(events), line
        # $setup names data first, $hold and $setuphold the reference first
        data, reference = (events[0], events[1]) if kind == "setup" else (events[1], events[0])
        count = 2 if kind == "setuphold" else 1
        assert len(arguments) == 2 + count, line
        statements.append(Statement(kind, line, tuple(float(value) for value in arguments[2:]), label,
                                    data.group(2), reference.group(2), data.group(1), reference.group(1)))
    return {"lines": lines, "module": module.group(1), "ports": ports, "directions": directions,
            "statements": statements}


def nearest_position(index, target: float) -> int:
    return min(range(len(index)), key=lambda position: (abs(index[position] - target), position))


def table_entry(table, where: str) -> tuple[float, list[tuple[int, float]]]:
    """The table's value nearest 50 ps and 5 fF, and its place as (position, index value) per axis."""
    assert table is not None, f"{where}: no table"
    place = []
    for variable, index in zip(table.variables, table.indices):
        target = 5e-15 if "capacitance" in variable else 50e-12
        position = nearest_position(list(index), target)
        place.append((position, float(index[position])))
    value = table.values[tuple(position for position, _ in place)] if place else table.values
    return float(value), place


def label_places(label: str) -> list[tuple[int, float]]:
    return [(int(position), float(value) * (1e-12 if unit == "pF" else NS))
            for position, value, unit in re.findall(r"\w+\[(\d+)\] = ([\d.eE+-]+) (ns|pF)", label)]


def timing_groups(pin, related: str, timing_type: str) -> list:
    return [timing for timing in pin.timings if timing.related_pin == related and timing.timing_type == timing_type]


CHECK_TYPES = {("setup", "posedge"): "setup_rising", ("setup", "negedge"): "setup_falling",
               ("hold", "posedge"): "hold_rising", ("hold", "negedge"): "hold_falling"}


def view_faults(text: str, library, cell_name: str) -> list[str]:
    """Every specify value that is not its Liberty entry, and every arc missing from either side."""
    view = parse_view(text)
    cell = library.cell(cell_name)
    faults = []
    signal = {name: pin.direction for name, pin in cell.pins.items()}
    if view["module"] != cell_name:
        faults.append(f"module {view['module']}")
    if view["directions"] != signal:
        faults.append(f"ports {view['directions']} against Liberty {signal}")

    def compare(statement, tables):
        for value, (name, table) in zip(statement.values, tables):
            expected, place = table_entry(table, f"{statement.text} {name}")
            if value * NS != pytest.approx(expected, rel=1e-9, abs=1e-18):
                faults.append(f"{statement.text}: {value} ns is not {name} {expected / NS:.9g} ns")
            claimed = label_places(statement.label or "")
            if [position for position, _ in claimed] != [position for position, _ in place] \
                    or [value for _, value in claimed] != pytest.approx([value for _, value in place], rel=1e-9):
                faults.append(f"{statement.text}: label {statement.label!r} is not {place}")

    seen = set()
    for statement in view["statements"]:
        if statement.kind == "path":
            timing_type = {None: "combinational", "posedge": "rising_edge", "negedge": "falling_edge"}[
                statement.related_edge]
            groups = timing_groups(cell.pin(statement.pin), statement.related, timing_type)
            if len(groups) != 1:
                faults.append(f"{statement.text}: {len(groups)} Liberty groups")
                continue
            compare(statement, [("cell_rise", groups[0].cell_rise), ("cell_fall", groups[0].cell_fall)])
            seen.add((statement.pin, statement.related, timing_type))
        elif statement.kind == "width":
            groups = timing_groups(cell.pin(statement.pin), statement.pin, "min_pulse_width")
            edge = "rise" if statement.edge == "posedge" else "fall"
            if len(groups) != 1:
                faults.append(f"{statement.text}: {len(groups)} Liberty groups")
                continue
            compare(statement, [(f"{edge}_constraint", getattr(groups[0], f"{edge}_constraint"))])
            seen.add((statement.pin, statement.pin, "min_pulse_width", edge))
        else:
            kinds = ("setup", "hold") if statement.kind == "setuphold" else (statement.kind,)
            edge = "rise" if statement.edge == "posedge" else "fall"
            tables = []
            for kind in kinds:
                timing_type = CHECK_TYPES[kind, statement.related_edge]
                groups = timing_groups(cell.pin(statement.pin), statement.related, timing_type)
                if len(groups) != 1:
                    faults.append(f"{statement.text}: {len(groups)} Liberty groups")
                    continue
                tables.append((f"{timing_type} {edge}_constraint", getattr(groups[0], f"{edge}_constraint")))
                seen.add((statement.pin, statement.related, timing_type, edge))
            if len(tables) == len(kinds):
                compare(statement, tables)

    # every Liberty arc has its statement
    for pin in cell.pins.values():
        for timing in pin.timings:
            if timing.timing_type in ("combinational", "rising_edge", "falling_edge"):
                wanted = [(pin.name, timing.related_pin, timing.timing_type)]
            elif timing.timing_type == "min_pulse_width":
                wanted = [(pin.name, pin.name, "min_pulse_width", edge) for edge in ("rise", "fall")
                          if getattr(timing, f"{edge}_constraint") is not None]
            else:
                wanted = [(pin.name, timing.related_pin, timing.timing_type, edge) for edge in ("rise", "fall")]
            faults += [f"no statement for {item}" for item in wanted if item not in seen]
    return faults


# the entry each delay is

def test_round_views_hold_the_nearest_entries(round_views):
    library = read_liberty(ROUND)
    for path in sorted(round_views.glob("*.v")):
        assert view_faults(path.read_text(), library, path.stem) == [], path.name


def test_the_latch_view_has_every_check_and_edge_path(round_views):
    text = (round_views / f"{PREFIX}inputisolatch_1.v").read_text()
    assert "(D => Q) = (0.176, 0.197);" in text
    assert "(posedge SLEEP_B => (Q +: D)) = (0.204, 0.228);" in text
    assert "$setup(posedge D, negedge SLEEP_B, 0.065);" in text
    assert "$hold(negedge SLEEP_B, posedge D, 0.02);" in text
    assert "$setup(negedge D, negedge SLEEP_B, 0.095);" in text
    assert "$hold(negedge SLEEP_B, negedge D, 0.035);" in text
    assert "$width(posedge SLEEP_B, 0.25);" in text


def test_first_lines_name_the_generator_and_the_entry(round_views):
    for path in round_views.glob("*.v"):
        lines = path.read_text().splitlines()
        assert lines[0] == ("// Generated by scripts/verilog_views.py from tests/cases/mapping/lpflow_round.lib; "
                            "not edited by hand.")
        assert lines[1] == "// Every delay and limit is the Liberty entry nearest 50 ps of transition and 5 fF of load."
        assert lines[2] == "`timescale 1ns/1fs"


def test_the_checker_catches_the_next_entry_a_changed_digit_and_a_lost_arc(round_views):
    library = read_liberty(ROUND)
    text = (round_views / f"{PREFIX}isobufsrc_4.v").read_text()
    # the next load's entry, and the same entry a femtosecond off
    assert view_faults(text.replace("(A => X) = (0.1, 0.125);", "(A => X) = (0.13, 0.125);"), library,
                       f"{PREFIX}isobufsrc_4")
    assert view_faults(text.replace("(A => X) = (0.1, 0.125);", "(A => X) = (0.100001, 0.125);"), library,
                       f"{PREFIX}isobufsrc_4")
    # rise and fall swapped
    assert view_faults(text.replace("(A => X) = (0.1, 0.125);", "(A => X) = (0.125, 0.1);"), library,
                       f"{PREFIX}isobufsrc_4")
    lost = re.sub(r" *// [^\n]*\n *\(SLEEP => X\)[^\n]*\n", "", text)
    assert lost != text
    assert any("no statement" in fault for fault in view_faults(lost, library, f"{PREFIX}isobufsrc_4"))
    latch = (round_views / f"{PREFIX}inputisolatch_1.v").read_text()
    assert view_faults(latch.replace("$hold(negedge SLEEP_B, posedge D, 0.02);",
                                     "$hold(negedge SLEEP_B, negedge D, 0.02);"), library, f"{PREFIX}inputisolatch_1")
    with pytest.raises(AssertionError, match="unparsed"):
        view_faults(text.replace("(A => X) = (0.1, 0.125);", "(A => X) = 0.1;"), library, f"{PREFIX}isobufsrc_4")


def test_nearest_takes_the_closer_entry_in_both_orders_and_the_lower_on_a_tie():
    assert views.nearest([0.04e-9, 0.07e-9], 50e-12) == 0
    assert views.nearest([0.03e-9, 0.06e-9], 50e-12) == 1
    assert views.nearest([1.0, 3.0], 2.0) == 0
    assert views.nearest([3.0, 1.0], 2.0) == 0
    assert views.nearest([0.07e-9, 0.04e-9], 50e-12) == 1


# committed views

def committed_cells() -> list[str]:
    return load_settings().cells


@pytest.mark.parametrize("cell", committed_cells())
def test_committed_view_is_the_generator_output_and_its_entries(cell):
    path = VIEWS / f"{cell}.v"
    if not path.is_file():
        committed = ROOT / "lib" / "basalt_lpflow__tt_025C_1v80.lib"
        if cell not in read_liberty(committed).cells:
            pytest.xfail(f"{cell} is not in {committed.name} yet, so it has no view; "
                         "generate the five views when the full library is committed")
        pytest.fail(f"{path} is missing")
    text = path.read_text()
    source = re.fullmatch(r"// Generated by scripts/verilog_views\.py from (\S+); not edited by hand\.",
                          text.splitlines()[0])
    assert source, text.splitlines()[0]
    liberty = ROOT / source.group(1)
    library = read_liberty(liberty)
    assert view_faults(text, library, cell) == []
    assert views.view(library, cell, source.group(1)) == text


# Icarus

def compile_view(paths, output: Path) -> None:
    result = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(output), *map(str, paths)],
                            capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.strip() and not line.rstrip().endswith("warning: Timing checks are not supported.")]
    assert result.returncode == 0 and messages == [], "\n".join(messages)


def committed_and_round_views(round_views) -> list[Path]:
    return sorted(VIEWS.glob("*.v")) + sorted(round_views.glob("*.v"))


def test_every_view_compiles_in_icarus(round_views, tmp_path):
    paths = committed_and_round_views(round_views)
    assert len(paths) >= 5
    for path in paths:
        compile_view([path], tmp_path / f"{path.stem}.vvp")


def test_icarus_rejects_a_garbled_view(round_views, tmp_path):
    text = (round_views / f"{PREFIX}clkinvkapwr_8.v").read_text().replace("assign Y = !A;", "assign Y = !A")
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text)
    with pytest.raises(AssertionError):
        compile_view([garbled], tmp_path / "garbled.vvp")


def walk(inputs: list[str]) -> list[tuple[str, dict[str, int]]]:
    """Single flips that reach every input state and flip every input from there: (flipped pin, new state)."""
    state = {pin: 0 for pin in inputs}
    steps = []
    for target in itertools.product((0, 1), repeat=len(inputs)):
        for pin, level in zip(inputs, target):
            if state[pin] != level:
                state = dict(state, **{pin: level})
                steps.append((pin, state))
        for pin in inputs:
            state = dict(state, **{pin: 1 - state[pin]})
            steps.append((pin, state))
    return steps


def play(view: Path, cell: str, output: str, initial: dict[str, int], steps, folder: Path) -> tuple[list, list]:
    """Run the steps in Icarus: the output at the end of each step, and every output change (time, value)."""
    inputs = list(initial)
    bench = [
        "`timescale 1ns/1fs", "module bench;",
        *(f"    reg {pin};" for pin in inputs),
        f"    wire {output};",
        f"    {cell} dut (.{output}({output}), {', '.join(f'.{pin}({pin})' for pin in inputs)});",
        f'    always @({output}) $display("change %0.6f %b", $realtime, {output});',
        "    initial begin",
        *(f"        {pin} = {level};" for pin, level in initial.items()),
        f'        #{STEP_NS} $display("start %b", {output});',
    ]
    for _, state in steps:
        bench += [f"        {pin} = {state[pin]};" for pin in inputs]
        bench.append(f'        #{STEP_NS} $display("step %b", {output});')
    bench += ["        $finish;", "    end", "endmodule", ""]
    source = folder / f"{cell}_bench.v"
    source.write_text("\n".join(bench))
    compile_view([view, source], folder / f"{cell}.vvp")
    result = subprocess.run([tool("vvp"), "-n", str(folder / f"{cell}.vvp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values, changes = [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["step"]:
            values.append(int(words[1]) if words[1] in ("0", "1") else None)
        elif words[:1] == ["change"]:
            changes.append((float(words[1]), words[2]))
        elif words[:1] != ["start"] and "$finish called" not in line:
            pytest.fail(f"unexpected vvp line: {line}")
    assert len(values) == len(steps)
    return values, changes


def arc_delay(cell, output: str, pin: str, edge: str, output_edge: str) -> float:
    """The view's delay for the flipped pin, as Liberty's entry, in ns."""
    groups = [timing for timing in cell.pin(output).timings if timing.related_pin == pin]
    assert len(groups) == 1
    if groups[0].timing_type == "rising_edge":
        assert edge == "rise"
    table = groups[0].cell_rise if output_edge == "rise" else groups[0].cell_fall
    return table_entry(table, pin)[0] / NS


def check_playback(library, cell_name: str, steps, values, changes, expected, before: int | None) -> set:
    """Each step ends at Liberty's value, and the output moves once, after the flipped pin's delay, or not at all.

    Gives the (pin, output edge) pairs whose delay was judged.
    """
    cell = library.cell(cell_name)
    output = next(name for name, pin in cell.pins.items() if pin.direction == "output")
    assert values == expected
    judged = set()
    for number, ((pin, state), value) in enumerate(zip(steps, values)):
        start = STEP_NS * (number + 1)
        inside = [time for time, _ in changes if start < time <= start + STEP_NS]
        if before is not None and before != value:
            assert len(inside) == 1, (pin, state, inside)
            wanted = arc_delay(cell, output, pin, "rise" if state[pin] else "fall", "rise" if value else "fall")
            assert inside[0] - start == pytest.approx(wanted, abs=PLAYBACK), (pin, state)
            judged.add((pin, "rise" if value else "fall"))
        elif before is not None:
            assert inside == [], (pin, state, inside)
        before = value
    return judged


@pytest.mark.parametrize("short", sorted(FUNCTIONS))
def test_combinational_truth_table_and_delays_in_icarus(short, round_views, tmp_path):
    library = read_liberty(ROUND)
    name = PREFIX + short
    cell = library.cell(name)
    output, hand = FUNCTIONS[short]
    inputs = [pin for pin, item in cell.pins.items() if item.direction == "input"]

    # Liberty's function is the specification's
    function = parse_function(cell.pin(output).function)
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        assert function.evaluate(state) == hand(**state), state

    steps = walk(inputs)
    initial = {pin: 0 for pin in inputs}
    values, changes = play(round_views / f"{name}.v", name, output, initial, steps, tmp_path)
    judged = check_playback(library, name, steps, values, changes, [hand(**state) for _, state in steps],
                            hand(**initial))
    assert judged == {(timing.related_pin, edge) for timing in cell.pin(output).timings for edge in ("rise", "fall")}


def test_latch_follows_while_open_and_holds_while_closed_in_icarus(round_views, tmp_path):
    library = read_liberty(ROUND)
    name = PREFIX + "inputisolatch_1"
    cell = library.cell(name)
    assert (cell.sequential.kind, cell.sequential.clock, cell.sequential.data) == ("latch", "SLEEP_B", "D")
    assert cell.pin("Q").function == "IQ"
    inputs = ["D", "SLEEP_B"]
    # open, follow both ways, close, hold against D, open onto each level, and reopen onto the same level
    flips = ["SLEEP_B", "D", "D", "SLEEP_B", "D", "SLEEP_B", "SLEEP_B", "D", "D", "D", "SLEEP_B", "D",
             "SLEEP_B", "SLEEP_B"]
    state, steps = {pin: 0 for pin in inputs}, []
    for pin in flips:
        state = dict(state, **{pin: 1 - state[pin]})
        steps.append((pin, state))

    # Liberty's latch: IQ takes data_in while enable is high, and Q is IQ
    stored, expected, held, followed, captured = None, [], 0, 0, set()
    for pin, state in steps:
        before = stored
        if state["SLEEP_B"]:
            stored = state["D"]
        expected.append(stored)
        if pin == "D" and not state["SLEEP_B"]:
            held += 1
        if pin == "D" and state["SLEEP_B"]:
            followed += 1
        if pin == "SLEEP_B" and state["SLEEP_B"] and before is not None and before != stored:
            captured.add(stored)
    assert held == 4 and followed == 3 and captured == {0, 1}
    # Q is unknown until the latch first opens, and no delay is judged on that step
    first_open = next(number for number, (_, state) in enumerate(steps) if state["SLEEP_B"])
    initial = steps[first_open - 1][1] if first_open else {pin: 0 for pin in inputs}

    values, changes = play(round_views / f"{name}.v", name, "Q", initial, steps[first_open:], tmp_path)
    judged = check_playback(library, name, steps[first_open:], values, changes, expected[first_open:], None)
    assert judged == {("D", "rise"), ("D", "fall"), ("SLEEP_B", "rise"), ("SLEEP_B", "fall")}


# failures

def test_a_cell_missing_from_the_liberty_fails_and_writes_nothing(tmp_path, capsys):
    path = edited(tmp_path, f'cell ("{PREFIX}inputiso0n_1")', f'cell ("{PREFIX}nokit_1")')
    out = tmp_path / "out"
    assert views.main([str(path), "--output", str(out)]) == 1
    assert f"no cell {PREFIX}inputiso0n_1" in capsys.readouterr().err
    assert not out.exists()


def test_an_unknown_cell_fails(tmp_path, capsys):
    assert views.main([str(ROUND), "--cells", f"{PREFIX}nokit_1", "--output", str(tmp_path)]) == 1
    assert f"no cell {PREFIX}nokit_1" in capsys.readouterr().err


def test_a_missing_liberty_fails(tmp_path, capsys):
    assert views.main([str(tmp_path / "none.lib"), "--output", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_garbled_liberty_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(ROUND.read_text()[:5000])
    assert views.main([str(garbled), "--output", str(tmp_path / "out")]) == 1
    assert "does not parse" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def edited(tmp_path: Path, old: str, new: str, count: int = 1) -> Path:
    text = ROUND.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_a_missing_table_fails(tmp_path, capsys):
    # the inverter's cell_fall, the first in the file
    path = edited(tmp_path, 'cell_fall ("delay_3x4")', 'cell_fall_gone ("delay_3x4")')
    assert views.main([str(path), "--cells", f"{PREFIX}clkinvkapwr_8", "--output", str(tmp_path)]) == 1
    assert "no cell_fall table" in capsys.readouterr().err


def test_a_conditional_arc_fails(tmp_path, capsys):
    path = edited(tmp_path, 'related_pin : "SLEEP";', 'related_pin : "SLEEP";\n        when : "A";')
    assert views.main([str(path), "--cells", f"{PREFIX}isobufsrc_4", "--output", str(tmp_path)]) == 1
    assert "conditional arcs" in capsys.readouterr().err


def test_a_latch_with_a_clear_fails(tmp_path, capsys):
    path = edited(tmp_path, 'enable : "SLEEP_B";', 'enable : "SLEEP_B";\n      clear : "D";')
    assert views.main([str(path), "--cells", f"{PREFIX}inputisolatch_1", "--output", str(tmp_path)]) == 1
    assert "latch group has" in capsys.readouterr().err


def test_a_flip_flop_fails(tmp_path, capsys):
    path = edited(tmp_path, 'latch ("IQ","IQ_N") {\n      data_in : "D";\n      enable : "SLEEP_B";',
                  'ff ("IQ","IQ_N") {\n      next_state : "D";\n      clocked_on : "SLEEP_B";')
    assert views.main([str(path), "--cells", f"{PREFIX}inputisolatch_1", "--output", str(tmp_path)]) == 1
    assert "only latches are written" in capsys.readouterr().err


def test_a_negative_hold_takes_setuphold(tmp_path):
    path = edited(tmp_path, '"0.025, 0.02, 0.015"', '"0.025, -0.02, 0.015"')
    assert views.main([str(path), "--cells", f"{PREFIX}inputisolatch_1", "--output", str(tmp_path)]) == 0
    text = (tmp_path / f"{PREFIX}inputisolatch_1.v").read_text()
    assert "$setuphold(negedge SLEEP_B, posedge D, 0.065, -0.02);" in text
    assert "$setup(negedge D, negedge SLEEP_B, 0.095);" in text
    assert view_faults(text, read_liberty(path), f"{PREFIX}inputisolatch_1") == []


def without_group(timing_type: str) -> str:
    text = ROUND.read_text()
    start = text.index(f"        timing_type : {timing_type};")
    opening = text.rindex("      timing () {", 0, start)
    closing = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:opening] + text[closing:]


@pytest.mark.parametrize("timing_type, missing", [
    ("setup_falling", "setup of posedge D at negedge SLEEP_B, setup of negedge D at negedge SLEEP_B"),
    ("hold_falling", "hold of posedge D at negedge SLEEP_B, hold of negedge D at negedge SLEEP_B"),
    ("min_pulse_width", "pulse width of posedge SLEEP_B"),
])
def test_a_latch_without_a_check_fails(timing_type, missing, tmp_path, capsys):
    path = tmp_path / "cut.lib"
    path.write_text(without_group(timing_type))
    assert read_liberty(path).cell(f"{PREFIX}inputisolatch_1")
    assert views.main([str(path), "--cells", f"{PREFIX}inputisolatch_1", "--output", str(tmp_path)]) == 1
    assert f"the latch lacks {missing}" in capsys.readouterr().err


def test_a_check_on_a_combinational_cell_fails(tmp_path, capsys):
    text = ROUND.read_text()
    anchor = '    pin ("SLEEP") {\n      direction : input;'
    group = ('\n      timing () {\n        related_pin : "A";\n        timing_type : setup_rising;\n'
             '        rise_constraint ("constraint_3x3") {\n          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", '
             '"0.1, 0.1, 0.1");\n        }\n        fall_constraint ("constraint_3x3") {\n          values '
             '("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");\n        }\n      }')
    assert text.count(anchor) == 1
    path = tmp_path / "setup_on_a_gate.lib"
    path.write_text(text.replace(anchor, anchor + group))
    assert views.main([str(path), "--cells", f"{PREFIX}isobufsrc_4", "--output", str(tmp_path)]) == 1
    assert "written for latches only" in capsys.readouterr().err


def test_a_negative_path_delay_fails(tmp_path, capsys):
    path = edited(tmp_path, '"0.021, 0.022, 0.024, 0.04"', '"0.021, 0.022, -0.024, 0.04"')
    assert views.main([str(path), "--cells", f"{PREFIX}clkinvkapwr_8", "--output", str(tmp_path)]) == 1
    assert "cannot be negative" in capsys.readouterr().err
