import copy

import pytest

from basalt_arrival.reference.compare import BOUND, ComparisonError, Mismatch, compare_timing, format_mismatches

PS = 1e-12


def point(pin, edge, arrival_ps, slew_ps, capacitance=None):
    entry = {"pin": pin, "edge": edge, "arrival": arrival_ps * PS, "slew": slew_ps * PS}
    if capacitance is not None:
        entry["capacitance"] = capacitance
    return entry


def check(endpoint="ff2/D", path_type="max", startpoint="ff1/Q", points=None):
    points = points or [
        point("ff1/Q", "fall", 308.235, 24.945, 2.214e-15),
        point("u1/A", "fall", 308.235, 24.945),
        point("u1/Y", "rise", 345.878, 29.904, 2.375e-15),
        point("u2/A", "rise", 345.878, 29.904),
        point("u2/Y", "fall", 378.928, 23.254, 1.681e-15),
        point(endpoint, "fall", 378.928, 23.254),
    ]
    return {"endpoint": endpoint, "startpoint": startpoint, "path_type": path_type,
            "data_arrival_time": points[-1]["arrival"], "required_time": 911.84 * PS,
            "slack": 532.912 * PS, "source_path": points}


def result(*checks):
    return {"checks": list(checks), "pins": {}, "report": ""}


@pytest.fixture
def theirs():
    return result(check(), check("ff2/D", "min", "b", [
        point("b", "fall", 200.0, 0.0, 2.22e-15),
        point("u2/B", "fall", 200.0, 0.0),
        point("u2/Y", "rise", 235.010, 28.108, 1.674e-15),
        point("ff2/D", "rise", 235.010, 28.108),
    ]))


def shifted(base, check_index, point_index, field, by_seconds):
    changed = copy.deepcopy(base)
    changed["checks"][check_index]["source_path"][point_index][field] += by_seconds
    return changed


def test_equal_results_have_no_mismatch(theirs):
    assert compare_timing(copy.deepcopy(theirs), theirs) == []


@pytest.mark.parametrize("field", ["arrival", "slew"])
@pytest.mark.parametrize("difference_ps, fails", [
    (0.5001, True),
    (-0.5001, True),
    (0.4999, False),
    (-0.4999, False),
])
def test_bound(theirs, field, difference_ps, fails):
    ours = shifted(theirs, 0, 2, field, difference_ps * PS)
    mismatches = compare_timing(ours, theirs)
    if not fails:
        assert mismatches == []
        return
    assert len(mismatches) == 1
    assert (mismatches[0].kind, mismatches[0].pin, mismatches[0].edge) == (field, "u1/Y", "rise")
    assert mismatches[0].difference == pytest.approx(difference_ps * PS, abs=1e-18)


def test_exactly_at_the_bound_passes(theirs):
    # |0 - 0.5 ps| is the bound itself
    ours = copy.deepcopy(theirs)
    for entry in ours["checks"][1]["source_path"][:2]:
        entry["arrival"] = 0.0
    for entry in theirs["checks"][1]["source_path"][:2]:
        entry["arrival"] = BOUND
    assert compare_timing(ours, theirs) == []


def test_data_arrival_time_is_compared(theirs):
    ours = copy.deepcopy(theirs)
    ours["checks"][0]["data_arrival_time"] += 0.6 * PS
    assert [mismatch.kind for mismatch in compare_timing(ours, theirs)] == ["data arrival"]


@pytest.mark.parametrize("difference_ps, fails", [(0.5001, True), (-0.5001, True), (0.4999, False)])
def test_slack_is_compared(theirs, difference_ps, fails):
    ours = copy.deepcopy(theirs)
    ours["checks"][1]["slack"] += difference_ps * PS
    kinds = [mismatch.kind for mismatch in compare_timing(ours, theirs)]
    assert kinds == (["slack"] if fails else [])


def test_missing_slack_fails(theirs):
    ours = copy.deepcopy(theirs)
    del ours["checks"][0]["slack"]
    with pytest.raises(ComparisonError, match="slack"):
        compare_timing(ours, theirs)


def test_missing_point(theirs):
    ours = copy.deepcopy(theirs)
    del ours["checks"][0]["source_path"][3]
    assert compare_timing(ours, theirs) == [
        Mismatch("ff2/D", "max", "point", "u2/A", "rise", theirs="present")]
    assert compare_timing(theirs, ours) == [
        Mismatch("ff2/D", "max", "point", "u2/A", "rise", ours="present")]


def test_swapped_edge(theirs):
    ours = copy.deepcopy(theirs)
    ours["checks"][1]["source_path"][2]["edge"] = "fall"
    assert compare_timing(ours, theirs) == [
        Mismatch("ff2/D", "min", "edge", "u2/Y", ours="fall", theirs="rise")]


def test_extra_check_in_both_orders(theirs):
    ours = copy.deepcopy(theirs)
    ours["checks"].append(check("ff3/D"))
    extra = Mismatch("ff3/D", "max", "check", ours="ff1/Q")
    assert compare_timing(ours, theirs) == [extra]
    assert compare_timing(theirs, ours) == [Mismatch("ff3/D", "max", "check", theirs="ff1/Q")]


def test_differing_startpoint(theirs):
    ours = copy.deepcopy(theirs)
    ours["checks"][1]["startpoint"] = "a"
    assert compare_timing(ours, theirs) == [Mismatch("ff2/D", "min", "startpoint", ours="a", theirs="b")]


def test_both_orders_mirror(theirs):
    # 378.928 + 0.7 ps at u2/Y, 23.254 - 1.2 ps at ff2/D
    ours = shifted(shifted(theirs, 0, 4, "arrival", 0.7 * PS), 0, 5, "slew", -1.2 * PS)
    forward = compare_timing(ours, theirs)
    backward = compare_timing(theirs, ours)
    assert [(mismatch.kind, mismatch.pin) for mismatch in forward] == [("arrival", "u2/Y"), ("slew", "ff2/D")]
    assert [(mismatch.kind, mismatch.pin) for mismatch in backward] == [("arrival", "u2/Y"), ("slew", "ff2/D")]
    for there, back in zip(forward, backward):
        assert (there.ours, there.theirs) == (back.theirs, back.ours)
        assert there.difference == pytest.approx(-back.difference)
    assert forward[0].difference == pytest.approx(0.7 * PS)
    assert forward[1].difference == pytest.approx(-1.2 * PS)


def test_checks_pair_by_endpoint_not_order(theirs):
    ours = copy.deepcopy(theirs)
    ours["checks"].reverse()
    assert compare_timing(ours, theirs) == []


@pytest.mark.parametrize("garble, message", [
    (lambda result: result.pop("checks"), r"ours: no list of checks"),
    (lambda result: result["checks"].append("ff9/D"), r"ours: checks\[2\] is not an object"),
    (lambda result: result["checks"][0].pop("endpoint"), r"checks\[0\]: endpoint missing"),
    (lambda result: result["checks"][1].update(path_type="typ"), r"checks\[1\]: path_type 'typ'"),
    (lambda result: result["checks"][0].update(source_path=[]), r"checks\[0\]: source_path missing or empty"),
    (lambda result: result["checks"][0]["source_path"][2].pop("arrival"),
     r"checks\[0\]\.source_path\[2\]: arrival None is not a time"),
    (lambda result: result["checks"][0]["source_path"][2].update(slew="29.9"),
     r"source_path\[2\]: slew '29.9' is not a time"),
    (lambda result: result["checks"][0]["source_path"][1].update(arrival=float("nan")),
     r"source_path\[1\]: arrival nan is not a time"),
    (lambda result: result["checks"][0]["source_path"][1].update(edge="^"), r"source_path\[1\]: edge '\^'"),
    (lambda result: result["checks"][0].update(data_arrival_time=True), r"data_arrival_time True"),
    (lambda result: result["checks"].append(copy.deepcopy(result["checks"][0])), r"a second max check at ff2/D"),
])
def test_garbled_input_raises(theirs, garble, message):
    ours = copy.deepcopy(theirs)
    garble(ours)
    with pytest.raises(ComparisonError, match=message):
        compare_timing(ours, theirs)
    with pytest.raises(ComparisonError, match=message.replace("ours", "theirs")):
        compare_timing(theirs, ours)


def test_bad_bound_raises(theirs):
    with pytest.raises(ComparisonError, match="bound"):
        compare_timing(theirs, theirs, bound=-1.0)


def test_table_in_ps(theirs):
    ours = shifted(theirs, 0, 4, "arrival", 0.7 * PS)
    ours["checks"][1]["source_path"][2]["edge"] = "fall"
    table = format_mismatches(compare_timing(ours, theirs), names=("basalt", "OpenSTA"))
    lines = table.splitlines()
    assert lines[0].split() == ["endpoint", "type", "kind", "pin", "edge", "basalt", "(ps)", "OpenSTA", "(ps)",
                                "difference", "(ps)"]
    # 378.928 + 0.7 = 379.628 ps
    assert lines[2].split() == ["ff2/D", "max", "arrival", "u2/Y", "fall", "379.628", "378.928", "+0.700"]
    assert lines[3].split() == ["ff2/D", "min", "edge", "u2/Y", "fall", "rise"]
    assert format_mismatches([]) == "no mismatch\n"
