import pytest

from basalt_arrival.characterise.checks import capacitance_rows
from basalt_arrival.errors import BasaltError


def summary(rise, fall, second_rise=2e-15, second_fall=2e-15):
    return {"cells": {"cell": {"capacitance": {"A": {"rise_cap": rise, "fall_cap": fall}},
                               "capacitance_second": {"A": {"rise_cap": second_rise, "fall_cap": second_fall}}}}}


def verdicts(data):
    return {row.edge: row.passed for row in capacitance_rows(data)}


def test_just_inside_and_past_ten_percent():
    assert verdicts(summary(2.199e-15, 1.801e-15)) == {"rise": True, "fall": True}
    assert verdicts(summary(2.201e-15, 2e-15)) == {"rise": False, "fall": True}
    assert verdicts(summary(2e-15, 1.799e-15)) == {"rise": True, "fall": False}


def test_factor_of_two_fails():
    assert verdicts(summary(4e-15, 1e-15)) == {"rise": False, "fall": False}


def test_swapped_edges_fail_where_edges_differ():
    assert verdicts(summary(1.5e-15, 2.5e-15, second_rise=2.5e-15, second_fall=1.5e-15)) == \
        {"rise": False, "fall": False}


@pytest.mark.parametrize("data", [None, {}, {"cells": {"cell": {"capacitance": {"A": {"rise_cap": 1e-15}}}}},
                                  {"cells": []}, summary(2e-15, 2e-15)["cells"],
                                  summary("x", 1e-15), summary(0.0, 1e-15)])
def test_missing_or_garbled_summary_fails(data):
    with pytest.raises(BasaltError):
        capacitance_rows(data)
