import re

import pytest

from quflat.models import characterise, stimulus


def pairs(order):
    return list(zip(order, order[1:]))


@pytest.mark.parametrize("symbols", [["0", "1"], ["00", "01", "10", "11"]])
def test_de_bruijn_visits_every_ordered_pair_once(symbols):
    order = stimulus.de_bruijn(symbols)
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
    run = stimulus.adiabatic("spgal_and2", 1.2)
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
    run = stimulus.on_vdd("sabl_and2", 1.08)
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
    for run in (stimulus.adiabatic("spgal_and2", 1.2), stimulus.on_vdd("sabl_xor2", 1.2), stimulus.on_vdd("saff", 1.2),
                stimulus.on_vdd("kit_and2", 1.2)):
        loads = {fields[1]: fields[3] for fields in (line.split() for line in run.instances) if fields[0].startswith("C")}
        assert set(loads.values()) == {"0.004p"}, run.subject
        assert len(loads) == 2 or run.subject == "kit_xor2", run.subject


def test_in_context_the_outputs_drive_the_a_pair_of_a_second_copy_whose_b_pair_holds_one():
    run = stimulus.adiabatic("spgal_and2", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.spgal_and2().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["PC"] == "PC2" and ports["DIS"] == "DIS2"
    assert level(pwl(run.sources[ports["B"]]), 50) == pytest.approx(1.2) and run.sources[ports["B_N"]] == "0"
    assert not any(line.startswith(("CY ", "CY_N ")) for line in run.instances), "no fixed load in context"
    assert set(run.supplies) == {"PC1"}, "only the driver's phase is counted"


def test_deck_counts_the_supplies_and_keeps_dis_apart():
    run = stimulus.adiabatic("spgal_and2", 1.2)
    text = stimulus.deck(run, "header.spice", ["cell.spice"], 1.2)
    assert "BENERGY 0 energy I = time > 0 ? -(v(PC1) * i(VPC1)) : 0" in text
    assert "meas tran a0 find v(energy) at=100.0000n" in text and "meas tran a1 find v(energy) at=180.0000n" in text
    assert "meas tran i0 max i_total from=100.0000n to=180.0000n" in text and "let i_total = abs(i(VPC1))" in text
    assert "wrdata wave.txt v(PC1) i(VPC1) v(DIS1) i(VDIS1)" in text
    assert f".option reltol={stimulus.RELTOL}" in text and re.search(r"^\.tran 100p \S+n$", text, re.M)
    tight = stimulus.deck(run, "header.spice", ["cell.spice"], 1.2, tight=True)
    assert f".option reltol={stimulus.RELTOL / 10}" in tight and re.search(r"^\.tran 100p \S+n 0 20p$", tight, re.M)


def test_the_kit_cells_run_with_short_steps():
    run = stimulus.on_vdd("kit_xor2", 1.2)
    assert re.search(r"^\.tran 20p \S+n$", stimulus.deck(run, "header.spice", ["cell.spice"], 1.2), re.M)
    tight = stimulus.deck(run, "header.spice", ["cell.spice"], 1.2, tight=True)
    assert re.search(r"^\.tran 20p \S+n 0 10p$", tight, re.M)


def test_the_buffer_runs_through_its_four_transitions_on_its_one_pair():
    run = stimulus.adiabatic("dr_buf", 1.2)
    assert sorted(pairs(run.order)) == [("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")]
    assert len(run.windows) == 4 and {"A", "A_N"} <= set(run.sources) and "B" not in run.sources
    for (start, _), (_, after) in zip(run.windows, pairs(run.order)):
        for pin, value in characterise.dr_buf().states[after].items():
            assert level(pwl(run.sources[pin]), start + 10) == pytest.approx(value * 1.2), (after, pin)
    # the output that rises is Y where A is high, and the delay is taken to it
    assert [delay[2] for delay in run.delays] == ["Y" if after == "1" else "Y_N" for _, after in pairs(run.order)]


def test_an_xor3_receiver_holds_its_b_and_c_pairs_at_one_on_its_own_supply():
    run = stimulus.on_vdd("sabl_xor3", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.sabl_xor3().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["VDD"] == "VDDR"
    for pair in ("B", "C"):
        assert run.sources[ports[pair]] == "1.2" and run.sources[ports[pair + "_N"]] == "0", pair
    assert len(run.order) == 65, "every ordered pair of the eight states once"


def test_a_buffer_in_context_drives_the_one_pair_of_a_second_buffer():
    run = stimulus.adiabatic("dr_buf", 1.2, context=True)
    receiver = next(line.split() for line in run.instances if line.startswith("XRCV"))
    ports = dict(zip(characterise.dr_buf().ports, receiver[1:-1]))
    assert ports["A"] == "Y" and ports["A_N"] == "Y_N" and ports["PC"] == "PC2"
    assert "RB" not in run.sources and "RB_N" not in run.sources
