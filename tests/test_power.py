import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from basalt_arrival.characterise import power
from basalt_arrival.characterise.cells import cell_spec
from basalt_arrival.characterise.decks import DeckContext
from basalt_arrival.characterise.library import library_header
from basalt_arrival.characterise.power import (
    Edge, PowerResult, PowerRow, characterise_leakage, characterise_power, check_edge, edge_energy, energy_deck,
    energy_points, input_groups, leakage_deck, leakage_rows, leakage_states, leakage_values, output_groups,
    power_groups, power_report, power_rows, power_summary, power_templates, second_deck, second_energy,
    second_state, when, with_gmin, worst_power_row, write_power)
from basalt_arrival.config import CELL_LIBRARY, Corner, gmin, kit_path, load_settings
from basalt_arrival.errors import BasaltError, ConfigError, SpiceError
from basalt_arrival.liberty import read_liberty
from basalt_arrival.spice.deck import spice_number
from basalt_arrival.spice.runner import Deck, run_all

from test_receiver_capacitance import sta_complaints

FF = 1e-15
PS = 1e-12
FJ = 1e-15
PW = 1e-12
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
ISO0N = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# states, groups and when strings

def test_when_strings():
    assert when((("A", 1), ("SLEEP", 0))) == "A&!SLEEP"
    assert when((("D", 0), ("SLEEP_B", 0), ("Q", 1))) == "!D&!SLEEP_B&Q"
    assert when(()) == ""


def test_leakage_states_every_input_combination():
    assert [state.when for state in leakage_states(cell_spec(ISOBUF))] == [
        "!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    assert [state.when for state in leakage_states(cell_spec(INVERTER))] == ["!A", "A"]


def test_latch_has_six_states_with_its_stored_output():
    # with SLEEP_B high Q follows D, so two of the eight combinations cannot hold
    assert [state.when for state in leakage_states(cell_spec(LATCH))] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q"]


def test_second_state_needs_the_latch_node_set():
    assert second_state(cell_spec(LATCH)).when == "!D&!SLEEP_B&!Q"
    assert second_state(cell_spec(ISOBUF)).when == "A&SLEEP"


def test_output_groups_by_related_pin_with_the_side_state_as_when():
    groups = {group.related: group for group in output_groups(cell_spec(ISOBUF))}
    assert groups["A"].when == "!SLEEP" and groups["SLEEP"].when == "A"
    # X = A & !SLEEP: SLEEP falling makes X rise
    assert groups["SLEEP"].rise == Edge("SLEEP", "fall", (("A", 1),), 0, 1)
    assert groups["SLEEP"].fall == Edge("SLEEP", "rise", (("A", 1),), 1, 0)
    (inverter,) = output_groups(cell_spec(INVERTER))
    assert inverter.rise.in_edge == "fall" and inverter.fall.in_edge == "rise" and inverter.when is None


def test_latch_enable_edges_are_one_group_without_when():
    groups = {group.related: group for group in output_groups(cell_spec(LATCH))}
    assert groups["D"].when == "SLEEP_B"
    enable = groups["SLEEP_B"]
    assert enable.pin == "Q" and enable.when is None
    # opening with D high over a stored 0 makes Q rise, with D low over a stored 1 makes it fall
    assert enable.rise == Edge("SLEEP_B", "rise", (("D", 1),), 0, 1)
    assert enable.fall == Edge("SLEEP_B", "rise", (("D", 0),), 1, 0)


def test_input_groups_where_the_input_switches_alone():
    def keys(name):
        return [(group.pin, group.when) for group in input_groups(cell_spec(name))]

    assert keys(ISOBUF) == [("A", "SLEEP"), ("SLEEP", "!A")]
    assert keys(ISO0N) == [("A", "!SLEEP_B"), ("SLEEP_B", "!A")]
    assert keys(INVERTER) == [] and keys(BUFFER) == []
    assert keys(LATCH) == [("D", "!SLEEP_B&!Q"), ("D", "!SLEEP_B&Q"), ("SLEEP_B", "!D&!Q"), ("SLEEP_B", "D&Q")]
    for group in input_groups(cell_spec(LATCH)):
        assert group.rise.initial == group.rise.final == group.fall.initial == group.fall.final


def test_edge_states_before_and_after():
    enable = {group.related: group for group in output_groups(cell_spec(LATCH))}["SLEEP_B"]
    before, after = enable.fall.states(cell_spec(LATCH))
    assert before.when == "!D&!SLEEP_B&Q" and after.when == "!D&SLEEP_B&!Q"


def test_an_arc_that_cannot_switch_its_output_is_refused():
    spec = cell_spec(ISOBUF)
    broken = dataclasses.replace(spec, arcs=(dataclasses.replace(spec.arcs[0], side=(("SLEEP", 1),)),))
    with pytest.raises(BasaltError, match="does not take X from 0 to 1"):
        output_groups(broken)


def test_gmin_replaced_in_the_options():
    assert with_gmin("gmin=1e-15", 1e-18) == "gmin=1e-18"
    assert with_gmin("reltol=1e-3 GMIN=1e-12 abstol=1e-12", 1e-15) == "reltol=1e-3 gmin=1e-15 abstol=1e-12"
    with pytest.raises(ConfigError, match="set no gmin"):
        with_gmin("reltol=1e-3", 1e-15)


# arithmetic

def test_energy_less_leakage_and_load_by_hand():
    edge = Edge("A", "rise", (), 0, 1)
    # 60 ps slew is a 100 ps ramp, its 50% point 50 ps after the start at 100 ps; the window ends at 1 ns.
    # 1 uW before over 50 ps is 0.05 fJ, 2 uW after over 850 ps is 1.7 fJ; 10 fF at 1.8 V is 32.4 fJ.
    energy = edge_energy(100 * FJ, 1.8, 10 * FF, edge, 1e-6, 2e-6, 60 * PS, 1e-9)
    assert energy == pytest.approx((100 - 0.05 - 1.7 - 32.4) * FJ, rel=1e-9, abs=0)
    # a falling output draws no load charge from the supplies
    falling = edge_energy(100 * FJ, 1.8, 10 * FF, Edge("A", "fall", (), 1, 0), 1e-6, 2e-6, 60 * PS, 1e-9)
    assert falling == pytest.approx((100 - 0.05 - 1.7) * FJ, rel=1e-9, abs=0)
    alone = edge_energy(100 * FJ, 1.8, 10 * FF, Edge("A", "rise", (), 0, 0), 1e-6, 2e-6, 60 * PS, 1e-9)
    assert alone == falling


def test_second_energy_by_hand():
    # 0.1 fJ over the 100 ps before the edge is 1 uW, taken over the 1.9 ns window: 1.9 fJ.
    # 18 fC into the load at 1.8 V is 32.4 fJ.
    measured = {"q_rest": 0.1 * FJ, "q_supply": 100 * FJ, "q_load": 18 * FF * 1.0}
    assert second_energy(measured, "q", 1.8, 2e-9) == pytest.approx((100 - 1.9 - 32.4) * FJ, rel=1e-9, abs=0)
    # a load discharged to ground takes nothing from the supplies
    measured["q_load"] = -18 * FF
    assert second_energy(measured, "q", 1.8, 2e-9) == pytest.approx((100 - 1.9) * FJ, rel=1e-9, abs=0)


def edge_measures(before, after):
    return {"p_before": before, "p_after": after}


@pytest.mark.parametrize("before, after, passes", [
    (0.179, 1.7641, True), (0.181, 1.8, False),
    (0.0, 1.7641, True), (0.0, 1.7639, False),
])
def test_edge_start_and_settled_output(before, after, passes):
    # starts within 10% of the rail (0.18 V), ends within 2% of it (0.036 V)
    edge = Edge("A", "rise", (), 0, 1)
    if passes:
        check_edge(edge_measures(before, after), "p", edge, 1.8, "case")
    else:
        with pytest.raises(SpiceError):
            check_edge(edge_measures(before, after), "p", edge, 1.8, "case")


def test_leakage_values_refuse_a_wrong_output_or_a_negative_leakage():
    spec = cell_spec(LATCH)
    states = leakage_states(spec)
    good = {f"s{i}_leakage": 7 * PW for i in range(len(states))}
    good.update({f"s{i}_output": 1.8 * dict(state.levels)["Q"] for i, state in enumerate(states)})
    assert leakage_values(spec, states, good, 1.8, "deck") == [7 * PW] * 6

    # the node set failed: the state that should store Q high settled low
    wrong = dict(good, s1_output=0.0)
    with pytest.raises(SpiceError, match="!D&!SLEEP_B&Q: Q at 0 V, not at 1.8 V"):
        leakage_values(spec, states, wrong, 1.8, "deck")
    with pytest.raises(SpiceError, match="not positive"):
        leakage_values(spec, states, dict(good, s2_leakage=-1 * PW), 1.8, "deck")


# decks

def context_of(name, options="gmin=1e-15"):
    return DeckContext(cell_spec(name), CORNER, options)


def test_leakage_deck_sets_each_latch_state_on_its_own_supplies():
    context = context_of(LATCH)
    deck = leakage_deck(context, leakage_states(context.cell), "gmin=1e-15", "gmin")
    for line in ("vvpwr_s1 VPWR_s1 0 1.8", "vvpb_s1 VPB_s1 0 1.8", "vvgnd_s1 VGND_s1 0 0",
                 "vside_d_s1 D_s1 0 0", "vside_sleep_b_s1 SLEEP_B_s1 0 0",
                 "xs1 D_s1 SLEEP_B_s1 VGND_s1 VNB_s1 VPB_s1 VPWR_s1 Q_s1 sky130_fd_sc_hd__lpflow_inputisolatch_1",
                 # the storage node holds the inverse of Q
                 ".nodeset v(xs1.a_476_47)=0", ".nodeset v(xs0.a_476_47)=1.8",
                 "let s1_leakage = -(1.8 * i(vvpb_s1) + 1.8 * i(vvpwr_s1))", ".option gmin=1e-15", "op"):
        assert line in deck.text.splitlines(), line
    assert deck.expects == tuple(f"s{i}_{part}" for i in range(6) for part in ("leakage", "output"))


def test_kapwr_cell_draws_from_kapwr_as_well():
    context = context_of(INVERTER)
    deck = leakage_deck(context, leakage_states(context.cell), "gmin=1e-15", "gmin")
    assert "let s0_leakage = -(1.8 * i(vkapwr_s0) + 1.8 * i(vvpb_s0) + 1.8 * i(vvpwr_s0))" in deck.text
    assert ".nodeset" not in deck.text


def test_energy_deck_by_hand():
    context = context_of(INVERTER)
    group = output_groups(context.cell)[0]
    points = energy_points([50 * PS], [10 * FF], 1000 * FF)
    deck = energy_deck(context, [("o0r", group.rise, "'load'", "Y rise_power from A")], points, "gmin=1e-15",
                       "inv", "Y rise_power from A")
    # edge 20 ps + 1.5 ns * 10 / 1000 = 35 ps: step 35 / 25 = 1.4 ps, window 100 + 83.33 + 8 * 35 + 200 ps
    stop = 100e-12 + 50e-12 / 0.6 + 8 * 35e-12 + 200e-12
    for line in (".option method=gear", "vin_o0r A_o0r 0 pwl(0 1.8 1e-10 1.8 '1e-10+ramp' 0)",
                 "cload_o0r Y_o0r 0 'load'", "alterparam ramp = 8.33333e-11", "alterparam load = 1e-14",
                 f"tran 1.4e-12 {spice_number(stop)}",
                 f"meas tran p0_0_o0r_energy integ p0_0_o0r_supplied from=1e-10 to={spice_number(stop)}",
                 "meas tran p0_0_o0r_before find v(Y_o0r) at=1e-10"):
        assert line in deck.text.splitlines(), line
    assert deck.expects == ("p0_0_o0r_energy", "p0_0_o0r_before", "p0_0_o0r_after")


def test_second_deck_probes_the_load_and_each_rail():
    context = context_of(INVERTER)
    group = output_groups(context.cell)[0]
    probes = [power.SecondProbe(group, "rise_power", "q0r", 10 * FF),
              power.SecondProbe(group, "fall_power", "q0f", 10 * FF)]
    deck, stop = second_deck(context, probes, 50 * PS, 1000 * FF, "gmin=1e-15")
    # three times the settling: 100 + 83.33 + 24 * 35 + 200 ps, at half the step
    assert stop == pytest.approx(100e-12 + 50e-12 / 0.6 + 24 * 35e-12 + 200e-12, rel=1e-5, abs=0)
    for line in ("vload_q0r Y_q0r load_q0r 0", "cload_q0r load_q0r 0 1e-14", "tran 7e-13 " + spice_number(stop),
                 f"meas tran q0f_load integ i(vload_q0f) from=1e-10 to={spice_number(stop)}",
                 "meas tran q0r_rest integ q0r_supplied from=0 to=1e-10",
                 "let q0r_kapwr_supplied = -(1.8 * i(vkapwr_q0r))"):
        assert line in deck.text.splitlines(), line


# the check

def summary(gmin_pair=(3.0, 3.0), returned=7.0, first=60.0, second=60.0, fall_first=-18.0, fall_second=-18.0,
            input_first=2.0, input_second=2.0):
    """One cell whose tables hold their own index at every other point; in fJ and pW."""
    slews, loads = [5 * PS, 50 * PS, 500 * PS], [1 * FF, 10 * FF, 100 * FF]

    def table(middle):
        return [[middle * FJ if (i, j) == (1, 1) else 99 * FJ for j in range(3)] for i in range(3)]

    return {"cells": {"cell": {"power": {
        "vdd": 1.8, "gmin": 1e-15, "fine_gmin": 1e-18, "slews": slews, "loads": loads,
        "leakage": [{"when": "!A", "power": gmin_pair[0] * PW, "fine": gmin_pair[1] * PW},
                    {"when": "A", "power": 7 * PW, "fine": 7 * PW}],
        "cell_leakage_power": 5 * PW,
        "leakage_second": {"when": "A", "power": 7 * PW, "returned": returned * PW},
        "groups": [{"key": "Y/A/-", "pin": "Y", "related": "A", "when": None,
                    "rise_power": table(first), "fall_power": table(fall_first)},
                   {"key": "A/-/B", "pin": "A", "related": None, "when": "B",
                    "rise_power": [9 * FJ, input_first * FJ, 9 * FJ], "fall_power": [9 * FJ, 1 * FJ, 9 * FJ]}],
        "energy_second": [
            {"group": "Y/A/-", "table": "rise_power", "slew": 50 * PS, "load": 10 * FF, "second": second * FJ},
            {"group": "Y/A/-", "table": "fall_power", "slew": 50 * PS, "load": 10 * FF,
             "second": fall_second * FJ},
            {"group": "A/-/B", "table": "rise_power", "slew": 50 * PS, "load": 0.5 * FF,
             "second": input_second * FJ}]}}}}


def verdicts(data):
    return {(row.kind, row.name): row.passed for row in power_rows(data)}


def test_rows_of_each_kind():
    rows = power_rows(summary())
    assert [(row.kind, row.name) for row in rows] == [
        ("gmin", "leakage !A"), ("gmin", "leakage A"), ("return", "leakage A"),
        ("energy", "Y/A/- rise_power"), ("energy", "Y/A/- fall_power"), ("energy", "A/-/B rise_power")]
    assert all(row.passed for row in rows)
    # the table's own value at the probe's slew and load, not a neighbour's
    assert rows[3].first == 60 * FJ and rows[5].first == 2 * FJ


@pytest.mark.parametrize("pair, passes", [((3.0302, 3.0), False), ((3.0298, 3.0), True),
                                          ((2.9698, 3.0), False), ((2.9702, 3.0), True)])
def test_gmin_just_inside_and_past_one_percent(pair, passes):
    # against the thousandth of gmin: 0.0302 / 3 = 1.007% fails, 0.0298 / 3 = 0.993% passes
    assert verdicts(summary(gmin_pair=pair))[("gmin", "leakage !A")] is passes


@pytest.mark.parametrize("returned, passes", [(7.0 / 1.0099, True), (7.0 / 1.0101, False), (3.5, False)])
def test_return_current_within_one_percent(returned, passes):
    assert verdicts(summary(returned=returned))[("return", "leakage A")] is passes


@pytest.mark.parametrize("values, name, passes", [
    ({"second": 60 / 1.0999}, "Y/A/- rise_power", True), ({"second": 60 / 1.1001}, "Y/A/- rise_power", False),
    ({"second": 60 / 0.9001}, "Y/A/- rise_power", True), ({"second": 60 / 0.8999}, "Y/A/- rise_power", False),
    # a factor of 2, and a rise and fall swapped
    ({"second": 30.0}, "Y/A/- rise_power", False), ({"first": -18.0, "fall_first": 60.0}, "Y/A/- rise_power", False),
    # the load's C V^2 taken off the falling edge: -18 - 32.4 fJ at 10 fF
    ({"fall_first": -50.4}, "Y/A/- fall_power", False),
    ({"input_second": 2.0 / 1.1001}, "A/-/B rise_power", False),
    ({"input_second": 2.0 / 1.0999}, "A/-/B rise_power", True),
])
def test_energy_just_inside_and_past_ten_percent(values, name, passes):
    assert verdicts(summary(**values))[("energy", name)] is passes


def test_zero_second_definition_fails():
    assert verdicts(summary(second=0.0))[("energy", "Y/A/- rise_power")] is False


def test_worst_picked_in_both_orders():
    first = PowerRow("a", "energy", "one", 1.05, 1.0, 0.1)
    second = PowerRow("b", "energy", "two", 1.02, 1.0, 0.1)
    gmin_row = PowerRow("c", "gmin", "three", 2.0, 1.0, 0.01)
    assert worst_power_row([first, second, gmin_row], "energy") is first
    assert worst_power_row([gmin_row, second, first], "energy") is first
    assert worst_power_row([second, gmin_row], "gmin") is gmin_row
    with pytest.raises(BasaltError, match="no return rows"):
        worst_power_row([first, second], "return")


def test_worst_of_the_summary_in_both_orders():
    rows = power_rows(summary(first=62.0, fall_first=-18.9))
    assert worst_power_row(rows, "energy").name == "Y/A/- fall_power"
    rows = power_rows(summary(first=63.0, fall_first=-18.1))
    assert worst_power_row(rows, "energy").name == "Y/A/- rise_power"


def test_report_names_rows_bounds_and_worst():
    text = power_report(power_rows(summary(gmin_pair=(3.1, 3.0))))
    assert "FAIL" in text and "worst gmin: cell leakage !A, 3.333% (bound 1%)" in text
    assert "worst energy: cell Y/A/- rise_power, 0.000% (bound 10%)" in text
    with pytest.raises(BasaltError):
        power_report([])


def garble(path, value):
    data = summary()
    target = data["cells"]["cell"]["power"]
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return data


@pytest.mark.parametrize("data", [
    None, {}, {"cells": []}, {"cells": {"cell": {}}},
    garble(("leakage",), []), garble(("leakage",), KeyError), garble(("leakage", 0, "fine"), "x"),
    garble(("leakage", 0, "power"), -1.0), garble(("leakage", 0, "power"), float("nan")),
    garble(("leakage_second",), KeyError), garble(("leakage_second", "when"), "B"),
    garble(("leakage_second", "power"), 8 * PW), garble(("leakage_second", "returned"), None),
    garble(("energy_second",), []), garble(("energy_second", 0, "slew"), 51 * PS),
    garble(("energy_second", 0, "load"), 11 * FF), garble(("energy_second", 0, "table"), "cell_rise"),
    garble(("energy_second", 0, "group"), "Y/B/-"), garble(("energy_second", 2), KeyError),
    garble(("groups", 0, "rise_power"), [[1.0]]), garble(("slews",), "fast"),
], ids=lambda data: "case")
def test_missing_or_garbled_summary_fails(data):
    with pytest.raises(BasaltError):
        power_rows(data)


def test_leakage_rows_by_hand():
    rows = leakage_rows("cell", summary(gmin_pair=(3.03, 3.0))["cells"]["cell"]["power"])
    assert rows[0].error == pytest.approx(0.01) and rows[1].error == 0.0


# Liberty

def synthetic_result(name=LATCH) -> PowerResult:
    spec = cell_spec(name)
    states = leakage_states(spec)
    groups = power_groups(spec)
    slews, loads = [5 * PS, 100 * PS, 1.5e-9], [0.5 * FF, 10 * FF, 140 * FF]
    tables = {}
    for number, group in enumerate(groups):
        for table in ("rise_power", "fall_power"):
            sign = 1 if table == "rise_power" else -1
            if group.on_output:
                values = [[sign * (number + i + j + 1) * FJ for j in range(3)] for i in range(3)]
            else:
                values = [sign * (number + i + 1) * FJ for i in range(3)]
            tables.setdefault(group.key, {})[table] = values
    leakage = [(index + 2) * PW for index in range(len(states))]
    return PowerResult(spec, 1.8, 1e-15, 1e-18, slews, loads, states, leakage, leakage, groups, tables,
                       {"when": states[0].when, "power": leakage[0], "returned": leakage[0]}, [])


def small_library(results: dict[str, PowerResult]) -> str:
    library = library_header("power_case", CORNER)
    templates = power_templates(library, results)
    for name, result in results.items():
        spec = result.spec
        cell = library.group("cell", name)
        cell.attribute("area", 10.0)
        for pin, kind in spec.pg_pins:
            group = cell.group("pg_pin", pin)
            group.attribute("pg_type", kind)
            group.attribute("voltage_name", pin, quote=True)
        if spec.latch is not None:
            cell.items.append(f'latch ("IQ", "IQ_N") {{\n  data_in : "{spec.latch[0]}";\n'
                              f'  enable : "{spec.latch[1]}";\n}}')
        pins = {}
        for pin in spec.inputs:
            group = pins[pin] = cell.group("pin", pin)
            group.attribute("direction", "input")
            group.attribute("capacitance", 0.002)
            group.attribute("related_power_pin", spec.signal_power, quote=True)
            group.attribute("related_ground_pin", "VGND", quote=True)
        output = pins[spec.output] = cell.group("pin", spec.output)
        output.attribute("direction", "output")
        output.attribute("function", spec.function, quote=True)
        output.attribute("related_power_pin", spec.signal_power, quote=True)
        output.attribute("related_ground_pin", "VGND", quote=True)
        write_power(cell, pins, result, templates)
    return "\n".join(library.lines()) + "\n"


def test_written_groups_in_liberty_units():
    text = small_library({LATCH: synthetic_result()})
    # 2 pW is 0.002 nW; energies in pJ, slews in ns and loads in pF
    assert 'leakage_power () {\n      value : 0.002;\n      when : "!D&!SLEEP_B&!Q";' in text
    assert "cell_leakage_power : 0.0045;" in text
    assert 'power_lut_template ("basalt_power_3x3_0") {\n    variable_1 : input_transition_time;\n' \
           '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.005, 0.1, 1.5");\n' \
           '    index_2 ("0.0005, 0.01, 0.14");' in text
    assert 'power_lut_template ("basalt_power_3_1") {\n    variable_1 : input_transition_time;\n' \
           '    index_1 ("0.005, 0.1, 1.5");\n  }' in text
    # the enable's two output edges in one group, with no when
    assert 'internal_power () {\n        related_pin : "SLEEP_B";\n        rise_power ("basalt_power_3x3_0") {' in text
    assert 'values ("0.002, 0.003, 0.004", \\\n' in text
    assert 'internal_power () {\n        when : "!SLEEP_B&!Q";\n        rise_power ("basalt_power_3_1") {\n' \
           '          index_1 ("0.005, 0.1, 1.5");\n          values ("0.003, 0.004, 0.005");' in text


def test_opensta_reads_the_groups_with_no_warning(tmp_path):
    path = tmp_path / "power.lib"
    path.write_text(small_library({name: synthetic_result(name) for name in (LATCH, INVERTER, ISOBUF, ISO0N)}))
    assert sta_complaints(tmp_path, path) == []
    # our own reader takes the library as well
    assert sorted(read_liberty(path).cells) == sorted([LATCH, INVERTER, ISOBUF, ISO0N])


def test_opensta_complains_of_a_when_on_an_unknown_pin(tmp_path):
    path = tmp_path / "power.lib"
    path.write_text(small_library({LATCH: synthetic_result()}).replace('when : "D&Q";', 'when : "D&QN";'))
    complaints = sta_complaints(tmp_path, path)
    assert len(complaints) == 1 and "when references unknown port QN" in complaints[0], complaints


def test_summary_round_trip_through_the_rows():
    result = synthetic_result(INVERTER)
    group = result.groups[0]
    result.energy_second = [{"group": group.key, "table": table, "slew": 100 * PS, "load": 10 * FF,
                             "second": result.tables[group.key][table][1][1] * 1.05} for table in power.TABLES]
    rows = power_rows({"cells": {INVERTER: {"power": power_summary(result)}}})
    assert [row.kind for row in rows] == ["gmin", "gmin", "return", "energy", "energy"]
    assert all(row.passed for row in rows)


# ngspice

@pytest.fixture(scope="module")
def executor():
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield pool


def settings_context(name):
    settings = load_settings()
    return DeckContext(cell_spec(name), settings.corner("tt_025C_1v80"), settings.spice_options), gmin(settings)


def test_buffer_rows_pass_and_opensta_reads_its_library(tmp_path, executor):
    # max_capacitance of the committed library
    context, value = settings_context(BUFFER)
    results = characterise_power([context], {BUFFER: 283.837 * FF}, executor, value)
    entry = power_summary(results[BUFFER])
    rows = power_rows({"cells": {BUFFER: {"power": entry}}})
    assert all(row.passed for row in rows), power_report(rows)
    # the supplies charge the load on the rising edge, so rise plus fall stays positive
    (group,) = entry["groups"]
    assert all(rise + fall > 0 for rise_row, fall_row in zip(group["rise_power"], group["fall_power"])
               for rise, fall in zip(rise_row, fall_row))
    path = tmp_path / "buffer.lib"
    path.write_text(small_library(results))
    assert sta_complaints(tmp_path, path) == []


def kit_latch_leakage() -> dict[str, float]:
    """Only to learn which Q state of each pair the kit's table puts higher."""
    library = kit_path("libs.ref", CELL_LIBRARY, "lib", f"{CELL_LIBRARY}__tt_025C_1v80.lib")
    text = library.read_text()
    start = text.index(f'cell ("{LATCH}")')
    section = text[start:text.index("area :", start)]
    found = dict((when_, float(value)) for value, when_ in re.findall(
        r'leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : "([^"]+)";', section))
    assert len(found) == 6, found
    return found


def test_latch_q_states_differ_in_the_kits_direction(executor):
    context, value = settings_context(LATCH)
    states = {entry["when"]: entry["power"] for entry in characterise_leakage([context], executor, value)[LATCH]
              ["leakage"]}
    kit = kit_latch_leakage()
    for data in ("!D", "D"):
        low, high = f"{data}&!SLEEP_B&!Q", f"{data}&!SLEEP_B&Q"
        assert abs(states[low] - states[high]) > 0.05 * states[high], (data, states[low], states[high])
        assert (states[low] > states[high]) == (kit[low] > kit[high]), (data, states[low], states[high])


def test_latch_states_without_the_node_set_are_refused(executor):
    # the operating point settles the closed latch at Q high with D low, and half way with D high
    context, value = settings_context(LATCH)
    states = leakage_states(context.cell)
    deck = leakage_deck(context, states, with_gmin(context.options, value), "gmin")
    loose = Deck(f"{LATCH}_leakage_loose", "\n".join(line for line in deck.text.splitlines()
                                                      if not line.startswith(".nodeset")), deck.expects)
    (measured,) = run_all([loose], executor)
    assert measured["s0_output"] > 1.7 and 0.2 < measured["s3_output"] < 1.6, measured
    with pytest.raises(SpiceError, match=r"!D&!SLEEP_B&!Q: Q at 1.8 V, not at 0 V"):
        leakage_values(context.cell, states, measured, 1.8, loose.name)


def test_leakage_at_gmin_1e_12_fails_the_convergence_check(executor):
    context, _ = settings_context(ISOBUF)
    entry = characterise_leakage([context], executor, 1e-12)[ISOBUF]
    rows = leakage_rows(ISOBUF, entry)
    assert not any(row.passed for row in rows), [(row.name, row.error) for row in rows]
    # most of the figure is gmin current
    assert min(row.first / row.second for row in rows) > 2.0


def test_gmin_1e_15_misses_on_the_inverter_with_a_low(executor):
    # why [spice] options holds 1e-16: 0.4637 pW at 1e-15 against 0.4377 pW at 1e-18, 5.93% apart
    context, _ = settings_context(INVERTER)
    rows = leakage_rows(INVERTER, characterise_leakage([context], executor, 1e-15)[INVERTER])
    failed = {row.name: row.error for row in rows if not row.passed}
    assert list(failed) == ["leakage !A"]
    assert failed["leakage !A"] == pytest.approx(0.0593, abs=0.002)


@pytest.mark.parametrize("name", [INVERTER, BUFFER, ISOBUF, ISO0N, LATCH])
def test_every_state_within_one_percent_of_a_thousandth_of_gmin(name, executor):
    context, value = settings_context(name)
    rows = leakage_rows(name, characterise_leakage([context], executor, value)[name])
    failed = [f"{row.name} {100 * row.error:.3f}%" for row in rows if not row.passed]
    assert not failed, failed


ENERGY_MISSES = {
    ("X/SLEEP/A", "fall_power"): "isobufsrc_4 X fall_power from SLEEP at 86.6 ps and 11.9 fF: 1.445 fJ in the "
                                 "window against 1.718 fJ over three times its settling (15.9%), a sub-threshold "
                                 "drift of the pull-up's middle node a_27_297 that goes on for microseconds",
}


def one_point(name, group_key, table, max_capacitance, executor):
    """The table's definition and the long window at the probe's slew and load of one group."""
    context, value = settings_context(name)
    options = with_gmin(context.options, value)
    spec = context.cell
    group = next(group for group in power_groups(spec) if group.key == group_key)
    edge = dict(group.edges())[table]
    slew = power.power_slews()[power.SECOND_POINT]
    load = power.power_loads(max_capacitance)[power.SECOND_POINT] if group.on_output else power.grid.LOAD_MIN
    (point,) = energy_points([slew], [load], max_capacitance)
    states = leakage_states(spec)
    decks = [leakage_deck(context, states, options, "gmin"),
             energy_deck(context, [("one", edge, spice_number(load), table)], [point], options, f"{name}_one", table)]
    probe = power.SecondProbe(group, table, "two", load)
    second, stop = second_deck(context, [probe], slew, max_capacitance, options)
    leakage, first, other = run_all(decks + [second], executor)
    by_state = dict(zip(states, leakage_values(spec, states, leakage, 1.8, decks[0].name)))
    before, after = (by_state[state] for state in edge.states(spec))
    check_edge(first, f"{point.tag}_one", edge, 1.8, "probe")
    table_value = edge_energy(first[f"{point.tag}_one_energy"], 1.8, load, edge, before, after, slew, point.stop)
    return table_value, second_energy(other, "two", 1.8, stop)


@pytest.mark.parametrize("group_key, table", [
    pytest.param(*key, marks=pytest.mark.xfail(reason=ENERGY_MISSES[key], strict=True)) if key in ENERGY_MISSES
    else key for key in (("X/SLEEP/A", "rise_power"), ("X/SLEEP/A", "fall_power"), ("A/-/SLEEP", "rise_power"))])
def test_isobufsrc_energy_within_ten_percent_of_the_long_window(group_key, table, executor):
    # max_capacitance of the run of this part
    first, second = one_point(ISOBUF, group_key, table, 281.64 * FF, executor)
    assert abs(first - second) <= power.SECOND_BOUND * abs(second), (first, second)
