import subprocess
import sys
from pathlib import Path

import pytest

from quflat.models import balance, characterise
from quflat.models.balance import BalanceError

CASES = Path(__file__).resolve().parent / "cases" / "balance"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


@pytest.mark.parametrize("first, second", [(1.0, 1.0527), (1.0527, 1.0)])
def test_a_pair_just_past_five_percent_in_either_order(first, second):
    assert balance.imbalance(first, second) > balance.LIMIT
    assert balance.imbalance(first, second) == pytest.approx(0.0527 / 1.0527 * 100)


@pytest.mark.parametrize("first, second", [(1.0, 1.0526), (1.0526, 1.0)])
def test_a_pair_just_inside_five_percent_in_either_order(first, second):
    assert balance.imbalance(first, second) < balance.LIMIT


def test_no_charge_or_a_negative_one_fails():
    with pytest.raises(BalanceError):
        balance.imbalance(0.0, 0.0)
    with pytest.raises(BalanceError):
        balance.imbalance(1e-15, -1e-15)


def test_worst_level_of_the_other_pair_is_taken_in_either_order():
    charges = {("A", 0): 2.0, ("A_N", 0): 2.2, ("A", 1): 2.0, ("A_N", 1): 2.0,
               ("B", 0): 3.0, ("B_N", 0): 3.0, ("B", 1): 3.3, ("B_N", 1): 3.0}
    flipped = {("A", 0): 2.0, ("A_N", 0): 2.0, ("A", 1): 2.0, ("A_N", 1): 2.2,
               ("B", 0): 3.3, ("B_N", 0): 3.0, ("B", 1): 3.0, ("B_N", 1): 3.0}
    for found in (balance.pair_figures(charges), balance.pair_figures(flipped)):
        assert found == {"a_pair_pct": pytest.approx(0.2 / 2.2 * 100), "b_pair_pct": pytest.approx(0.3 / 3.3 * 100)}


def test_three_pairs_key_each_rail_by_both_other_levels_and_take_the_worst_in_either_order():
    charges = {("A", "00"): 2.0, ("A_N", "00"): 2.0, ("A", "11"): 2.0, ("A_N", "11"): 2.2}
    flipped = {("A", "00"): 2.2, ("A_N", "00"): 2.0, ("A", "11"): 2.0, ("A_N", "11"): 2.0}
    for found in (balance.pair_figures(charges), balance.pair_figures(flipped)):
        assert found == {"a_pair_pct": pytest.approx(0.2 / 2.2 * 100)}


def test_a_rail_of_three_pairs_is_filed_under_the_levels_of_the_other_two():
    from types import SimpleNamespace

    states = characterise.states_of(["A", "B", "C"])
    run = SimpleNamespace(order=["011", "111", "110"], windows=[(100.0, 180.0), (180.0, 260.0)])
    time = [0.0, 100e-9, 180e-9, 260e-9]
    wave = {"time": time, **{f"i(v{pin.lower()})": [-1e-6] * 4 for pin in states["000"]}}
    charges = balance.rail_charges(run, wave, states, adiabatic=False)
    # A rises into 111 with B=C=1, C_N rises into 110 with A=B=1; each draws 1 uA for 80 ns
    assert charges == {("A", "11"): pytest.approx(80e-15), ("C_N", "11"): pytest.approx(80e-15)}


def test_wiring_adds_every_capacitor_on_the_net(tmp_path):
    found = balance.wiring(CASES / "capacitors.spice", "spgal_and2")
    assert found["Y"] * 1e15 == pytest.approx(1.5) and found["Y_N"] * 1e15 == pytest.approx(1.7)


def test_a_netlist_without_the_cell_or_with_a_garbled_capacitor_fails(tmp_path):
    with pytest.raises(BalanceError, match="no subcircuit nokit"):
        balance.wiring(CASES / "capacitors.spice", "nokit")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y Y_N\nC1 Y 0 1f?\nC2 Y_N 0 1f\n.ends\n")
    with pytest.raises(BalanceError, match="unreadable"):
        balance.wiring(path, "cell")
    path.write_text(".subckt cell Y Y_N\nC2 Y_N 0 1f\n.ends\n")
    with pytest.raises(BalanceError, match="no capacitance on Y"):
        balance.wiring(path, "cell")


def test_plain_capacitors_draw_c_v_from_each_rail(tmp_path):
    # each rail rises to VDD and holds, so its driver delivers C V: 2.4 fC on A, 2.64 fC on A_N, 3.6 fC on B and B_N
    header = tmp_path / "header.spice"
    from quflat.layout import tech

    header.write_text(f".lib {tech.pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    found = balance.measure_cell("spgal_and2", CORNER, header, CASES / "capacitors.spice", tmp_path / "run")
    for pin, femtocoulombs in (("a", 2.4), ("a_n", 2.64), ("b", 3.6), ("b_n", 3.6)):
        for other in ("low", "high"):
            assert found[f"{pin}_{other}_other_fc"] == pytest.approx(femtocoulombs, rel=0.01), (pin, other)
    assert found["a_pair_pct"] == pytest.approx(0.24 / 2.64 * 100, rel=0.01)
    assert found["b_pair_pct"] == pytest.approx(0.0, abs=0.1)
    assert found["output_wiring_pct"] == pytest.approx(0.2 / 1.7 * 100)


def test_outside_signoff_and_for_an_unknown_cell_the_bench_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BalanceError, match="not run by signoff"):
        balance.bench("spgal_and2")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1")
    with pytest.raises(BalanceError, match="unknown nokit"):
        balance.bench("nokit")


def test_the_balance_module_loads_without_the_study_which_imports_it():
    code = "import sys, quflat.models.balance; sys.exit('quflat.study.study' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=Path(__file__).resolve().parent.parent).returncode == 0
