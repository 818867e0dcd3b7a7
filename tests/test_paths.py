import pytest

from quflat.models import characterise
from quflat.study import paths
from quflat.study.paths import PathError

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


def test_route_carries_its_least_device_charge_and_is_busy_from_the_threshold():
    on = [("X1", "Y", "A", "p"), ("X2", "p", "B", "VSS"), ("X3", "Y", "B_N", "VSS")]
    busiest = 4e-15
    for share, busy in ((paths.THRESHOLD * 1.01, True), (paths.THRESHOLD * 0.99, False)):
        charges = {"X1": busiest, "X2": share * busiest, "X3": 2e-15}
        found = {tuple(route): (depth, carried, flag) for route, depth, carried, flag in paths.routes(on, "Y", charges)}
        assert found[("X3",)] == (1, 2e-15, True)
        depth, carried, flag = found[("X1", "X2")]
        assert (depth, carried * 1e15, flag) == (2, pytest.approx(share * 4), busy)


def test_the_output_that_rises_is_taken_from_the_pc_arcs():
    timing = characterise.spgal_and2()
    rises = {name: paths.timing_rises(timing, state) for name, state in characterise.STATES.items()}
    assert rises == {"00": "Y_N", "01": "Y_N", "10": "Y_N", "11": "Y"}
    with pytest.raises(PathError, match="no PC arc"):
        paths.timing_rises(timing, {"A": 1, "A_N": 1, "B": 0, "B_N": 1})


def test_probes_are_zero_volt_sources_in_the_drains(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell Y A VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC0 Y VSS 1f\n.ends\n"
                       "X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    nmos = paths.devices(netlist, "cell")
    lines = paths.probed_netlist(netlist, "cell", nmos, tmp_path / "probed.spice").read_text().splitlines()
    assert lines[1:4] == ["X0 probe_X0 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "VX0 Y probe_X0 0", "C0 Y VSS 1f"]
    assert lines[-1] == "X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "a device outside the cell was probed"


def test_devices_are_read_as_drain_gate_source(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y A VSS VDD\nX0 Y A p VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                    "X1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u\nC0 Y VSS 1f\n.ends\n")
    assert paths.devices(path, "cell") == [("X0", "Y", "A", "p")]


def test_schematic_names_match_gate_and_both_channel_nets(tmp_path):
    schematic = tmp_path / "cell.cdl"
    schematic.write_text(".subckt cell Y A B p VSS\n* a comment\nM1 Y A p VSS sg13_lv_nmos w=0.5u\n"
                         "M2 Y A VSS VSS sg13_lv_nmos w=0.5u\nM3 Y B p VSS sg13_lv_nmos w=0.5u\n"
                         "M4 Y A p VDD sg13_lv_pmos w=0.5u\n.ends\n")
    assert paths.schematic_names([("X1", "p", "A", "Y")], schematic) == {"X1": "M1"}


def test_devices_gated_by_vss_or_an_inner_net_never_conduct():
    nmos = [("X1", "Y", "VDD", "p"), ("X2", "Y", "VSS", "VSS"), ("X3", "Y", "q", "VSS"), ("X4", "Y", "A_N", "VSS")]
    on = paths.conducting(nmos, {"A": 1, "A_N": 0, "B": 1, "B_N": 0})
    assert [device[0] for device in on] == ["X1"]


def test_spread_of_energies_in_joules():
    assert paths.spread([4e-15, 2e-15, 3e-15]) == pytest.approx(50.0)


def pwl_points(text):
    values = text[len("PWL("):-1].split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(values[::2], values[1::2])]


def test_stimulus_swings_between_the_rails_and_discharges_after_every_cycle():
    vdd = 1.08
    sources, start, stop = paths.stimulus(vdd)
    for net, text in sources.items():
        assert {value for _, value in pwl_points(text)} <= {0.0, vdd}, net
    dis = pwl_points(sources["DIS"])
    rises = [time for (time, value), (_, after) in zip(dis, dis[1:]) if value == 0.0 and after == vdd]
    # one pulse before the first PC rise, then one in the idle quarter after each cycle, all before the end
    assert rises == [start - 18 + cycle * 80 for cycle in range(len(paths.ORDER) + 1)]
    assert dis[-1][0] < stop + 80 and stop - start == len(paths.ORDER) * 80
