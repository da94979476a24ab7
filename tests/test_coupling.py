"""Coupling capacitance: grounded SPEF copies, and OpenSTA 3.1.0's net capacitances against ours."""

import functools
from pathlib import Path

import pytest

from basalt_arrival.config import CELL_LIBRARY, kit_path
from basalt_arrival.design.spef import read_spef
from basalt_arrival.reference.coupling import (
    OPENSTA_ULPS, SINGLE_PRECISION_ULP, CouplingError, Departure, compare_capacitances, compare_pins,
    format_departures, ground_couplings, our_net_capacitances, parse_output, read_couplings,
    run_net_capacitances)
from basalt_arrival.reference.opensta import OpenStaError

FIXTURES = Path(__file__).parent / "fixtures"
FF = 1e-15
LISTED = 0.01 * FF
HIERARCHICAL_INSTANCE = "_119_/"

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR "hand"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 b
"""

NET_A = """
*D_NET *1 {total}
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 *1:1 1.00
2 u2:A 0.50
3 {coupling}
*RES
1 u1:Y *1:1 10
2 *1:1 u2:A 10
*END
"""

NET_B = """
*D_NET *2 2.75
*CONN
*I u3:Y O
*I u4:A I
*CAP
1 *2:1 0.75
2 *2:1 *1:1 2.00
*RES
1 u3:Y *2:1 10
2 *2:1 u4:A 10
*END
"""


def pair(tmp_path, total="3.50", coupling="*1:1 *2:1 2.00", net_b=NET_B):
    path = tmp_path / "pair.spef"
    path.write_text(HEADER + NET_A.format(total=total, coupling=coupling) + net_b)
    return path


def line_of(path: Path, text: str) -> int:
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if line == text)


# hand-written pair of coupled nets

def test_coupling_in_both_nets_is_grounded_on_each_own_node(tmp_path):
    source = pair(tmp_path)
    target = tmp_path / "grounded.spef"
    nets = ground_couplings(source, target).nets
    assert [(coupling.own, coupling.other) for coupling in nets["a"].couplings] == [("a:1", "b:1")]
    assert [(coupling.own, coupling.other) for coupling in nets["b"].couplings] == [("b:1", "a:1")]

    before, after = source.read_text().splitlines(), target.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("3 *1:1 *2:1 2.00", "3 *1:1 2.00"), ("2 *2:1 *1:1 2.00", "2 *2:1 2.00")]

    grounded = read_couplings(target).nets
    for name, total in (("a", 3.5 * FF), ("b", 2.75 * FF)):
        assert not grounded[name].couplings
        assert grounded[name].total == pytest.approx(total, rel=1e-12)
        assert grounded[name].capacitance == pytest.approx(total, rel=1e-12)

    # our reader grounds a coupling on its own node too, so it reads both files alike
    original, copy = read_spef(source), read_spef(target)
    for name in ("a", "b"):
        assert copy.nets[name].capacitance == original.nets[name].capacitance
        assert copy.nets[name].declared_capacitance == original.nets[name].declared_capacitance


def test_total_within_printed_digits_is_kept(tmp_path):
    # 1.00 + 0.50 + 2.00 against 3.51: 0.01 apart, 0.02 allowed by the last digits of four numbers
    assert read_couplings(pair(tmp_path, total="3.51")).nets["a"].total == pytest.approx(3.51 * FF)


def test_total_past_printed_digits_fails(tmp_path):
    source = pair(tmp_path, total="3.53")
    with pytest.raises(CouplingError, match=rf"pair.spef, line {line_of(source, '*D_NET *1 3.53')}: "
                                            r"\*CAP entries of net a sum to 3.5 fF, its total is 3.53 fF"):
        read_couplings(source)


@pytest.mark.parametrize("entry, message", [
    ("*1:1 *2:1", r"capacitance \*2:1 is not a number"),
    ("*1:1 *2:1 2.00 7", "a \\*CAP entry is index node \\[node\\] value, found 5 fields"),
    ("*1:1 *2:1 -2.00", "capacitance -2.00 is negative"),
    ("*1:1 *2:1 1:2:3", "capacitance 1:2:3 is not a number"),
    ("*1:1 *9:1 2.00", r"undefined name-map index \*9"),
    ("*1:1 3 2.00", "node 3 is a number"),
])
def test_garbled_cap_line_fails_with_its_line(tmp_path, entry, message):
    source = pair(tmp_path, coupling=entry)
    with pytest.raises(CouplingError, match=rf"pair.spef, line {line_of(source, f'3 {entry}')}: {message}"):
        ground_couplings(source, tmp_path / "grounded.spef")
    assert not (tmp_path / "grounded.spef").exists()


def test_block_comment_fails_with_its_line(tmp_path):
    source = pair(tmp_path, coupling="*1:1 *2:1 2.00 /* kept */")
    with pytest.raises(CouplingError, match=r"block comments /\* \*/ are not read here"):
        read_couplings(source)


def test_node_spelled_like_an_exponent_is_a_name(tmp_path):
    # as our SPEF reader takes it; only a token with a digit in its mantissa is a number
    source = pair(tmp_path, coupling="*1:1 e5 2.00")
    with pytest.raises(CouplingError, match="reaches node e5, which is a node of no \\*D_NET"):
        read_couplings(source)


def test_coupling_to_a_node_of_no_net_fails(tmp_path):
    source = pair(tmp_path, coupling="*1:1 u9:Z 2.00")
    with pytest.raises(CouplingError, match=rf"line {line_of(source, '3 *1:1 u9:Z 2.00')}: .* reaches node u9:Z,"
                                            " which is a node of no \\*D_NET"):
        read_couplings(source)


def test_coupling_with_neither_node_of_its_net_fails(tmp_path):
    source = pair(tmp_path, coupling="u4:A *2:1 2.00")
    with pytest.raises(CouplingError, match=rf"line {line_of(source, '3 u4:A *2:1 2.00')}: coupling capacitor joins"
                                            " u4:A and b:1, neither a node of net a"):
        read_couplings(source)


def test_coupling_with_both_nodes_of_its_net_fails(tmp_path):
    source = pair(tmp_path, coupling="*1:1 u2:A 2.00")
    with pytest.raises(CouplingError, match="both nodes of net a"):
        read_couplings(source)


def test_coupling_written_in_one_net_only_fails(tmp_path):
    source = pair(tmp_path, net_b=NET_B.replace("2 *2:1 *1:1 2.00\n", "").replace("2.75", "0.75"))
    with pytest.raises(CouplingError, match=rf"line {line_of(source, '3 *1:1 *2:1 2.00')}: coupling capacitor a:1"
                                            r" to b:1 of net a is not written with the same value in \*D_NET b"):
        read_couplings(source)


def test_coupling_written_twice_against_one_mirror_fails(tmp_path):
    source = pair(tmp_path, total="5.50", coupling="*1:1 *2:1 2.00\n4 *1:1 *2:1 2.00")
    with pytest.raises(CouplingError, match=rf"line {line_of(source, '4 *1:1 *2:1 2.00')}: .* is not written"):
        read_couplings(source)


@pytest.mark.parametrize("other, fails", [("2.006", True), ("2.004", False), ("1.996", False), ("1.994", True)])
def test_coupling_of_another_value_in_the_other_net_fails(tmp_path, other, fails):
    # 2.00 and the mirror may part by half a unit in each last digit, 0.0055 fF
    source = pair(tmp_path, net_b=NET_B.replace("2 *2:1 *1:1 2.00", f"2 *2:1 *1:1 {other}"))
    if fails:
        with pytest.raises(CouplingError, match=rf"line {line_of(source, '3 *1:1 *2:1 2.00')}: .* is not written"
                                                " with the same value"):
            read_couplings(source)
    else:
        assert read_couplings(source).nets["b"].couplings[0].value == pytest.approx(float(other) * FF)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(CouplingError, match="nokit.spef: cannot read SPEF"):
        read_couplings(tmp_path / "nokit.spef")
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    with pytest.raises(CouplingError, match="empty.spef, line 1: no \\*SPEF line"):
        read_couplings(empty)
    header_only = tmp_path / "header.spef"
    header_only.write_text(HEADER)
    with pytest.raises(CouplingError, match="no \\*D_NET in the file"):
        read_couplings(header_only)


def test_unread_sections_fail(tmp_path):
    source = tmp_path / "reduced.spef"
    source.write_text(HEADER + "\n*R_NET *1 3.5\n*END\n")
    line = line_of(source, "*R_NET *1 3.5")
    with pytest.raises(CouplingError, match=rf"reduced.spef, line {line}: \*R_NET is not read here"):
        read_couplings(source)


def test_copy_over_its_source_is_refused(tmp_path):
    source = pair(tmp_path)
    with pytest.raises(CouplingError, match="would overwrite its source"):
        ground_couplings(source, source)


# OpenSTA output

def records(*nets, pins=("u1/Y a",), units="1e-12"):
    lines = [f"basalt units {units}"]
    lines += [f"basalt net {net}" for net in nets]
    lines += [f"basalt pin {pin}" for pin in pins]
    return "\n".join(lines + ["basalt done"]) + "\n"


NET_LINE = "a 1.426404e-15 1.426404e-15 7.5e-15 {Wire capacitance: 0.001426-0.001426}"


def test_output_is_read():
    nets = parse_output(records(NET_LINE, "b 0 0 2e-15 {Wire capacitance: 0.000000}", pins=("u1/Y a", "u2/Y {}")))
    assert nets.wire_capacitance == {"a": 1.426404e-15, "b": 0.0}
    assert nets.pins == {"u1/Y": "a", "u2/Y": ""}
    assert nets.agrees("a", 1.426404e-15 + 0.9 * nets.precision("a"))
    assert not nets.agrees("a", 1.426404e-15 + 1.1 * nets.precision("a"))


@pytest.mark.parametrize("text, message", [
    (records(NET_LINE).replace("basalt done\n", ""), "ends before the run finished"),
    ("Warning 1655: u1:Y not connected to net a.\n" + records(NET_LINE), "output line 1: Warning 1655"),
    (records(NET_LINE, "a 1e-15 1e-15 2e-15 {Wire capacitance: 0.001000}"), "net a twice"),
    (records(NET_LINE.replace(" 7.5e-15", "")), "net record with 4 fields"),
    (records(NET_LINE, pins=("u1/Y c",)), "pin u1/Y is on net c, which has no net record"),
    (records(NET_LINE.replace("Wire", "Pin")), "report_net line .* is not understood"),
    (records(), "no net records"),
    (records(NET_LINE) + "stray\n", "unexpected line 'stray'"),
    ('basalt failed {net a not found}\n', "net a not found"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(OpenStaError, match=message):
        parse_output(text)


@pytest.mark.parametrize("printed, fails", [("0.001427", True), ("0.001426", False), ("0.001425", True)])
def test_report_net_figure_is_held_against_the_accessor(printed, fails):
    # 1.4264e-15 F is 0.0014264 pF: 0.001426 is within half a unit of the sixth decimal, the others past it
    line = f"a 1.4264e-15 1.4264e-15 7.5e-15 {{Wire capacitance: {printed}}}"
    if fails:
        with pytest.raises(OpenStaError, match=f"where report_net prints {printed}"):
            parse_output(records(line))
    else:
        assert parse_output(records(line)).wire_capacitance["a"] == 1.4264e-15


@pytest.mark.parametrize("ulps, fails", [(OPENSTA_ULPS * 0.9, False), (OPENSTA_ULPS * 1.1, True)])
def test_min_and_max_apart_past_precision_fail(ulps, fails):
    total = 8e-15
    high = 1e-15 + ulps * SINGLE_PRECISION_ULP * total
    line = f"a 1e-15 {high!r} {total!r} {{Wire capacitance: 0.001000}}"
    if fails:
        with pytest.raises(OpenStaError, match="min and"):
            parse_output(records(line))
    else:
        assert parse_output(records(line)).wire_capacitance["a"] == high


# comparison

@pytest.mark.parametrize("theirs_a, theirs_b, order", [(1.0, 2.5, ["b", "a"]), (3.5, 0.5, ["a", "b"])])
def test_departures_largest_first_either_way(theirs_a, theirs_b, order):
    # a 1 fF short and b 1.5 fF over, then a 1.5 fF over and b 0.5 fF short
    theirs = {"a": theirs_a * FF, "b": theirs_b * FF, "c": 3.0 * FF}
    ours = {"a": 2.0 * FF, "b": 1.0 * FF, "c": 3.0 * FF}
    departures = compare_capacitances(theirs, ours, LISTED)
    assert [departure.net for departure in departures] == order
    assert format_departures(departures).splitlines()[1].split()[0] == order[0]


def test_departure_just_past_the_threshold_is_listed():
    theirs = {"at": 1.0 * FF, "past": 1.0 * FF}
    ours = {"at": 1.0 * FF + 0.999 * LISTED, "past": 1.0 * FF + 1.001 * LISTED}
    assert compare_capacitances(theirs, ours, LISTED) == [Departure("past", theirs["past"], ours["past"])]


def test_missing_net_on_either_side_fails():
    with pytest.raises(CouplingError, match=r"1 of ours not in OpenSTA \(b\), 0 of OpenSTA"):
        compare_capacitances({"a": FF}, {"a": FF, "b": FF}, LISTED)
    with pytest.raises(CouplingError, match=r"0 of ours not in OpenSTA \(\), 1 of OpenSTA not ours \(b\)"):
        compare_capacitances({"a": FF, "b": FF}, {"a": FF}, LISTED)


# the flow's gcd

def kit_liberty() -> Path:
    return kit_path("libs.ref", CELL_LIBRARY, "lib", f"{CELL_LIBRARY}__tt_025C_1v80.lib")


@functools.cache
def gcd(kind: str):
    base = FIXTURES / f"gcd_{kind}"
    spef = read_couplings(base / "gcd.spef")
    theirs = run_net_capacitances(kit_liberty(), base / "gcd.v", "gcd", base / "gcd.spef")
    ours = our_net_capacitances(kit_liberty(), base / "gcd.v", "gcd", base / "gcd.spef")
    return spef, theirs, ours


def inside(pin: str | None) -> bool:
    return pin is not None and pin.startswith(HIERARCHICAL_INSTANCE)


def test_hierarchical_gcd_departs_on_pins_inside_the_instance():
    spef, theirs, ours = gcd("hier")
    departures = compare_capacitances(theirs.wire_capacitance, ours.capacitance, LISTED)
    design = sum(ours.capacitance.values())
    short = sum(departure.shortfall for departure in departures)
    print(f"\n{len(departures)} of {len(ours.capacitance)} nets part by more than 0.01 fF,"
          f" {short / FF:.2f} fF of {design / FF:.2f} fF ({short / design:.2%})")
    print(format_departures(departures))

    for name, net in spef.nets.items():
        assert abs(ours.capacitance[name] - net.total) <= net.rounding, name
    assert departures
    assert all(any(inside(pin) for pin in spef.nets[departure.net].pins.values()) for departure in departures)

    # OpenSTA adds a coupling to a net only where its node's own net is that net, and a pin
    # inside the instance sits on the instance's net, not on the net of the level above.
    for name, net in spef.nets.items():
        dropped = 0.0
        if not name.startswith(HIERARCHICAL_INSTANCE):
            dropped = sum(coupling.value for coupling in net.couplings if inside(spef.pin(coupling.own)))
        assert theirs.agrees(name, net.capacitance - dropped), (name, theirs.wire_capacitance[name], dropped)


def test_hierarchical_gcd_grounded_copy_keeps_every_total(tmp_path):
    spef, _, ours = gcd("hier")
    base = FIXTURES / "gcd_hier"
    grounded = tmp_path / "gcd_grounded.spef"
    ground_couplings(base / "gcd.spef", grounded)
    theirs = run_net_capacitances(kit_liberty(), base / "gcd.v", "gcd", grounded)
    misses = [(name, theirs.wire_capacitance[name], net.total) for name, net in spef.nets.items()
              if not theirs.agrees(name, net.total, net.rounding)]
    assert not misses
    assert not any(net.couplings for net in read_couplings(grounded).nets.values())

    copy = our_net_capacitances(kit_liberty(), base / "gcd.v", "gcd", grounded)
    assert copy.capacitance == ours.capacitance


def test_flat_gcd_agrees_on_every_net():
    spef, theirs, ours = gcd("flat")
    assert not compare_capacitances(theirs.wire_capacitance, ours.capacitance, LISTED)
    for name, net in spef.nets.items():
        assert abs(ours.capacitance[name] - net.total) <= net.rounding, name
        assert theirs.agrees(name, ours.capacitance[name]), (name, theirs.wire_capacitance[name])


@pytest.mark.parametrize("kind", ["hier", "flat"])
def test_pins_and_nets_are_named_as_opensta_names_them(kind):
    _, theirs, ours = gcd(kind)
    assert not compare_pins(ours.netlist, theirs.pins)
    if kind == "hier":
        assert theirs.pins["_119_/_180_/C"] == ours.netlist.instances["_119_/_180_"].pins["C"] == "_010_"
        assert sum(inside(pin) for pin in theirs.pins) > 100


def test_spef_of_another_netlist_fails():
    with pytest.raises(OpenStaError, match="Warning 1650: .*gcd_flat/gcd.spef line [0-9]+, net .* not found"):
        run_net_capacitances(kit_liberty(), FIXTURES / "gcd_hier" / "gcd.v", "gcd", FIXTURES / "gcd_flat" / "gcd.spef")
    with pytest.raises(OpenStaError, match="SPEF file .*nokit.spef does not exist"):
        run_net_capacitances(kit_liberty(), FIXTURES / "gcd_hier" / "gcd.v", "gcd", FIXTURES / "nokit.spef")
