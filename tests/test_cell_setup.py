import itertools
import json
from types import SimpleNamespace

import numpy as np
import pytest

from basalt_arrival.characterise.cells import CELLS, LATCH_STORAGE, Arc, cell_spec
from basalt_arrival.characterise.decks import (DeckContext, Point, arc_decks, capacitance_deck,
                                              receiver_capacitance_decks, time_step)
from basalt_arrival.characterise.library import build_library
from basalt_arrival.characterise.run import ArcTables, CellResult, SlewModel, pin_arc, receiver_arcs
from basalt_arrival.characterise.unseen import UnseenError, load_points, table_key
from basalt_arrival.config import Corner
from basalt_arrival.errors import BasaltError
from basalt_arrival.liberty.reader import read_liberty
from basalt_arrival.spice.runner import run_all

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
ISO0N = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
PS, FF = 1e-12, 1e-15


# side levels sensitise each arc
@pytest.mark.parametrize("name", [ISOBUF, ISO0N])
def test_side_levels_let_the_related_pin_through(name):
    spec = cell_spec(name)
    expressions = {ISOBUF: lambda v: v["A"] and not v["SLEEP"], ISO0N: lambda v: v["A"] and v["SLEEP_B"]}
    function = expressions[name]
    for arc in spec.arcs:
        side = dict(arc.side)
        assert set(side) | {arc.related} == set(spec.inputs)
        low = function({**side, arc.related: 0})
        high = function({**side, arc.related: 1})
        assert low != high
        assert (high > low) == (arc.sense == "positive_unate")


@pytest.mark.parametrize("name", [ISOBUF, ISO0N, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"])
def test_each_arc_has_exactly_one_sensitising_side_state(name):
    # with one state there is no slower one for sign-off's side-state rule to prefer
    spec = cell_spec(name)
    for arc in spec.arcs:
        others = [pin for pin in spec.inputs if pin != arc.related]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if spec.evaluate({**side, arc.related: 0}) != spec.evaluate({**side, arc.related: 1}):
                states.append(tuple(sorted(side.items())))
        assert states == [tuple(sorted(arc.side))]


def test_every_cell_of_the_specification_has_a_set_up():
    assert set(CELLS) == {ISOBUF, ISO0N, LATCH, "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
                          "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"}


def test_unknown_cell_refused():
    with pytest.raises(Exception, match="no characterisation set-up"):
        cell_spec("nokit_inv_1")


# edge arcs
def test_latch_enable_arc_is_one_input_edge_per_output_edge():
    spec = cell_spec(LATCH)
    enable = [arc for arc in spec.arcs if arc.timing_type == "rising_edge"]
    assert [(arc.edge, dict(arc.side)["D"], arc.initial) for arc in enable] == [("rise", 1, 0), ("fall", 0, 1)]
    for arc in enable:
        assert arc.input_edges() == ("rise",)
        assert arc.output_edge("rise") == arc.edge
        assert arc.group() == ("SLEEP_B", "Q", "rising_edge")
    assert [arc.key("rise") for arc in enable] == ["SLEEP_B/rise/rise", "SLEEP_B/rise/fall"]


def test_combinational_keys_and_edges():
    arc = Arc("A", "Y", "negative_unate")
    assert arc.input_edges() == ("rise", "fall")
    assert arc.output_edge("rise") == "fall" and arc.output_edge("fall") == "rise"
    assert arc.key("fall") == "A/fall"
    assert Arc("A", "X", "positive_unate").output_edge("fall") == "fall"


def test_unseen_key_matches_the_arc_key():
    enable = SimpleNamespace(related_pin="SLEEP_B", timing_type="rising_edge", timing_sense="non_unate")
    inverter = SimpleNamespace(related_pin="A", timing_type="combinational", timing_sense="negative_unate")
    assert table_key(enable, "fall") == "SLEEP_B/rise/fall"
    assert table_key(inverter, "rise") == "A/fall"
    plain = SimpleNamespace(related_pin="SLEEP_B", timing_type="combinational", timing_sense="non_unate")
    with pytest.raises(UnseenError, match="no single input edge"):
        table_key(plain, "rise")


@pytest.mark.parametrize("key, good", [("SLEEP_B/rise/fall", True), ("A/rise", True), ("A/up", False),
                                       ("A/rise/fall/rise", False), ("/rise", False)])
def test_point_file_keys(tmp_path, key, good):
    path = tmp_path / "points.json"
    path.write_text(json.dumps({"per_table": 1, "cells": {LATCH: {key: [[1e-11, 1e-15]]}}}))
    if good:
        assert load_points(path)[LATCH][key] == [(1e-11, 1e-15)]
    else:
        with pytest.raises(UnseenError, match="bad table key"):
            load_points(path)


# held state and capacitance arcs
def test_pin_arc_and_receiver_arcs():
    spec = cell_spec(LATCH)
    assert pin_arc(spec, "SLEEP_B").edge == "rise"
    assert pin_arc(spec, "D").timing_type == "combinational"
    assert [(arc.related, arc.edge) for arc in receiver_arcs(spec)] == [("D", None), ("SLEEP_B", "rise")]
    assert len(receiver_arcs(cell_spec(ISOBUF))) == 2


def test_pin_without_an_arc_refused():
    spec = cell_spec(ISOBUF)
    with pytest.raises(BasaltError, match="input B has no arc"):
        pin_arc(spec, "B")


def test_held_state_only_for_a_closed_latch():
    latch = DeckContext(cell_spec(LATCH), CORNER, "gmin=1e-15")
    enable_rise = latch.cell.arcs[1]
    # Q low before the edge, so the storage node, which holds !Q, sits at the rail
    assert latch.held_state(enable_rise, "xdut") == f".ic v(xdut.{LATCH_STORAGE})=1.8"
    assert latch.held_state(latch.cell.arcs[2], "xrise") == f".ic v(xrise.{LATCH_STORAGE})=0"
    assert latch.held_state(latch.cell.arcs[0], "xdut") == ""
    buffer = DeckContext(cell_spec(ISOBUF), CORNER, "gmin=1e-15")
    assert buffer.held_state(buffer.cell.arcs[0], "xdut") == ""


def test_decks_carry_the_held_state():
    context = DeckContext(cell_spec(LATCH), CORNER, "gmin=1e-15")
    model = SlewModel([1 * FF, 100 * FF], [20 * PS, 400 * PS], [250 * PS, 600 * PS])
    (deck,) = arc_decks(context, context.cell.arcs[1], "rise", [Point(50 * PS, 5 * FF, "p0")], model, "t")
    assert f".ic v(xdut.{LATCH_STORAGE})=1.8" in deck.text
    assert "vside_d D 0 1.8" in deck.text
    (plain,) = arc_decks(context, context.cell.arcs[0], "rise", [Point(50 * PS, 5 * FF, "p0")], model, "t")
    assert ".ic" not in plain.text
    capacitance = capacitance_deck(context, "SLEEP_B", {"D": 1}, 50 * PS, 5 * FF, 20 * PS, context.cell.arcs[1])
    assert f".ic v(xrise.{LATCH_STORAGE})=1.8" in capacitance.text
    assert "xfall." not in capacitance.text
    (receiver,) = receiver_capacitance_decks(context, context.cell.arcs[1], [Point(50 * PS, 5 * FF, "s0l0")],
                                             model, "r")
    assert f".ic v(xrise.{LATCH_STORAGE})=1.8" in receiver.text


# stop time
def test_stop_leaves_twice_the_delay():
    # 50 ps over 0.6 is an 83.3 ps ramp; 10 + 83.3 + 8 * 20 + 100 = 353.3 ps, and 2 * 250 ps more
    step, stop = time_step(50 * PS, 20 * PS)
    assert stop == pytest.approx(353.333 * PS, rel=1e-5)
    assert time_step(50 * PS, 20 * PS, 250 * PS)[1] == pytest.approx(853.333 * PS, rel=1e-5)
    assert time_step(50 * PS, 20 * PS, -40 * PS)[1] == pytest.approx(stop)
    assert step == pytest.approx(0.8 * PS)


def test_slew_model_delay_between_and_past_its_loads():
    model = SlewModel([100 * FF, 1 * FF], [400 * PS, 20 * PS], [600 * PS, 250 * PS])
    assert model(50.5 * FF) == pytest.approx(210 * PS)
    assert model.delay(50.5 * FF) == pytest.approx(425 * PS)
    # past the last load, along the last interval's slope
    assert model.delay(199 * FF) == pytest.approx(950 * PS)
    assert SlewModel([1 * FF, 2 * FF], [1 * PS, 2 * PS]).delay(1 * FF) == 0.0


# Liberty of the latch
def latch_result():
    spec = cell_spec(LATCH)
    slews, loads = [5 * PS, 1.5e-9], [0.5 * FF, 140 * FF]
    base = np.add.outer(np.array(slews), 2e3 * np.array(loads)) + 200 * PS
    tables = []
    for index, arc in enumerate(spec.arcs):
        for edge in arc.input_edges():
            factor = 1.0 + 0.1 * index + (0.05 if edge == "fall" else 0.0)
            tables.append(ArcTables(arc, edge, slews, loads, base * factor, base * factor * 0.5))
    capacitance = {pin: {"rise_cap": 1.7 * FF, "fall_cap": 1.6 * FF} for pin in spec.inputs}
    return CellResult(spec, CORNER, 140 * FF, {"rise": 1.5e-9, "fall": 1.4e-9}, capacitance, {}, tables)


def test_latch_liberty(tmp_path):
    path = tmp_path / "latch.lib"
    text = build_library(CORNER, [latch_result()], "test")
    path.write_text(text)
    assert 'latch ("IQ","IQ_N") {' in text
    cell = read_liberty(path).cells[LATCH]
    assert cell.pins["SLEEP_B"].clock and not cell.pins["D"].clock
    timings = cell.pins["Q"].timings
    assert [(t.related_pin, t.timing_type, t.timing_sense) for t in timings] == [
        ("D", "combinational", "positive_unate"), ("SLEEP_B", "rising_edge", "non_unate")]
    enable = timings[1]
    # rise tables from the D = 1 arc (factor 1.1), fall tables from the D = 0 arc (factor 1.2)
    at = dict(input_net_transition=5 * PS, total_output_net_capacitance=0.5 * FF)
    assert enable.cell_rise.at(**at) == pytest.approx(1.1 * 206 * PS, rel=1e-5)
    assert enable.cell_fall.at(**at) == pytest.approx(1.2 * 206 * PS, rel=1e-5)
    assert enable.fall_transition.at(**at) == pytest.approx(0.6 * 206 * PS, rel=1e-5)
    assert "is_isolation_cell : true;" in text
    assert text.count("isolation_cell_enable_pin : true;") == 1
