from pathlib import Path

import pytest

from quflat.layout import tech
from quflat.models import characterise, clock, liberty, margins
from quflat.models.margins import MarginError

ROOT = Path(__file__).resolve().parent.parent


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
    assert found["inverted clock setup"] == pytest.approx(40 + 0.15 - 0.5 - 0.1)
    assert clock.CLK_FALL - clock.SCLK_RISE == pytest.approx(5.0)


def test_a_flop_without_constraints_fails():
    with pytest.raises(MarginError):
        margins.flop_limits(entry({}))
    with pytest.raises(MarginError):
        margins.flop_limits(entry({"D": {("setup", "rise"): 0.1}}))
    with pytest.raises(MarginError):
        margins.flop_limits(entry({"D": {("hold", "rise"): 0.1}}))


def test_a_cell_without_clock_arcs_fails():
    with pytest.raises(MarginError):
        margins.clock_edges({"arcs": []})
    rising_only = ("Y", "CLK", "", {"cell_rise": [[0.2]]}, "combinational")
    with pytest.raises(MarginError):
        margins.clock_edges({"arcs": [rising_only]})
    falling_only = ("Y", "CLK", "", {"cell_fall": [[0.2]]}, "combinational")
    with pytest.raises(MarginError):
        margins.clock_edges({"arcs": [falling_only]})


def kit_table(corner, cell, kind):
    """index_1, index_2 and values of the first `kind` table of a kit cell, from the kit's own Liberty."""
    path = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    found = liberty.read(path).get_groups("cell", cell)[0]
    table = next(group for pin in found.get_groups("pin") for timing in pin.get_groups("timing")
                 for group in timing.get_groups(kind))
    first, second = (liberty.numbers(table[f"index_{n}"][0], kind) for n in (1, 2))
    return first, second, liberty.rows(table, kind)


def test_inverter_delay_against_the_kit_liberty(monkeypatch, tmp_path):
    # on a grid point of the kit's table (0.0966 ns, 93.6 fF); our run has no wiring, so it is faster
    slews, loads, values = kit_table("typ_1p20V_25C", "sg13g2_inv_4", "cell_rise")
    monkeypatch.setattr(characterise, "SLEWS", [0.02, slews[1], 0.3])
    corner = characterise.corners()["typ_1p20V_25C"]
    delay = margins.inverter_delay(corner, loads[1], tmp_path)
    assert delay == pytest.approx(values[1][1], rel=0.2)


def test_report_drives_twelve_clock_pins_of_saff(monkeypatch, tmp_path):
    driven = {}

    def inverter(corner, load_pf, folder, cell="sg13g2_inv_4"):
        driven[corner["name"]] = load_pf
        return 0.2

    monkeypatch.setattr(margins, "inverter_delay", inverter)
    rows = margins.report(lib_folder=ROOT / "lib", build=tmp_path)
    for corner, row in rows.items():
        saff = liberty.read(ROOT / "lib" / f"quflat_{corner}.lib").get_groups("cell", "saff")[0]
        capacitance = liberty.number(saff.get_groups("pin", "CLK")[0], "capacitance", "saff CLK")
        assert driven[corner] * 1e3 == pytest.approx(12 * capacitance * 1e3)
        assert row["inverter"] == 0.2
        assert row["inverted clock hold"] == pytest.approx(row["first_fall"] - 0.2 - row["hold"])
