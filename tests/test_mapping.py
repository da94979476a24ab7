import copy
import importlib.util
import json
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from basalt_arrival.errors import BasaltError
from basalt_arrival.liberty import read_liberty
from basalt_arrival.reference import mapping
from basalt_arrival.reference.mapping import Instance, MappingError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mapping"
ROUND = CASE / "lpflow_round.lib"
PREFIX = "sky130_fd_sc_hd__lpflow_"
LATCH = PREFIX + "inputisolatch_1"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    work = tmp_path_factory.mktemp("mapping")
    return mapping.check_mapping(ROUND, work=work)


def kapwr_only(folder: Path) -> Path:
    """The round library cut to its two KAPWR cells, an inverter and a buffer."""
    text = ROUND.read_text()
    path = folder / "kapwr_only.lib"
    path.write_text(text[:text.index(f'  cell ("{PREFIX}isobufsrc_4")')] + "}\n")
    assert sorted(read_liberty(path).cells) == [PREFIX + "clkbufkapwr_2", PREFIX + "clkinvkapwr_8"]
    return path


def tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


# the case on the round-number library

def test_the_case_maps_onto_every_cell_of_the_library(mapped):
    assert mapped.faults == []
    assert mapped.counts() == {
        PREFIX + "clkinvkapwr_8": 2,
        PREFIX + "clkbufkapwr_2": 1,
        PREFIX + "isobufsrc_4": 1,
        PREFIX + "inputiso0n_1": 1,
        LATCH: 1,
    }


def test_the_latch_is_driven_by_the_enable_port(mapped):
    data = json.loads(mapped.netlist.read_text())
    top = data["modules"][mapping.TOP]
    latches = [cell for cell in top["cells"].values() if cell["type"] == LATCH]
    assert len(latches) == 1
    assert latches[0]["connections"]["SLEEP_B"] == top["ports"]["enable"]["bits"]


def test_the_log_holds_the_passes_that_matter(mapped):
    log = mapped.log.read_text()
    assert f"cell {LATCH} (noninv, pins=3, area=14.00) is a direct match for cell type $_DLATCH_P_." in log
    assert f"mapped 1 $_DLATCH_P_ cells to \\{LATCH} cells." in log
    assert "Warnings: 1 unique messages, 1 total" in log


def views_module():
    spec = importlib.util.spec_from_file_location("verilog_views", ROOT / "scripts" / "verilog_views.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["verilog_views"] = module
    spec.loader.exec_module(module)
    return module


def test_the_mapped_netlist_plays_back_as_the_design_in_icarus(mapped, tmp_path):
    views = views_module()
    assert views.main([str(ROUND), "--output", str(tmp_path / "views")]) == 0
    netlist = mapped.netlist.with_suffix(".v").read_text()
    assert netlist.count("module mapping_case(") == 1
    (tmp_path / "mapped.v").write_text(netlist.replace("module mapping_case(", "module mapping_case_mapped("))

    # one input flips a step, so that no step races the latch's enable against its data
    inputs = ["a", "b", "c", "enable"]
    outputs = ["both", "masked", "inverted", "copied", "held", "held_inverted"]
    chooser = random.Random(20261221)
    flips = ["enable"] + [chooser.choice(inputs) for _ in range(200)]
    lines = ["`timescale 1ns/1fs", "module bench;", f"    reg {', '.join(inputs)};",
             "    wire [5:0] from_source, from_gates;",
             "    mapping_case source (" + ", ".join(f".{pin}({pin})" for pin in inputs) + ", "
             + ", ".join(f".{pin}(from_source[{5 - number}])" for number, pin in enumerate(outputs)) + ");",
             "    mapping_case_mapped mapped (" + ", ".join(f".{pin}({pin})" for pin in inputs) + ", "
             + ", ".join(f".{pin}(from_gates[{5 - number}])" for number, pin in enumerate(outputs)) + ");",
             "    initial begin",
             *(f"        {pin} = 0;" for pin in inputs),
             "        #5;"]
    for pin in flips:
        lines += [f"        {pin} = !{pin};", '        #5 $display("step %b %b", from_source, from_gates);']
    lines += ["        $finish;", "    end", "endmodule", ""]
    (tmp_path / "bench.v").write_text("\n".join(lines))
    sources = [tmp_path / "bench.v", CASE / "design.v", tmp_path / "mapped.v", *sorted((tmp_path / "views").glob("*.v"))]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if not line.rstrip().endswith("warning: Timing checks are not supported.")]
    assert compiled.returncode == 0 and messages == [], "\n".join(messages)
    run = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    steps = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("step ")]
    assert len(steps) == len(flips)
    assert all(re.fullmatch("[01]{6}", design) for design, _ in steps)
    assert [gates for _, gates in steps] == [design for design, _ in steps]
    # both edges of every output were seen
    for position in range(6):
        levels = [design[position] for design, _ in steps]
        assert "01" in "".join(levels) and "10" in "".join(levels), outputs[position]


# netlist faults

def netlist_of(mapped) -> tuple[list[Instance], dict]:
    return mapping.read_netlist(mapped.netlist, mapping.TOP)


def faults_of(instances, modules, latches: int = 1) -> list[str]:
    return mapping.netlist_faults(instances, modules, mapping.TOP, read_liberty(ROUND), LATCH, latches)


def retyped(instances: list[Instance], old: str, new: str) -> list[Instance]:
    assert any(instance.cell == old for instance in instances)
    return [Instance(instance.name, new, instance.pins) if instance.cell == old else instance
            for instance in instances]


def test_an_unmapped_internal_cell_fails(mapped):
    instances, modules = netlist_of(mapped)
    faults = faults_of(retyped(instances, LATCH, "$_DLATCH_P_"), modules)
    assert any("internal cell $_DLATCH_P_, left unmapped" in fault for fault in faults)
    assert any(f"0 instances of {LATCH}" in fault for fault in faults)
    faults = faults_of(retyped(instances, PREFIX + "inputiso0n_1", "$_AND_"), modules)
    assert faults == [f"{next(i.name for i in instances if i.cell == PREFIX + 'inputiso0n_1')} is the internal "
                      "cell $_AND_, left unmapped"]


def test_a_foreign_cell_fails(mapped):
    instances, modules = netlist_of(mapped)
    faults = faults_of(retyped(instances, PREFIX + "clkbufkapwr_2", "sky130_fd_sc_hd__buf_1"), modules)
    assert len(faults) == 1 and "sky130_fd_sc_hd__buf_1, which is not a cell of lpflow_round.lib" in faults[0]


def test_a_foreign_module_fails(mapped):
    instances, modules = netlist_of(mapped)
    modules = dict(modules, nokit_glue={"attributes": {}, "ports": {}, "cells": {}})
    assert faults_of(instances, modules) == ["module nokit_glue is neither mapping_case nor a cell of lpflow_round.lib"]
    unboxed = copy.deepcopy(modules)
    del unboxed["nokit_glue"]
    unboxed[LATCH]["attributes"] = {}
    assert faults_of(instances, unboxed) == [f"module {LATCH} is neither mapping_case nor a cell of lpflow_round.lib"]


def test_a_latch_count_just_past_the_design_fails_both_ways(mapped):
    instances, modules = netlist_of(mapped)
    assert faults_of(instances, modules, latches=0) == [f"1 instances of {LATCH}, and the design has 0 latches"]
    assert faults_of(instances, modules, latches=2) == [f"1 instances of {LATCH}, and the design has 2 latches"]


def test_a_pin_left_unconnected_fails(mapped):
    instances, modules = netlist_of(mapped)
    cut = [Instance(instance.name, instance.cell, tuple(pin for pin in instance.pins if pin != "SLEEP_B"))
           if instance.cell == LATCH else instance for instance in instances]
    faults = faults_of(cut, modules)
    assert len(faults) == 1 and "connects D, Q, and the cell's pins are D, Q, SLEEP_B" in faults[0]


def test_an_empty_top_fails(mapped):
    _, modules = netlist_of(mapped)
    assert faults_of([], modules) == ["module mapping_case holds no cell",
                                      f"0 instances of {LATCH}, and the design has 1 latches"]


def test_a_foreign_cell_in_the_design_stays_and_fails(tmp_path):
    design = tmp_path / "foreign.v"
    design.write_text((CASE / "design.v").read_text().replace(
        "    assign copied = c;", "    nokit_buffer glue (.A(c), .X(copied));") +
        "\n(* blackbox *)\nmodule nokit_buffer (input A, output X);\nendmodule\n")
    result = mapping.check_mapping(ROUND, design=design, work=tmp_path / "work")
    assert any("nokit_buffer, which is not a cell of lpflow_round.lib" in fault for fault in result.faults)
    assert any("module nokit_buffer is neither" in fault for fault in result.faults)


# log faults

def test_log_messages_past_the_design_fail():
    base = ["Warning: Latch inferred for signal `\\mapping_case.\\state' from process x",
            'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").']
    assert mapping.log_faults("\n".join(base), 1) == []
    assert mapping.log_faults("\n".join(base), 0) == ["yosys inferred 1 latches, the design has 0"]
    assert mapping.log_faults("\n".join(base + base[:1]), 1) == ["yosys inferred 2 latches, the design has 1"]
    extra = "Warning: ABC: Merged scl conversion failed, using liberty format"
    assert mapping.log_faults("\n".join(base + [extra]), 1) == [f"yosys says: {extra}"]
    assert mapping.log_faults("\n".join(base + ["ABC: Error: Current library is not available."]), 1) == [
        "yosys says: ABC: Error: Current library is not available."]


# missing and refused input

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="no mapped netlist"):
        mapping.read_netlist(tmp_path / "none.json", mapping.TOP)


def test_a_garbled_netlist_fails(mapped, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(mapped.netlist.read_text()[:400])
    with pytest.raises(MappingError, match="not a Yosys JSON netlist"):
        mapping.read_netlist(garbled, mapping.TOP)
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"modules": {"nokit_top": {"cells": {}}}}))
    with pytest.raises(MappingError, match="no module mapping_case"):
        mapping.read_netlist(other, mapping.TOP)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(BasaltError, match="cannot read"):
        mapping.check_mapping(tmp_path / "none.lib", work=tmp_path)


def test_a_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(ROUND.read_text()[:3000])
    with pytest.raises(BasaltError, match="does not parse"):
        mapping.check_mapping(garbled, work=tmp_path)


def test_a_library_without_the_latch_fails(tmp_path):
    with pytest.raises(MappingError, match="is not a latch cell of the library"):
        mapping.check_mapping(kapwr_only(tmp_path), work=tmp_path)


def test_yosys_refuses_the_two_kapwr_cells(tmp_path):
    liberty = kapwr_only(tmp_path)
    with pytest.raises(MappingError, match=r"\$_DLATCH_P_\) cannot be legalized: D latches are not supported"):
        mapping.run_yosys(liberty, CASE / "design.v", mapping.TOP, tmp_path, mapping.buffer_cell(read_liberty(liberty)))
    combinational = tmp_path / "combinational.v"
    combinational.write_text("module mapping_case (input a, b, output y);\n    assign y = a & b;\nendmodule\n")
    with pytest.raises(MappingError, match="Library with only 2 cell classes cannot be used"):
        mapping.run_yosys(liberty, combinational, mapping.TOP, tmp_path, None)


def test_a_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None)
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        mapping.check_mapping(ROUND, work=tmp_path)


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="design .* does not exist"):
        mapping.check_mapping(ROUND, design=tmp_path / "none.v", work=tmp_path)


def test_the_command_fails_on_a_missing_liberty(tmp_path, capsys):
    assert mapping.main(["--liberty", str(tmp_path / "none.lib"), "--work", str(tmp_path)]) == 1
    assert "mapping: FAIL" in capsys.readouterr().out


def test_the_command_passes_on_the_round_library(tmp_path, capsys):
    assert mapping.main(["--liberty", str(ROUND), "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "mapping: pass"


# buffer choice

def test_the_smaller_buffer_is_taken_in_both_orders():
    library = read_liberty(ROUND)
    buffer = library.cells[PREFIX + "clkbufkapwr_2"]
    other = copy.copy(buffer)
    other.name = PREFIX + "nokit_buffer"
    latch = library.cells[LATCH]
    for small, large in ((buffer, other), (other, buffer)):
        small.area, large.area = 5.0, 6.0
        library.cells = {cell.name: cell for cell in (large, small, latch)}
        assert mapping.buffer_cell(library) == (small.name, "A", "X")
        library.cells = {cell.name: cell for cell in (small, large)}
        assert mapping.buffer_cell(library) == (small.name, "A", "X")


def test_no_buffer_in_the_library_gives_none():
    library = read_liberty(ROUND)
    del library.cells[PREFIX + "clkbufkapwr_2"]
    assert mapping.buffer_cell(library) is None
