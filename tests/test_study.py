import json
import re
import threading
from pathlib import Path

import pytest

from quflat import characterise, spice, spread, study
from quflat.study import StudyError

CASES = Path(__file__).resolve().parent / "cases" / "adiabatic"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def pairs(order):
    return list(zip(order, order[1:]))


@pytest.mark.parametrize("symbols", [["0", "1"], ["00", "01", "10", "11"]])
def test_de_bruijn_visits_every_ordered_pair_once(symbols):
    order = study.de_bruijn(symbols)
    assert sorted(pairs(order)) == sorted((a, b) for a in symbols for b in symbols)


def pwl(text):
    values = text[len("PWL("):-1].split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(values[::2], values[1::2])]


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# windows and stimulus
def test_adiabatic_windows_start_at_each_pc_rise_and_inputs_come_from_the_phase_before():
    run = study.adiabatic("spgal_and2", 1.2)
    pc = pwl(run.sources["PC1"])
    assert len(run.windows) == 16
    for (start, end), (before, after) in zip(run.windows, pairs(run.order)):
        assert end - start == 80
        assert level(pc, start) == 0.0 and level(pc, start + 20) == pytest.approx(1.2)
        # the inputs of the evaluated state are up while PC rises, and down again in its idle quarter
        for pin, value in characterise.STATES[after].items():
            assert level(pwl(run.sources[pin]), start + 10) == pytest.approx(value * 1.2), (after, pin)
            assert level(pwl(run.sources[pin]), start + 50) == 0.0
        dis = pwl(run.sources["DIS1"])
        assert level(dis, start + 70) == pytest.approx(1.2) and level(dis, start + 30) == 0.0
    assert run.stop > run.windows[-1][1]
    assert run.supplies == {"PC1": ("PC1", "VPC1")} and run.extra == {"DIS1": ("DIS1", "VDIS1")}


def test_runs_on_vdd_launch_the_inputs_in_precharge_and_start_their_windows_at_that_clk_fall():
    run = study.on_vdd("sabl_and2", 1.08)
    clk = pwl(run.sources["CLK"])
    for (start, end), (before, after) in zip(run.windows, pairs(run.order)):
        assert end - start == 80
        assert level(clk, start - 1) == pytest.approx(1.08) and level(clk, start + 1) == 0.0
        assert level(clk, start + 41) == pytest.approx(1.08), "no evaluation inside the window"
        for pin, value in characterise.STATES[after].items():
            assert level(pwl(run.sources[pin]), start + 20) == pytest.approx(value * 1.08), (after, pin)
            assert level(pwl(run.sources[pin]), start + 5) == pytest.approx(characterise.STATES[before][pin] * 1.08)
    assert run.supplies == {"VDD": ("VDD", "VVDD")} and run.extra == {"CLK": ("CLK", "VCLK")}


def test_every_comparison_loads_each_output_with_four_femtofarads():
    for run in (study.adiabatic("spgal_and2", 1.2), study.on_vdd("sabl_xor2", 1.2), study.on_vdd("saff", 1.2),
                study.on_vdd("kit_and2", 1.2)):
        loads = {fields[1]: fields[3] for fields in (line.split() for line in run.instances) if fields[0].startswith("C")}
        assert set(loads.values()) == {"0.004p"}, run.subject
        assert len(loads) == 2 or run.subject == "kit_xor2", run.subject


def test_in_context_the_outputs_drive_the_a_pair_of_a_second_copy_whose_b_pair_holds_one():
    run = study.adiabatic("spgal_and2", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.spgal_and2().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["PC"] == "PC2" and ports["DIS"] == "DIS2"
    assert level(pwl(run.sources[ports["B"]]), 50) == pytest.approx(1.2) and run.sources[ports["B_N"]] == "0"
    assert not any(line.startswith(("CY ", "CY_N ")) for line in run.instances), "no fixed load in context"
    assert set(run.supplies) == {"PC1"}, "only the driver's phase is counted"


def test_deck_counts_the_supplies_and_keeps_dis_apart():
    run = study.adiabatic("spgal_and2", 1.2)
    text = study.deck(run, "header.spice", ["cell.spice"], 1.2)
    assert "BENERGY 0 energy I = time > 0 ? -(v(PC1) * i(VPC1)) : 0" in text
    assert "meas tran a0 find v(energy) at=100.0000n" in text and "meas tran a1 find v(energy) at=180.0000n" in text
    assert "meas tran i0 max i_total from=100.0000n to=180.0000n" in text and "let i_total = abs(i(VPC1))" in text
    assert "wrdata wave.txt v(PC1) i(VPC1) v(DIS1) i(VDIS1)" in text
    assert f".option reltol={study.RELTOL}" in text and re.search(r"^\.tran 100p \S+n$", text, re.M)
    tight = study.deck(run, "header.spice", ["cell.spice"], 1.2, tight=True)
    assert f".option reltol={study.RELTOL / 10}" in tight and re.search(r"^\.tran 100p \S+n 0 20p$", tight, re.M)


def test_the_kit_cells_run_with_short_steps():
    run = study.on_vdd("kit_xor2", 1.2)
    assert re.search(r"^\.tran 20p \S+n$", study.deck(run, "header.spice", ["cell.spice"], 1.2), re.M)
    tight = study.deck(run, "header.spice", ["cell.spice"], 1.2, tight=True)
    assert re.search(r"^\.tran 20p \S+n 0 10p$", tight, re.M)


# figures, floors and the agreement with quflat.spread
def transitions(energies, peaks, delays=None):
    order = study.de_bruijn(["0", "1"])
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
    run = study.on_vdd("sabl_and2", 1.2)
    if fails:
        with pytest.raises(StudyError, match="quflat.spread"):
            study.simulate(run, "header.spice", ["cell.spice"], 1.2, tmp_path / "run")
    else:
        found = study.simulate(run, "header.spice", ["cell.spice"], 1.2, tmp_path / "run")
        assert [entry["energy"] * 1e15 for entry in found] == pytest.approx([1.2e-6 * 80e-9 * 1e15] * 16)
        windows = json.loads((tmp_path / "run" / "windows.json").read_text())
        assert windows["supplies"] == {"VDD": ["v(vdd)", "i(vvdd)"]}


def test_a_missing_measurement_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", Ngspice(drop="a3"))
    with pytest.raises(StudyError, match="a3"):
        study.simulate(study.on_vdd("sabl_and2", 1.2), "header.spice", ["cell.spice"], 1.2, tmp_path / "run")


def test_a_failed_ngspice_stops_the_study(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda folder, text: (1, ""))
    with pytest.raises(StudyError, match="ngspice failed"):
        study.simulate(study.on_vdd("sabl_and2", 1.2), "header.spice", ["cell.spice"], 1.2, tmp_path / "run")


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
    from quflat import tech

    path = tmp_path / "header.spice"
    path.write_text(f".lib {tech.pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    return path


def test_added_load_costs_c_v_squared_on_each_rising_output(monkeypatch, tmp_path):
    # the kit's schematic netlist, so that no extraction is needed; 4 fF more on X
    from quflat import tech

    netlist = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = kit_header(tmp_path)
    energies = {}
    for load in (0.004, 0.008):
        monkeypatch.setattr(study, "LOAD", load)
        found = study.simulate(study.on_vdd("kit_xor2", 1.2), header, [netlist], 1.2, tmp_path / f"load{load}")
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
        run = study.adiabatic("spgal_and2", 1.2, dis_edge=edge)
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


def test_the_buffer_runs_through_its_four_transitions_on_its_one_pair():
    run = study.adiabatic("dr_buf", 1.2)
    assert sorted(pairs(run.order)) == [("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")]
    assert len(run.windows) == 4 and {"A", "A_N"} <= set(run.sources) and "B" not in run.sources
    for (start, _), (_, after) in zip(run.windows, pairs(run.order)):
        for pin, value in characterise.dr_buf().states[after].items():
            assert level(pwl(run.sources[pin]), start + 10) == pytest.approx(value * 1.2), (after, pin)
    # the output that rises is Y where A is high, and the delay is taken to it
    assert [delay[2] for delay in run.delays] == ["Y" if after == "1" else "Y_N" for _, after in pairs(run.order)]


def test_an_xor3_receiver_holds_its_b_and_c_pairs_at_one_on_its_own_supply():
    run = study.on_vdd("sabl_xor3", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.sabl_xor3().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["VDD"] == "VDDR"
    for pair in ("B", "C"):
        assert run.sources[ports[pair]] == "1.2" and run.sources[ports[pair + "_N"]] == "0", pair
    assert len(run.order) == 65, "every ordered pair of the eight states once"


def test_a_buffer_in_context_drives_the_one_pair_of_a_second_buffer():
    run = study.adiabatic("dr_buf", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.dr_buf().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["PC"] == "PC2"
    assert "RB" not in run.sources and "RB_N" not in run.sources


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
