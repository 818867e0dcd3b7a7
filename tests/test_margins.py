import pytest

from quflat import clock, margins
from quflat.margins import MarginError


def entry(checks):
    return {"constraints": {pin: ("CLK", values) for pin, values in checks.items()}, "arcs": []}


def test_flop_limits_take_the_largest_in_either_order():
    first = entry({"D": {("setup", "rise"): 0.1, ("setup", "fall"): 0.3, ("hold", "rise"): 0.2, ("hold", "fall"): 0.05}})
    second = entry({"D": {("setup", "rise"): 0.3, ("setup", "fall"): 0.1, ("hold", "rise"): 0.05, ("hold", "fall"): 0.2}})
    assert margins.flop_limits(first) == margins.flop_limits(second) == (0.3, 0.2)


def test_clock_edges_take_the_slowest_rise_and_the_fastest_fall():
    arc = ("Y", "CLK", "", {"cell_rise": [[0.2, 0.5]], "cell_fall": [[0.3, 0.1]]}, "combinational")
    other = ("Y", "CLK", "", {"cell_rise": [[0.6, 0.1]], "cell_fall": [[0.05, 0.4]]}, "combinational")
    assert margins.clock_edges({"arcs": [arc, other]}) == (0.6, 0.05)
    assert margins.clock_edges({"arcs": [other, arc]}) == (0.6, 0.05)


def test_margins_against_a_hand_calculation():
    found = margins.margins(evaluate=0.5, first_fall=0.2, setup=0.1, hold=0.25, inverter=0.15)
    assert found["SCLK setup"] == pytest.approx(35 - 0.5 - 0.1)
    assert found["SCLK hold"] == pytest.approx(5 + 0.2 - 0.25)
    assert found["inverted clock hold"] == pytest.approx(0.2 - 0.15 - 0.25)
    assert clock.CLK_FALL - clock.SCLK_RISE == pytest.approx(5.0)


def test_a_flop_without_constraints_fails():
    with pytest.raises(MarginError):
        margins.flop_limits(entry({}))


def test_a_cell_without_clock_arcs_fails():
    with pytest.raises(MarginError):
        margins.clock_edges({"arcs": []})
