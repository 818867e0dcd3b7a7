import json
import re
import threading
from pathlib import Path

import pytest

from quflat.models import characterise, spice, stimulus
from quflat.study import spread, study
from quflat.study.study import StudyError

CASES = Path(__file__).resolve().parent / "cases" / "adiabatic"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def pairs(order):
    return list(zip(order, order[1:]))


# figures, floors and the agreement with quflat.study.spread
def transitions(energies, peaks, delays=None):
    order = stimulus.de_bruijn(["0", "1"])
    found = []
    for number, (before, after) in enumerate(pairs(order)):
        entry = {"before": before, "after": after, "energy": energies[number], "peak": peaks[number], "extra": 1e-16}
        if delays:
            entry["delay"] = delays[number]
        found.append(entry)
    return found


def test_summary_against_a_hand_calculation():
    # transitions 0-0, 0-1, 1-1, 1-0 with 2, 4, 4, 2 fJ; the tight run moves one by 0.01 fJ
    normal = transitions([2e-15, 4e-15, 4e-15, 2e-15], [10e-6, 20e-6, 20e-6, 10e-6], [1e-9, 1e-9, 1.2e-9, 1.1e-9])
    tight = transitions([2e-15, 4.01e-15, 4e-15, 2e-15], [10e-6, 20e-6, 20e-6, 10e-6], [1e-9, 1e-9, 1.2e-9, 1.1e-9])
    figures = study.summary(normal, tight)
    assert figures["ned_pct"] == pytest.approx(50.0)
    assert figures["ncd_pct"] == pytest.approx(50.0)
    assert figures["nsd_e_pct"] == pytest.approx(100 / 3)
    assert figures["mean_energy_fj"] == pytest.approx(3.0)
    assert figures["ned_floor_pct"] == pytest.approx(2 * 0.01 / 4 * 100)
    assert figures["energy_0_fj"] == pytest.approx(2.0) and figures["energy_1_fj"] == pytest.approx(4.0)
    # into 1: 1.0 and 1.2 ns against a mean of 1.075 ns
    assert figures["memory_delay_pct"] == pytest.approx(0.2 / 1.075 * 100)
    assert figures["memory_delay_bound_pct"] == pytest.approx(0.2 / 1.075 * 100)
    assert figures["extra_energy_fj"] == pytest.approx(0.1)


@pytest.mark.parametrize("share, resolved", [(1.01, True), (0.99, False)])
def test_a_spread_counts_from_ten_times_its_floor(share, resolved):
    figures = {"ned_pct": 10 * 0.5 * share, "ned_floor_pct": 0.5}
    assert study.resolved(figures, "ned_pct") is resolved


def test_table_prints_an_unresolved_spread_as_such():
    figures = study.summary(transitions([2e-15] * 4, [1e-5] * 4), transitions([2.001e-15] * 4, [1.001e-5] * 4))
    text = study.table({("saff", "typ_1p20V_25C"): figures})
    assert "not resolved" in text and "0.00 |" not in text


class Ngspice:
    """Writes the wave and the .meas lines of a run with a constant 1 uA from a 1.2 V supply."""

    def __init__(self, scale=1.0, drop=None):
        self.scale, self.drop = scale, drop

    def __call__(self, folder, text):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stop = float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) * 1e-9
        times = [index * stop / 100 for index in range(101)]
        lines = ["time v(vdd) i(vvdd) v(clk) i(vclk)"] + [f"{t:.12e} 1.2 -1e-6 0 0" for t in times]
        (folder / "wave.txt").write_text("\n".join(lines) + "\n")
        # the integrator holds the energy so far in pJ per volt
        printed = []
        for name, moment in re.findall(r"meas tran (a\d+) find v\(energy\) at=(\S+)n", text):
            if name != self.drop:
                printed.append(f"{name} = {1.2e-6 * float(moment) * 1e-9 * self.scale / 1e-12:.9e}")
        printed += [f"d{number} = 1e-10" for number in range(16)]
        return 0, "\n".join(printed) + "\n"


@pytest.mark.parametrize("scale, fails", [(1.0009, False), (1.0011, True), (0.9989, True)])
def test_study_and_spread_must_agree_within_a_tenth_of_a_percent(monkeypatch, tmp_path, scale, fails):
    monkeypatch.setattr(spice, "run", Ngspice(scale))
    run = stimulus.on_vdd("sabl_and2", 1.2)
    if fails:
        with pytest.raises(StudyError, match="quflat.study.spread"):
            study.simulate(run, "header.spice", ["cell.spice"], 1.2, tmp_path / "run")
    else:
        found = study.simulate(run, "header.spice", ["cell.spice"], 1.2, tmp_path / "run")
        assert [entry["energy"] * 1e15 for entry in found] == pytest.approx([1.2e-6 * 80e-9 * 1e15] * 16)
        windows = json.loads((tmp_path / "run" / "windows.json").read_text())
        assert windows["supplies"] == {"VDD": ["v(vdd)", "i(vvdd)"]}


def test_a_missing_measurement_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", Ngspice(drop="a3"))
    with pytest.raises(StudyError, match="a3"):
        study.simulate(stimulus.on_vdd("sabl_and2", 1.2), "header.spice", ["cell.spice"], 1.2, tmp_path / "run")


def test_a_failed_ngspice_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda folder, text: (1, ""))
    with pytest.raises(StudyError, match="ngspice failed"):
        study.simulate(stimulus.on_vdd("sabl_and2", 1.2), "header.spice", ["cell.spice"], 1.2, tmp_path / "run")


def test_outside_signoff_and_for_an_unknown_cell_the_bench_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(StudyError, match="not run by signoff"):
        study.bench("spgal_and2")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1")
    with pytest.raises(StudyError, match="unknown nokit"):
        study.bench("nokit")


# energy against a hand calculation, and DIS kept out of the figures
def kit_header(tmp_path):
    from quflat.layout import tech

    path = tmp_path / "header.spice"
    path.write_text(f".lib {tech.pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    return path


def test_added_load_costs_c_v_squared_on_each_rising_output(monkeypatch, tmp_path):
    # the kit's schematic netlist, so that no extraction is needed; 4 fF more on X
    from quflat.layout import tech

    netlist = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = kit_header(tmp_path)
    energies = {}
    for load in (0.004, 0.008):
        monkeypatch.setattr(stimulus, "LOAD", load)
        found = study.simulate(stimulus.on_vdd("kit_xor2", 1.2), header, [netlist], 1.2, tmp_path / f"load{load}")
        energies[load] = {(entry["before"], entry["after"]): entry["energy"] for entry in found}
    rising = [(before, after) for before, after in energies[0.004]
              if (int(before[0]) ^ int(before[1])) == 0 and (int(after[0]) ^ int(after[1])) == 1]
    assert len(rising) == 4
    for transition in rising:
        added = energies[0.008][transition] - energies[0.004][transition]
        assert added * 1e15 == pytest.approx(4e-15 * 1.2 ** 2 * 1e15, rel=0.05), transition


def test_a_slower_dis_edge_leaves_ncd_where_it_was(tmp_path):
    header = kit_header(tmp_path)
    found = {}
    for edge in (1.0, 2.0):
        run = stimulus.adiabatic("spgal_and2", 1.2, dis_edge=edge)
        normal = study.simulate(run, header, [CASES / "energy.spice"], 1.2, tmp_path / f"edge{edge}")
        found[edge] = study.summary(normal, normal)
    assert found[2.0]["ncd_pct"] == pytest.approx(found[1.0]["ncd_pct"], abs=0.05)
    assert found[2.0]["ned_pct"] == pytest.approx(found[1.0]["ned_pct"], abs=0.05)
    assert found[1.0]["ncd_pct"] > 1, "the stand-in must have a current spread to keep"


def test_the_table_of_a_signoff_run_keeps_the_order_of_cells_and_corners(tmp_path):
    with pytest.raises(StudyError, match="no study results"):
        study.collected(tmp_path)
    for subject, corner in (("saff", "slow_1p08V_125C"), ("spgal_and2", "slow_1p08V_125C"),
                            ("spgal_and2", "typ_1p20V_25C")):
        folder = tmp_path / f"study_{subject}" / corner
        folder.mkdir(parents=True)
        (folder / "study.json").write_text(json.dumps({"subject": subject, "corner": corner, "figures": {}}))
    assert list(study.collected(tmp_path)) == [("spgal_and2", "typ_1p20V_25C"), ("spgal_and2", "slow_1p08V_125C"),
                                               ("saff", "slow_1p08V_125C")]


def test_an_unresolved_delay_memory_is_bounded_by_ten_times_its_floor():
    # every delay into a state is equal, and the tight run moves one by 1 ps of a 1 ns mean
    normal = transitions([2e-15] * 4, [1e-5] * 4, [1e-9] * 4)
    tight = transitions([2e-15] * 4, [1e-5] * 4, [1.001e-9, 1e-9, 1e-9, 1e-9])
    figures = study.summary(normal, tight)
    assert figures["memory_delay_pct"] == 0.0
    assert figures["memory_delay_bound_pct"] == pytest.approx(10 * 2 * 0.1)


@pytest.mark.parametrize("corner, runs", [("typ_1p20V_25C", ["normal", "tight", "context"]),
                                          ("slow_1p08V_125C", ["normal", "tight"])])
def test_the_in_context_run_is_made_at_the_typical_corner_only(monkeypatch, tmp_path, corner, runs):
    made = []

    def simulate(run, header, netlists, vdd, folder, tight=False):
        made.append(Path(folder).name)
        return transitions([2e-15, 4e-15, 4e-15, 2e-15], [10e-6, 20e-6, 20e-6, 10e-6])

    monkeypatch.setattr(study, "simulate", simulate)
    figures = study.run_subject("sabl_xor2", {"name": corner, "vdd": 1.2}, "header.spice", ["cell.spice"], tmp_path)
    # the runs are made side by side, so they may start in any order
    assert sorted(made) == sorted(runs)
    assert ("context_ned_pct" in figures) == ("context" in runs)


# the rail-pair balance from the normal run, and the three runs side by side
class ProbedNgspice:
    """Writes every column that the deck's wrdata asks for: 1.2 V supplies drawing 1 uA, each input source
    drawing a current of its own, and the .meas lines of Ngspice. A failing folder returns an error."""

    CURRENTS = {"i(va)": -1e-6, "i(va_n)": -1.1e-6, "i(vb)": -2e-6, "i(vb_n)": -2e-6}

    def __init__(self, drop=None, garble=None, fail=None):
        self.drop, self.garble, self.fail = drop, garble, fail

    def __call__(self, folder, text):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        if folder.name == self.fail:
            return 1, "Error: the stand-in fails here\n"
        stop = float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) * 1e-9
        names = [name.lower() for name in re.search(r"^wrdata wave\.txt (.*)$", text, re.M).group(1).split()]
        names = [name for name in names if name != self.drop]

        def value(name):
            if name == self.garble:
                return "1.0x"
            if name.startswith("v("):
                return "0" if name == "v(clk)" else "1.2"
            return f"{self.CURRENTS.get(name, 0 if name == 'i(vclk)' else -1e-6):g}"

        rows = [" ".join(["time"] + names)]
        rows += [" ".join([f"{index * stop / 100:.12e}"] + [value(name) for name in names]) for index in range(101)]
        (folder / "wave.txt").write_text("\n".join(rows) + "\n")
        printed = [f"{name} = {1.2e-6 * float(moment) * 1e-9 / 1e-12:.9e}"
                   for name, moment in re.findall(r"meas tran (a\d+) find v\(energy\) at=(\S+)n", text)]
        printed += [f"d{number} = 1e-10" for number in range(16)]
        return 0, "\n".join(printed) + "\n"


def signoff_env(monkeypatch, tmp_path, cell="sabl_and2"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {cell} A A_N B B_N Y Y_N CLK VDD VSS\nC1 Y VSS 1f\nC2 Y_N VSS 1.5f\n.ends\n")
    (tmp_path / "bench").mkdir()
    for name, value in (("DIR", tmp_path / "bench"), ("HEADER", "header.spice"), ("NETLIST", netlist),
                        ("CORNER", "typ_1p20V_25C"), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path / "bench"


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_the_study_bench_prints_the_rail_pair_balance_of_its_normal_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", ProbedNgspice())
    folder = signoff_env(monkeypatch, tmp_path)
    figures = study.bench("sabl_and2")
    found = printed(capsys.readouterr().out)
    # each rail draws its current for the 80 ns window in which it rises: A 80 fC, A_N 88 fC, B and B_N 160 fC
    assert found["a_pair_pct"] == pytest.approx(0.1 / 1.1 * 100, rel=1e-5)
    assert found["b_pair_pct"] == pytest.approx(0.0, abs=1e-6)
    for pin, charge in (("a", 80), ("a_n", 88), ("b", 160), ("b_n", 160)):
        for other in ("low", "high"):
            assert found[f"{pin}_{other}_other_fc"] == pytest.approx(charge, rel=1e-5), (pin, other)
    assert found["output_wiring_pct"] == pytest.approx(0.5 / 1.5 * 100, rel=1e-5)
    assert found["y_wiring_ff"] == pytest.approx(1.0) and found["y_n_wiring_ff"] == pytest.approx(1.5)
    assert json.loads((folder / "study.json").read_text())["figures"] == figures

    # only the normal deck probes the input sources, and the study's own figures are those of a run without
    normal = (folder / "normal" / "deck.sp").read_text()
    assert "wrdata wave.txt v(VDD) i(VVDD) v(CLK) i(VCLK) i(va) i(va_n) i(vb) i(vb_n)\n" in normal
    for name in ("tight", "context"):
        assert "i(va)" not in (folder / name / "deck.sp").read_text(), name
    alone = study.run_subject("sabl_and2", {"name": "typ_1p20V_25C", "vdd": 1.2}, "header.spice",
                              [tmp_path / "cells.spice"], tmp_path / "alone")
    assert alone == {name: value for name, value in figures.items() if name in alone}
    assert "a_pair_pct" not in alone


def test_the_kit_cells_have_no_rail_pairs_to_print(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", ProbedNgspice())
    folder = signoff_env(monkeypatch, tmp_path, "sg13g2_xor2_1")
    # the bench looks for the kit's extracted cells where make extract writes them
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "sg13g2_xor2_1.spice").write_text((tmp_path / "cells.spice").read_text())
    monkeypatch.chdir(tmp_path)
    study.bench("kit_xor2")
    assert not [name for name in printed(capsys.readouterr().out) if "pair" in name or "wiring" in name]
    assert "i(va)" not in (folder / "normal" / "deck.sp").read_text()


@pytest.mark.parametrize("stand_in, error, message", [
    (ProbedNgspice(drop="i(vb_n)"), StudyError, r"rail-pair balance of sabl_and2: .*i\(vb_n\)"),
    (ProbedNgspice(garble="i(va_n)"), spread.SpreadError, "garbled number")])
def test_a_missing_or_garbled_probe_column_stops_the_study_bench(monkeypatch, tmp_path, stand_in, error, message):
    monkeypatch.setattr(spice, "run", stand_in)
    signoff_env(monkeypatch, tmp_path)
    with pytest.raises(error, match=message):
        study.bench("sabl_and2")


@pytest.mark.parametrize("failing", ["normal", "tight", "context"])
def test_a_failure_of_any_of_the_three_runs_stops_the_bench(monkeypatch, tmp_path, capsys, failing):
    monkeypatch.setattr(spice, "run", ProbedNgspice(fail=failing))
    folder = signoff_env(monkeypatch, tmp_path)
    with pytest.raises(StudyError, match=f"ngspice failed in {re.escape(str(folder / failing))}"):
        study.bench("sabl_and2")
    assert not (folder / "study.json").exists() and capsys.readouterr().out == ""


def test_the_three_runs_of_a_subject_are_made_side_by_side(monkeypatch, tmp_path):
    # each run waits for the other two, which only runs made at the same time can pass
    meeting = threading.Barrier(3, timeout=10)

    def simulate(run, header, netlists, vdd, folder, tight=False):
        meeting.wait()
        return transitions([2e-15, 4e-15, 4e-15, 2e-15], [10e-6, 20e-6, 20e-6, 10e-6])

    monkeypatch.setattr(study, "simulate", simulate)
    figures = study.run_subject("sabl_xor2", {"name": "typ_1p20V_25C", "vdd": 1.2}, "header.spice", ["cell.spice"],
                                tmp_path)
    assert "context_ned_pct" in figures
