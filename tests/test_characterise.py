"""Error paths of the characteriser's runs, and how characterise() files its results."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from quflat.models import bench, spice
from quflat.models import characterise as ch
from quflat.models.bench import BenchError
from quflat.models.characterise import CharacteriseError
from quflat.models.measure import MeasureError

CORNER = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}


class Ngspice:
    """Takes the place of quflat.models.spice.run with a fixed exit status and printout."""

    def __init__(self, status=0, printed=""):
        self.status, self.printed = status, printed

    def __call__(self, folder, text):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return self.status, self.printed


# error paths
NO_BOUNDARY = ["Note: no compatibility mode selected\n",
               "bound_fails\n",
               "bound_fails\nboundary -1 1\n",
               "bound_passes\nboundary -1 1\n",
               "boundary -1 1\nboundary -0.5 0\n"]


@pytest.mark.parametrize("printed", NO_BOUNDARY)
def test_spgal_bisection_without_one_boundary_names_its_run_folder(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    timing = ch.spgal_and2()
    pin, state, output = timing.constraints[0]
    folder = tmp_path / "constraint_A"
    with pytest.raises(CharacteriseError) as error:
        ch._constraint(timing, pin, state, output, CORNER, tmp_path / "cell.spice", folder)
    assert str(folder) in str(error.value)


@pytest.mark.parametrize("printed", NO_BOUNDARY)
def test_saff_bisection_without_one_boundary_names_its_run_folder(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    folder = tmp_path / "flop_D"
    with pytest.raises(CharacteriseError) as error:
        ch._flop_constraint(ch.saff(), "D", CORNER, tmp_path / "cell.spice", folder)
    assert str(folder) in str(error.value)


@pytest.mark.parametrize("status, printed", [(1, ""), (0, "Error: unknown subckt: xdut\n")])
def test_failed_ngspice_stops_run_deck(monkeypatch, tmp_path, status, printed):
    monkeypatch.setattr(spice, "run", Ngspice(status, printed))
    with pytest.raises(CharacteriseError, match="ngspice failed") as error:
        ch.run_deck(tmp_path / "run", "* deck\n.end\n", ["v(Y)"])
    assert str(tmp_path / "run") in str(error.value)


def test_a_clean_run_deck_reads_its_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", Ngspice(0, "Note: No compatibility mode selected!\n"))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "wave.txt").write_text("time v(Y)\n0 0\n1e-9 1.08\n")
    assert ch.run_deck(tmp_path / "run", "* deck\n.end\n", ["v(Y)"]) == {"time": [0.0, 1e-9], "v(Y)": [0.0, 1.08]}


def test_failed_ngspice_stops_a_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", Ngspice(1, "delay = 1e-10\n"))
    with pytest.raises(BenchError, match="ngspice failed") as error:
        bench.simulate(tmp_path / "state01", "title", "header.sp", "cell.spice", [], [], ["delay"])
    assert str(tmp_path / "state01") in str(error.value)


def clear_wave(share):
    """DIS rises at 64 ns, when the output holds `share` of the 2% of VDD that a clear arc needs."""
    def waves(folder, text, runs):
        names = runs[0].probes
        return [{"time": [0.0, 64e-9, 90e-9], names[0]: [0.0, 0.0, 1.08], names[1]: [0.0, share * 0.02 * 1.08, 0.0]}]
    return waves


def test_a_clear_arc_without_a_residual_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(ch, "run_batch", clear_wave(0.99))
    timing = ch.spgal_and2()
    arc = next(arc for arc in timing.arcs if arc.kind == "clear")
    folder = tmp_path / "arc4"
    with pytest.raises(CharacteriseError, match="no residual") as error:
        ch.arc_table(timing, arc, CORNER, tmp_path / "cell.spice", [((1, 1), 0.6, 0.004)], folder)
    assert f"{folder}, point 1_1:" in str(error.value)


def test_a_clear_arc_just_above_the_least_residual_is_measured(monkeypatch, tmp_path):
    monkeypatch.setattr(ch, "run_batch", clear_wave(1.01))
    timing = ch.spgal_and2()
    arc = next(arc for arc in timing.arcs if arc.kind == "clear")
    found = ch.arc_point(timing, arc, CORNER, tmp_path / "cell.spice", 0.6, 0.004, tmp_path / "arc4")
    assert found["residual"] * 1e3 == pytest.approx(1.01 * 0.02 * 1080)


def test_a_failed_measurement_names_its_run_folder(monkeypatch, tmp_path):
    def unmeasured(folder, text, runs):
        return [{"time": [0.0, 1e-8], **{name: [0.0, 0.0] for name in run.probes}} for run in runs]

    monkeypatch.setattr(ch, "run_batch", unmeasured)
    for name in ("_constraint", "_flop_constraint", "_capacitance"):
        monkeypatch.setattr(ch, name, lambda *arguments: {})
    monkeypatch.setattr(ch, "ProcessPoolExecutor", ThreadPoolExecutor)
    (tmp_path / "saff.spice").write_text("")
    with pytest.raises(CharacteriseError, match="no rising crossing") as error:
        ch.characterise(["saff"], build=tmp_path / "characterise", extracted=tmp_path, workers=1)
    assert f"{(tmp_path / 'characterise' / 'saff' / 'typ_1p20V_25C' / 'arc0').resolve()}, point 0_0:" in str(error.value)


# filing of results
@pytest.fixture
def characterised(monkeypatch, tmp_path):
    """characterise() over every cell, each run replaced by one that returns its own arguments."""
    calls = []

    def record(kind, timing, corner, netlist, folder, **found):
        result = dict(kind=kind, cell=timing.cell, corner=corner["name"], netlist=Path(netlist), folder=Path(folder),
                      **found)
        calls.append(result)
        return result

    def arc_table(timing, arc, corner, netlist, points, folder):
        number = next(index for index, each in enumerate(timing.arcs) if each is arc)
        return {key: record(arc.kind, timing, corner, netlist, folder, arc=number, slew=slew, load=load)
                for key, slew, load in points}

    monkeypatch.setattr(ch, "arc_table", arc_table)
    def pin_constraint(timing, pin, corner, netlist, folder, near, stored):
        # each corner after the first starts from the values of the one before
        assert (near is None) == (corner["name"] == "typ_1p20V_25C")
        return record("constraint", timing, corner, netlist, folder, pin=pin), {"11": corner["name"]}

    def flop_constraint(timing, pin, corner, netlist, folder, stored):
        found = record("flop_constraint", timing, corner, netlist, folder, pin=pin)
        return {f"{kind}_{direction}": (found, direction) for kind in ("setup", "hold") for direction in ("rise", "fall")}

    monkeypatch.setattr(ch, "_pin_constraint", pin_constraint)
    monkeypatch.setattr(ch, "_flop_constraint", flop_constraint)
    monkeypatch.setattr(ch, "_capacitance", lambda timing, pin, corner, netlist, folder:
                        record("cap", timing, corner, netlist, folder, pin=pin))
    monkeypatch.setattr(ch, "ProcessPoolExecutor", ThreadPoolExecutor)

    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ch.CELLS:
        (extracted / f"{name}.spice").write_text("")
    build = (tmp_path / "characterise").resolve()
    extracted = extracted.resolve()
    timings, known = ch.characterise(list(ch.CELLS), build=build, extracted=extracted, workers=3)
    return timings, known, calls, extracted, build


def test_characterise_files_every_result_under_its_own_cell_and_corner(characterised):
    timings, known, _, extracted, build = characterised
    assert list(known) == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert list(timings) == list(ch.CELLS)
    for name, timing in timings.items():
        assert timing.cell == name
        netlist = extracted / f"{name}.spice"
        expected = {}
        for corner in known:
            base = build / name / corner
            common = {"cell": name, "corner": corner, "netlist": netlist}
            for number, arc in enumerate(timing.arcs):
                for i, slew in enumerate(ch.TEMPLATES[arc.kind]):
                    for j, load in enumerate(ch.LOADS):
                        expected[(corner, "arc", number, i, j)] = dict(
                            common, kind=arc.kind, arc=number, slew=slew, load=load,
                            folder=base / f"arc{number}")
            for pin in dict.fromkeys(pin for pin, _, _ in timing.constraints):
                expected[(corner, "constraint", pin)] = dict(common, kind="constraint", pin=pin,
                                                             folder=base / f"constraint_{pin}")
            # the complement rail's searches are the true rail's with the edges exchanged
            for pin in timing.flop_constraints:
                found = dict(common, kind="flop_constraint", pin=pin.removesuffix("_N"),
                             folder=base / f"flop_{pin.removesuffix('_N')}")
                edges = {"rise": "fall", "fall": "rise"} if pin.endswith("_N") else {"rise": "rise", "fall": "fall"}
                expected[(corner, "flop_constraint", pin)] = {f"{kind}_{direction}": (found, edges[direction])
                                                              for kind in ("setup", "hold")
                                                              for direction in ("rise", "fall")}
            for pin in timing.inputs:
                expected[(corner, "cap", pin)] = dict(common, kind="cap", pin=pin, folder=base / f"cap_{pin}")
        assert timing.results == expected, name


def test_characterise_runs_every_table_point_once_and_every_arc_in_a_folder_of_its_own(characterised):
    timings, _, calls, _, _ = characterised
    # 3 slews by 3 loads for each arc, at each corner. SABL cells have a CLK arc for each input state and a
    # data arc where a rail decides the output: once for each AND2 rail, twice for each XOR2 rail and four
    # times for each XOR3 rail. SPGAL cells have a PC arc for each input state and a DIS arc for each output.
    arcs = {"spgal_and2": 6, "cpo_spgal_and2": 6, "sabl_and2": 8, "sabl_xor2": 12, "saff": 2, "spgal_xor2": 6,
            "cpo_spgal_xor2": 6, "dr_buf": 4, "sabl_xor3": 8 + 24}
    points = [(call["cell"], call["corner"], call["arc"], call["slew"], call["load"])
              for call in calls if "arc" in call]
    assert len(points) == len(set(points)) == 9 * 2 * sum(arcs.values())
    for name, count in arcs.items():
        assert len(timings[name].arcs) == count
    arc_folders = [call["folder"] for call in calls if "arc" in call]
    assert len(set(arc_folders)) == 2 * sum(arcs.values())
    assert len(set(zip(arc_folders, ((call["slew"], call["load"]) for call in calls if "arc" in call)))) == len(arc_folders)
    others = [call["folder"] for call in calls if "arc" not in call]
    assert len(others) == len(set(others)) and not set(others) & set(arc_folders)
    # every result but the complement rails' of saff, which come from the true rail's searches
    assert len(calls) + 2 == sum(len(timing.results) for timing in timings.values())


def test_the_power_clock_index_is_a_narrow_band_around_its_fixed_ramp():
    # PC always ramps over one quarter, so the middle index is that ramp's 20% to 80% time
    low, middle, high = ch.PC_SLEWS
    assert middle == pytest.approx(ch.clock.QUARTER * ch.RAMP)
    assert low + high == pytest.approx(2 * middle)
    assert 0 < high - middle <= 0.1 * middle


@pytest.mark.parametrize("cell", ["sabl_and2", "sabl_xor2", "sabl_xor3"])
def test_data_arcs_ramp_one_rail_while_its_complement_is_low_and_the_other_pairs_are_legal(cell):
    timing = ch.CELLS[cell]()
    arcs = [arc for arc in timing.arcs if arc.kind == "data"]
    pairs = [pin for pin in timing.inputs if pin != "CLK" and not pin.endswith("_N")]
    assert {arc.related for arc in arcs} == {rail for pair in pairs for rail in (pair, pair + "_N")}
    for arc in arcs:
        complement = arc.related[:-2] if arc.related.endswith("_N") else arc.related + "_N"
        assert arc.state[complement] == 0, arc
        assert arc.related not in arc.state, arc
        for other in pairs:
            if other != arc.related[0]:
                assert {arc.state[other], arc.state[other + "_N"]} == {0, 1}, arc


def test_every_state_of_three_pairs_is_named_by_its_true_rails_in_order():
    states = ch.states_of(["A", "B", "C"])
    assert list(states) == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert states["011"] == {"A": 0, "A_N": 1, "B": 1, "B_N": 0, "C": 1, "C_N": 0}
    assert ch.states_of(["A", "B"]) == ch.STATES


def test_sabl_xor3_raises_y_where_an_odd_number_of_inputs_is_high():
    timing = ch.sabl_xor3()
    rising = {"".join(str(arc.state[pin]) for pin in "ABC"): arc.output for arc in timing.arcs if arc.kind == "clock"}
    assert rising == {"000": "Y_N", "001": "Y", "010": "Y", "011": "Y_N",
                      "100": "Y", "101": "Y_N", "110": "Y_N", "111": "Y"}
    assert timing.ports == ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "CLK", "VDD", "VSS"]


def test_a_data_arc_carries_its_state_only_where_one_rail_raises_one_output_in_several():
    # an XOR2 rail raises each output in one state, an XOR3 rail in two: B=C=1 and B=C=0 for A to Y
    assert all(not arc.when for arc in ch.sabl_xor2().arcs if arc.kind == "data")
    conditions = sorted(arc.when for arc in ch.sabl_xor3().arcs if arc.kind == "data" and
                        (arc.related, arc.output) == ("A", "Y"))
    assert conditions == ["!B&B_N&!C&C_N", "B&!B_N&C&!C_N"]


def test_a_run_stores_only_above_good_and_below_bad():
    vdd = 1.08
    assert ch.data_stored(0.9 * vdd * 1.001, 0.1 * vdd * 0.999, vdd)
    assert not ch.data_stored(0.9 * vdd * 0.999, 0.1 * vdd * 0.999, vdd)
    assert not ch.data_stored(0.9 * vdd * 1.001, 0.1 * vdd * 1.001, vdd)


def test_the_buffer_holds_each_rail_against_pc_in_the_state_it_raises():
    timing = ch.dr_buf()
    assert timing.ports == ["A", "A_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]
    edges = {(arc.output, arc.state["A"]) for arc in timing.arcs if arc.kind == "edge"}
    assert edges == {("Y", 1), ("Y_N", 0)}
    assert [(pin, state["A"], output) for pin, state, output in timing.constraints] == [("A", 1, "Y"), ("A_N", 0, "Y_N")]
    assert timing.sequential == [("YS", "YS|(A)"), ("NS", "NS|(A_N)")]


def test_spgal_xor2_raises_y_where_the_inputs_differ():
    timing = ch.spgal_xor2()
    rising = {f"{arc.state['A']}{arc.state['B']}": arc.output for arc in timing.arcs if arc.kind == "edge"}
    assert rising == {"00": "Y_N", "01": "Y", "10": "Y", "11": "Y_N"}


# a rail held in several states
def fake_constraints(monkeypatch, by_state):
    """_constraint replaced by one that returns the given setup and hold for each state, named by its
    levels of A and B, and records the folder of each call."""
    folders = []

    def run(timing, pin, state, output, corner, netlist, folder, bounded=True, near=None, beyond=None,
            kinds=("setup", "hold")):
        assert not bounded
        folders.append(Path(folder))
        found = {kind: value for kind, value in zip(("setup", "hold"), by_state[f"{state['A']}{state['B']}"])
                 if kind in kinds}
        # a state that stores its data at another state's bound sets nothing, as the search gives it
        for kind, bound in (beyond or {}).items():
            if found[kind] is not None and found[kind] <= bound:
                found[kind] = None
        return found
    monkeypatch.setattr(ch, "_constraint", run)
    return folders


@pytest.mark.parametrize("by_state", [{"11": (1.0, 0.2), "10": (0.5, 0.7)}, {"11": (0.5, 0.7), "10": (1.0, 0.2)}])
def test_an_xor_rail_takes_the_larger_setup_and_the_larger_hold_of_its_two_states(monkeypatch, tmp_path, by_state):
    folders = fake_constraints(monkeypatch, by_state)
    timing = ch.spgal_xor2()
    assert [state for pin, state, _ in timing.constraints if pin == "A"] == [ch.STATES["11"], ch.STATES["10"]]
    found, _ = ch._pin_constraint(timing, "A", CORNER, tmp_path / "cell.spice", tmp_path / "constraint_A")
    assert found == {"setup": 1.0, "hold": 0.7}
    assert folders == [tmp_path / "constraint_A" / "1010", tmp_path / "constraint_A" / "1001"]


@pytest.mark.parametrize("by_state", [{"11": (0.4, None), "10": (None, 0.3)}, {"11": (None, 0.3), "10": (0.4, None)}])
def test_a_state_whose_search_passes_at_the_far_end_sets_nothing(monkeypatch, tmp_path, by_state):
    fake_constraints(monkeypatch, by_state)
    found, _ = ch._pin_constraint(ch.spgal_xor2(), "A", CORNER, tmp_path / "cell.spice", tmp_path / "constraint_A")
    assert found == {"setup": 0.4, "hold": 0.3}


def test_a_kind_that_no_state_bounds_stops_the_run(monkeypatch, tmp_path):
    fake_constraints(monkeypatch, {"11": (0.4, None), "10": (0.2, None)})
    folder = tmp_path / "constraint_A"
    with pytest.raises(CharacteriseError, match="hold: no failing bound in any state") as error:
        ch._pin_constraint(ch.spgal_xor2(), "A", CORNER, tmp_path / "cell.spice", folder)
    assert str(folder) in str(error.value)


def test_an_and_rail_is_held_in_one_state_in_the_pins_own_folder(monkeypatch, tmp_path):
    folders = fake_constraints(monkeypatch, {"11": (0.4, 0.1)})
    timing = ch.spgal_and2()
    assert [pin for pin, _, _ in timing.constraints] == ["A", "A_N", "B", "B_N"]
    found, _ = ch._pin_constraint(timing, "A", CORNER, tmp_path / "cell.spice", tmp_path / "constraint_A")
    assert found == {"setup": 0.4, "hold": 0.1} and folders == [tmp_path / "constraint_A"]


def test_a_pin_held_in_no_state_stops_the_run(tmp_path):
    with pytest.raises(CharacteriseError, match="held in no state"):
        ch._pin_constraint(ch.spgal_and2(), "DIS", CORNER, tmp_path / "cell.spice", tmp_path / "constraint_DIS")


def test_an_unbounded_search_gives_none_for_each_kind_without_a_failing_bound(monkeypatch, tmp_path):
    # ngspice quits before the bisection when the far end passes, so no boundary follows
    monkeypatch.setattr(spice, "run", Ngspice(printed="bound_passes\n"))
    timing = ch.spgal_and2()
    pin, state, output = timing.constraints[0]
    found = ch._constraint(timing, pin, state, output, CORNER, tmp_path / "cell.spice", tmp_path, bounded=False)
    assert found == {"setup": None, "hold": None}


@pytest.mark.parametrize("printed", ["bound_passes\nboundary -1 1\n", "bound_fails\n", "\n"])
def test_an_unbounded_search_still_fails_a_garbled_or_failing_run(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    timing = ch.spgal_and2()
    pin, state, output = timing.constraints[0]
    with pytest.raises(CharacteriseError):
        ch._constraint(timing, pin, state, output, CORNER, tmp_path / "cell.spice", tmp_path, bounded=False)



# the complement rail of saff
def test_each_search_deck_of_d_n_is_that_of_d_with_the_other_edge(monkeypatch, tmp_path):
    decks = {}

    def record(folder, text):
        decks[Path(folder).relative_to(tmp_path)] = text.splitlines()
        return 0, "boundary 0.1 0.2\n"

    monkeypatch.setattr(spice, "run", record)
    timing = ch.saff()
    assert ch.mirrored(timing) == ["D_N"]
    for pin in timing.flop_constraints:
        ch._flop_constraint(timing, pin, CORNER, tmp_path / "saff.spice", tmp_path / pin)
    for kind in ("setup", "hold"):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            true, complement = decks[Path("D") / f"{kind}_{edge}"], decks[Path("D_N") / f"{kind}_{other}"]
            # the title line names the pin, and nothing else differs
            assert true[1:] == complement[1:], (kind, edge)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.3), (0.3, 0.1)])
def test_the_complement_rail_takes_the_other_edges_values_in_either_order(rise, fall):
    found = {"setup_rise": rise, "setup_fall": fall, "hold_rise": fall + 1, "hold_fall": rise + 1}
    assert ch.complement(found) == {"setup_fall": rise, "setup_rise": fall, "hold_fall": fall + 1, "hold_rise": rise + 1}


def test_a_rail_without_its_true_rail_beside_it_is_searched_itself():
    timing = ch.saff()
    timing.flop_constraints = ["D_N"]
    assert ch.mirrored(timing) == []


# searches that start near another corner or beyond another state
@pytest.mark.parametrize("printed", ["boundary -0.75 soon\n", "boundary\n", "\n", "outside_safe\n", "outside_far\n",
                                     "boundary -1 1\nboundary -0.5 0\n"])
def test_a_garbled_or_missing_result_of_a_search_near_the_other_corner_fails(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    timing = ch.spgal_and2()
    pin, state, output = timing.constraints[0]
    with pytest.raises(CharacteriseError):
        ch._constraint(timing, pin, state, output, CORNER, tmp_path / "cell.spice", tmp_path,
                       near={"setup": 0.5, "hold": 1.0})


@pytest.mark.parametrize("printed", ["\n", "bound_fails\n", "boundary -1 x\n"])
def test_a_garbled_or_failing_search_beyond_another_state_fails(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    timing = ch.spgal_xor2()
    pin, state, output = timing.constraints[0]
    with pytest.raises(CharacteriseError):
        ch._constraint(timing, pin, state, output, CORNER, tmp_path / "cell.spice", tmp_path, bounded=False,
                       beyond={"setup": 0.5, "hold": 1.0})


def test_the_second_corner_runs_first_the_state_that_set_the_setup_at_the_first(monkeypatch, tmp_path):
    order = []

    def run(timing, pin, state, output, corner, netlist, folder, bounded=True, near=None, beyond=None,
            kinds=("setup", "hold")):
        order.append((ch.state_key(state), near, beyond))
        return {"setup": 1.0, "hold": 0.5}

    monkeypatch.setattr(ch, "_constraint", run)
    timing = ch.spgal_xor2()
    near = {"1010": {"setup": 0.2, "hold": 0.9}, "1001": {"setup": 0.7, "hold": None}}
    ch._pin_constraint(timing, "A", CORNER, tmp_path / "cell.spice", tmp_path, near)
    assert [key for key, _, _ in order] == ["1001", "1010"]
    assert order[0][1:] == (near["1001"], {}) and order[1][1:] == (near["1010"], {"setup": 1.0, "hold": 0.5})


# the committed values tried first
def fake_checks(monkeypatch, outcomes):
    """_at_stored replaced by the given outcome of each state, and _constraint by one that records the
    states and kinds it searches."""
    searched = []
    monkeypatch.setattr(ch, "_at_stored", lambda timing, pin, entries, corner, netlist, folders, kind, value:
                        {ch.state_key(state): outcomes[kind][ch.state_key(state)] for state, _ in entries})

    def run(timing, pin, state, output, corner, netlist, folder, bounded=True, near=None, beyond=None,
            kinds=("setup", "hold")):
        searched.append((ch.state_key(state), tuple(kinds)))
        return {kind: 9.0 for kind in kinds}
    monkeypatch.setattr(ch, "_constraint", run)
    return searched


@pytest.mark.parametrize("first, second", [("equal", "below"), ("below", "equal")])
def test_a_committed_value_that_one_state_meets_and_the_other_keeps_stands_in_either_order(monkeypatch, tmp_path,
                                                                                           first, second):
    searched = fake_checks(monkeypatch, {kind: {"1010": first, "1001": second} for kind in ("setup", "hold")})
    found, _ = ch._pin_constraint(ch.spgal_xor2(), "A", CORNER, tmp_path / "cell.spice", tmp_path,
                                  stored={"setup": 1.25, "hold": 0.5})
    assert found == {"setup": 1.25, "hold": 0.5} and searched == []


@pytest.mark.parametrize("first, second", [("above", "equal"), ("below", "above")])
def test_only_a_state_that_loses_its_data_at_the_committed_value_is_searched(monkeypatch, tmp_path, first, second):
    searched = fake_checks(monkeypatch, {"setup": {"1010": first, "1001": second},
                                         "hold": {"1010": "equal", "1001": "below"}})
    found, _ = ch._pin_constraint(ch.spgal_xor2(), "A", CORNER, tmp_path / "cell.spice", tmp_path,
                                  stored={"setup": 1.25, "hold": 0.5})
    above = "1010" if first == "above" else "1001"
    assert found == {"setup": 9.0, "hold": 0.5} and searched == [(above, ("setup",))]


def test_a_committed_value_that_every_state_keeps_beside_it_is_searched_again(monkeypatch, tmp_path):
    searched = fake_checks(monkeypatch, {kind: {"1010": "below", "1001": "below"} for kind in ("setup", "hold")})
    found, _ = ch._pin_constraint(ch.spgal_xor2(), "A", CORNER, tmp_path / "cell.spice", tmp_path,
                                  stored={"setup": 1.25, "hold": 0.5})
    assert found == {"setup": 9.0, "hold": 9.0}
    assert sorted(searched) == [("1001", ("setup", "hold")), ("1010", ("setup", "hold"))]


@pytest.mark.parametrize("printed", ["boundary -1.3125 -1.25\n", "boundary 0.4375 soon\n", "\n"])
def test_a_check_of_the_committed_value_that_ends_elsewhere_or_garbled_fails(monkeypatch, tmp_path, printed):
    # the committed setup 1.25 ns is the passing offset -1.25 and its neighbour -1.1875
    monkeypatch.setattr(spice, "run", Ngspice(printed=printed))
    timing = ch.spgal_and2()
    with pytest.raises(CharacteriseError):
        ch._at_stored(timing, "A", [(timing.constraints[0][1], "Y")], CORNER, tmp_path / "cell.spice", [tmp_path],
                      "setup", 1.25)


def test_committed_constraints_come_from_the_corners_liberty_and_a_missing_file_gives_none(tmp_path):
    from quflat import cli

    assert cli.committed_constraints(["spgal_and2"], ["typ_1p20V_25C"], folder=tmp_path) == {}
    found = cli.committed_constraints(["spgal_and2", "saff"], ["typ_1p20V_25C"], folder=ch.ROOT / "lib")
    assert set(found[("spgal_and2", "typ_1p20V_25C")]) == {"A", "A_N", "B", "B_N"}
    assert set(found[("saff", "typ_1p20V_25C")]["D"]) == {("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
                                                          ("hold", "fall")}


def test_a_garbled_committed_liberty_fails(tmp_path):
    from quflat import cli

    (tmp_path / "quflat_typ_1p20V_25C.lib").write_text(
        'library (quflat) {\n  cell (spgal_and2) {\n    pin (A) {\n      timing () {\n'
        '        related_pin : "PC";\n        timing_type : setup_rising;\n'
        '        rise_constraint (scalar) { values ("soon"); }\n      }\n    }\n  }\n}\n')
    with pytest.raises(CharacteriseError, match="unreadable Liberty"):
        cli.committed_constraints(["spgal_and2"], ["typ_1p20V_25C"], folder=tmp_path)


class Recording(Ngspice):
    """Ngspice with a fixed printout that keeps the folder of every run."""

    def __init__(self, printed):
        super().__init__(printed=printed)
        self.folders = []

    def __call__(self, folder, text):
        self.folders.append(Path(folder).name)
        return super().__call__(folder, text)


@pytest.mark.parametrize("value, tried", [(ch.WINDOW + ch.GRID, False), (ch.WINDOW, True), (-ch.WINDOW, False)])
def test_a_committed_setup_whose_bracket_leaves_the_window_is_left_to_the_window_search(monkeypatch, tmp_path,
                                                                                       value, tried):
    # the setup bracket runs from minus the value one step up, so 8 ns stays inside and -8 ns does not;
    # the stub's cell loses its data at the committed value and everywhere else
    stub = Recording("stored_fails\nbound_fails\n")
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(CharacteriseError, match="no passing bound"):
        ch._pin_constraint(ch.spgal_and2(), "A", CORNER, tmp_path / "cell.spice", tmp_path, stored={"setup": value})
    assert ("setup_stored" in stub.folders) == tried
    assert stub.folders[-1] == "setup"


@pytest.mark.parametrize("value, tried", [(1.5 + ch.FLOP_GRID, False), (1.5, True), (-0.5, False)])
def test_a_committed_flop_value_whose_bracket_leaves_the_window_is_left_to_the_window_search(monkeypatch, tmp_path,
                                                                                            value, tried):
    stub = Recording("stored_passes\nbound_passes\n")
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(CharacteriseError, match="no passing bound"):
        ch._flop_constraint(ch.saff(), "D", CORNER, tmp_path / "saff.spice", tmp_path, {"setup_rise": value * 1e-9})
    assert ("setup_rise_stored" in stub.folders) == tried
    assert stub.folders[-1] == "setup_rise"
