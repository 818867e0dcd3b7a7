import pytest

from quflat import paths
from quflat.paths import PathError

NMOS = [("X1", "Y", "A", "p"), ("X2", "p", "B", "VSS"), ("X3", "Y", "B_N", "VSS"), ("X4", "Y", "DIS", "VSS")]


def test_paths_are_found_with_their_depth():
    found = paths.paths(NMOS[:3], "Y")
    assert sorted(found) == [["X1", "X2"], ["X3"]]


def test_only_devices_with_a_high_gate_conduct():
    on = paths.conducting(NMOS, {"A": 1, "A_N": 0, "B": 0, "B_N": 1})
    assert [device[0] for device in on] == ["X1", "X3"]


def test_spread_is_the_same_in_either_order():
    assert paths.spread([2.0, 3.0, 4.0]) == pytest.approx(50.0)
    assert paths.spread([4.0, 3.0, 2.0]) == pytest.approx(50.0)


def test_spread_of_nothing_or_no_energy_fails():
    with pytest.raises(PathError):
        paths.spread([])
    with pytest.raises(PathError):
        paths.spread([0.0, -1.0])


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(PathError, match="no subcircuit nokit"):
        paths.devices(path, "nokit")


def test_device_missing_from_the_schematic_fails(tmp_path):
    schematic = tmp_path / "cell.cdl"
    schematic.write_text("M1 Y A p VSS sg13_lv_nmos w=0.5u\n")
    with pytest.raises(PathError, match="X2"):
        paths.schematic_names(NMOS[:2], schematic)


def test_parallel_devices_share_a_name(tmp_path):
    schematic = tmp_path / "cell.cdl"
    schematic.write_text("M11 Y DIS VSS VSS sg13_lv_nmos w=0.5u\nM15 VSS DIS Y VSS sg13_lv_nmos w=0.5u\n")
    assert paths.schematic_names([NMOS[3]], schematic) == {"X4": "M11/M15"}
