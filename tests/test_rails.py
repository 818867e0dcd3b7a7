from pathlib import Path

import pytest

from quflat.block import rails
from quflat.block.rails import RailError

CASES = Path(__file__).resolve().parent / "cases" / "rails"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_each_rail_sums_every_capacitor_on_it_and_the_worst_pair_comes_first():
    found = rails.wiring(CASES / "tiny.cdl", CASES / "tiny.spice", "tiny")
    assert [(pair.true, pair.false) for pair in found] == [("y", "y_N"), ("n0", "n0_N"), ("a", "a_N")]
    # by hand: y carries 1.399 + 0.5 (to n0) fF against 2.0 on y_N, 0.101 / 2.0 = 5.05%
    y, n0, a = found
    assert (y.true_ff, y.false_ff) == pytest.approx((1.899, 2.0))
    assert y.mismatch_pct == pytest.approx(5.05)
    assert y.extra_fj == pytest.approx(0.101)
    # n0 carries 1.5 + 0.5 fF against 2.105, 0.105 / 2.105 = 4.988%
    assert (n0.true_ff, n0.false_ff) == pytest.approx((2.0, 2.105))
    assert n0.mismatch_pct == pytest.approx(4.988, abs=1e-3)
    assert (a.true_ff, a.false_ff, a.mismatch_pct) == pytest.approx((1.1, 1.1, 0.0))


def test_a_pair_just_past_the_limit_is_flagged_and_one_just_inside_is_not():
    text = rails.table(rails.wiring(CASES / "tiny.cdl", CASES / "tiny.spice", "tiny"))
    lines = {line.split()[0]: line for line in text.splitlines()[1:-1]}
    assert lines["y"].endswith("over 5%") and not lines["n0"].endswith("over 5%")
    assert text.splitlines()[-1].startswith("3 pairs, 1 over 5%, 0.21 fJ")


def test_the_worst_pair_leads_in_either_order_of_the_schematic_and_of_its_rails(tmp_path):
    lines = (CASES / "tiny.cdl").read_text().splitlines()
    first, second = lines.index(next(line for line in lines if line.startswith("Xu0"))), \
        lines.index(next(line for line in lines if line.startswith("Xu1")))
    lines[first], lines[second] = lines[second], lines[first]
    schematic = written(tmp_path, "tiny.cdl", "\n".join(lines) + "\n")
    netlist = (CASES / "tiny.spice").read_text()
    # the same two totals with the heavier one on the true rail: 1.5 + 0.5 fF on y against 1.899 on y_N
    heavier_true = netlist.replace("C5 y VSS 1.399f", "C5 y VSS 1.5f").replace("C6 y_N VSS 2.0f", "C6 y_N VSS 1.899f")
    for text in (netlist, heavier_true):
        found = rails.wiring(schematic, written(tmp_path, "tiny.spice", text), "tiny")
        assert [pair.true for pair in found] == ["y", "n0", "a"]
        assert found[0].mismatch_pct == pytest.approx(5.05)


def test_a_garbled_capacitor_fails(tmp_path):
    text = (CASES / "tiny.spice").read_text().replace("C6 y_N VSS 2.0f", "C6 y_N VSS 2.0x")
    with pytest.raises(RailError, match="unreadable capacitance"):
        rails.wiring(CASES / "tiny.cdl", written(tmp_path, "tiny.spice", text), "tiny")


def test_a_rail_without_wiring_beside_its_pair_fails(tmp_path):
    text = (CASES / "tiny.spice").read_text().replace("C6 y_N VSS 2.0f\n", "")
    with pytest.raises(RailError, match="no capacitance on y_N"):
        rails.wiring(CASES / "tiny.cdl", written(tmp_path, "tiny.spice", text), "tiny")


def test_an_instance_with_the_wrong_number_of_nets_fails(tmp_path):
    text = (CASES / "tiny.cdl").read_text().replace("Xu1 n0 n0_N y y_N", "Xu1 n0 y y_N")
    with pytest.raises(RailError, match="Xu1: 7 nets for the 8 ports of dr_buf"):
        rails.schematic_pairs(written(tmp_path, "tiny.cdl", text), "tiny")


def test_a_missing_netlist_or_schematic_fails(tmp_path):
    with pytest.raises(RailError, match="no extracted netlist"):
        rails.wiring(CASES / "tiny.cdl", tmp_path / "none.spice", "tiny")
    with pytest.raises(RailError, match="no schematic"):
        rails.wiring(tmp_path / "none.cdl", CASES / "tiny.spice", "tiny")
    with pytest.raises(RailError, match="no subcircuit nokit"):
        rails.wiring(CASES / "tiny.cdl", CASES / "tiny.spice", "nokit")


def test_inner_nets_in_lower_case_are_the_schematic_nets(tmp_path):
    # Magic writes a flattened block's inner nets in lower case, and SPICE names ignore case
    text = (CASES / "tiny.spice").read_text().replace("n0_N", "n0_n")
    found = rails.wiring(CASES / "tiny.cdl", written(tmp_path, "tiny.spice", text), "tiny")
    assert [(pair.true, pair.false, pair.false_ff) for pair in found][1] == ("n0", "n0_N", pytest.approx(2.105))


def test_a_pair_taken_with_its_rails_swapped_is_listed_once(tmp_path):
    text = (CASES / "tiny.cdl").read_text().replace(".ENDS", "Xu2 n0_N n0 z z_N PC1 DIS1 VDD VSS dr_buf\n.ENDS")
    found = rails.schematic_pairs(written(tmp_path, "tiny.cdl", text), "tiny")
    assert found == [("a", "a_N"), ("n0", "n0_N"), ("y", "y_N"), ("z", "z_N")]
