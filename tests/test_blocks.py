"""The block study's stimulus, windows, decoding and figures, on made-up waves and a stand-in."""

from pathlib import Path

import pytest

from quflat.block import gf16
from quflat.models import clock
from quflat.study import blocks
from quflat.study.blocks import BlockStudyError

VDD = 1.2


def points(value):
    """(ns, V) corners of a PWL source."""
    fields = value[4:-1].split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(fields[::2], fields[1::2])]


def level(value, moment):
    corners = points(value)
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return corners[-1][1]


# operand sequences
def test_the_sequence_is_drawn_from_a_fixed_seed_between_a_settling_and_a_trailing_pair():
    pairs = blocks.operand_pairs(64)
    assert len(pairs) == 66 and pairs == blocks.operand_pairs(64)
    assert all(0 <= a < 16 and 0 <= b < 16 for a, b in pairs)
    assert blocks.operand_pairs(8) == pairs[:10]
    assert blocks.operand_pairs(64, seed=blocks.SEED + 1) != pairs
    assert len(blocks.stimulus("baseline", pairs, VDD).parts) == 64


def test_a_study_without_counted_transitions_fails():
    with pytest.raises(BlockStudyError, match="at least one"):
        blocks.operand_pairs(0)


def test_every_pair_counts_all_256_once_between_a_settling_and_a_trailing_pair():
    pairs = blocks.every_pair()
    assert len(pairs) == 258 and sorted(pairs[1:-1]) == [(a, b) for a in range(16) for b in range(16)]
    assert len(blocks.stimulus("spgal", pairs, VDD).parts) == 256


# adiabatic stimulus
PAIRS = [(3, 5), (15, 1), (0, 9), (7, 7), (2, 12)]


def test_each_stage_is_counted_over_eighty_nanoseconds_from_its_own_power_clock_rise():
    run = blocks.stimulus("spgal", PAIRS, VDD)
    # the trailing pair is not counted
    assert len(run.parts) == len(PAIRS) - 2
    for t, parts in enumerate(run.parts, start=1):
        assert [part.supply for part in parts] == [f"PC{stage}" for stage in range(blocks.STAGES)]
        for stage, part in enumerate(parts):
            assert part.start == t * 80 + 20 * (stage + 1) and part.end == part.start + 80
            pc = run.sources[f"PC{stage}"]
            # the stage's power clock starts its rise exactly at the window's start and is high 20 ns later
            assert level(pc, part.start) == 0.0 and level(pc, part.start + 20) == pytest.approx(VDD)
            assert level(pc, part.start + 60) == 0.0
            dis = run.sources[f"DIS{stage}"]
            assert level(dis, part.start + 70) == pytest.approx(VDD) and level(dis, part.start + 30) == 0.0
        assert [part.supply for part in run.extra_parts[t - 1]] == [f"DIS{stage}" for stage in range(blocks.STAGES)]


def test_operands_ramp_in_on_phase_zero_and_both_rails_stay_low_after_the_last_pair():
    run = blocks.stimulus("cpo_spgal", PAIRS, VDD)
    for t, (a, b) in enumerate(PAIRS):
        for name, operand in (("a", a), ("b", b)):
            for bit in range(4):
                true, false = run.sources[f"{name}_{bit}"], run.sources[f"{name}_{bit}_N"]
                expected = (operand >> bit) & 1
                # high while stage 0 rises, from 20 to 40 ns of the period
                assert level(true, t * 80 + 30) == pytest.approx(expected * VDD)
                assert level(false, t * 80 + 30) == pytest.approx((1 - expected) * VDD)
                assert level(true, t * 80 + 70) == 0.0 and level(false, t * 80 + 70) == 0.0
    end = len(PAIRS) * 80 + 30
    assert all(level(value, end) == 0.0 for net, value in run.sources.items() if net[0] in "ab")


def test_the_product_is_decoded_while_the_last_stage_holds():
    run = blocks.stimulus("spgal", PAIRS, VDD)
    for t, (moment, product) in enumerate(run.samples, start=1):
        last = run.parts[t - 1][-1]
        assert last.start + 20 < moment < last.start + 40
        assert product == gf16.multiply(*PAIRS[t])
    assert run.stop > run.parts[-1][-1].end


# stimulus on VDD
@pytest.mark.parametrize("version", ["baseline", "sabl"])
def test_a_clock_cycle_from_the_clock_rise_is_a_transition(version):
    run = blocks.stimulus(version, PAIRS, VDD)
    clock_net = "clk" if version == "baseline" else "CLK"
    for t, parts in enumerate(run.parts, start=1):
        part, = parts
        assert (part.supply, part.start, part.end) == ("VDD", (t + 1) * 80 + 20, (t + 2) * 80 + 20)
        assert level(run.sources[clock_net], part.start - 0.05) == 0.0
        assert level(run.sources[clock_net], part.start + 1) == pytest.approx(VDD)


def test_the_sabl_operand_registers_take_each_pair_in_its_own_period_and_the_product_one_period_later():
    run = blocks.stimulus("sabl", PAIRS, VDD)
    for t, (a, _) in enumerate(PAIRS):
        # CLK_N rises at 60 ns of the period, 20 ns after the pair is launched
        assert level(run.sources["CLK_N"], t * 80 + 59) == 0.0
        assert level(run.sources["CLK_N"], t * 80 + 61) == pytest.approx(VDD)
        assert level(run.sources["a_0"], t * 80 + 59) == pytest.approx((a & 1) * VDD)
        assert level(run.sources["a_0_N"], t * 80 + 59) == pytest.approx((1 - (a & 1)) * VDD)
    for t, (moment, _) in enumerate(run.samples, start=1):
        # after the SCLK pulse of the pair's cycle, before the next one
        assert (t + 1) * 80 + 58 < moment < (t + 2) * 80 + 55
        assert level(run.sources["SCLK"], (t + 1) * 80 + 56) == pytest.approx(VDD)


def test_the_baseline_product_is_read_after_the_second_clock_edge():
    run = blocks.stimulus("baseline", PAIRS, VDD)
    for t, (moment, _) in enumerate(run.samples, start=1):
        assert (t + 2) * 80 + 20 < moment < (t + 3) * 80 + 20
    assert run.outputs == [(f"p{bit}", None) for bit in range(4)]


def test_an_unknown_version_fails():
    with pytest.raises(BlockStudyError, match="unknown version nokit"):
        blocks.stimulus("nokit", PAIRS, VDD)


# decoding
def wave_of(run, products, times=None):
    """A wave that holds each transition's product on the outputs at its sample time."""
    wave = {"time": []}
    for true, false in run.outputs:
        wave[f"v({true})"] = []
        if false:
            wave[f"v({false})"] = []
    for moment, product in zip([moment for moment, _ in run.samples], products):
        for shift in (-1, 1):
            wave["time"].append((moment + shift) * 1e-9)
            for bit, (true, false) in enumerate(run.outputs):
                value = product[bit] if isinstance(product, tuple) else ((product >> bit) & 1) * VDD
                high, low = value if isinstance(value, tuple) else (value, VDD - value)
                wave[f"v({true})"].append(high)
                if false:
                    wave[f"v({false})"].append(low)
    return {name.lower(): values for name, values in wave.items()}


@pytest.mark.parametrize("version", list(blocks.VERSIONS))
def test_right_products_decode_without_failures(version):
    run = blocks.stimulus(version, PAIRS, VDD)
    assert blocks.decode(run, wave_of(run, [product for _, product in run.samples]), VDD) == []


@pytest.mark.parametrize("version", list(blocks.VERSIONS))
def test_a_wrong_product_fails(version):
    run = blocks.stimulus(version, PAIRS, VDD)
    products = [product for _, product in run.samples]
    products[1] ^= 4
    failures = blocks.decode(run, wave_of(run, products), VDD)
    assert len(failures) == 1 and failures[0].startswith("transition 2 ") and "p2 is" in failures[0]


@pytest.mark.parametrize("rails", [(1.2, 1.2), (0.0, 0.0), (0.9 * VDD - 0.01, 0.0), (1.2, 0.1 * VDD + 0.01)])
def test_an_illegal_pair_fails(rails):
    run = blocks.stimulus("sabl", PAIRS, VDD)
    products = [product for _, product in run.samples]
    products[0] = (rails, (0.0, VDD), (0.0, VDD), (0.0, VDD))
    failures = blocks.decode(run, wave_of(run, products), VDD)
    assert any("transition 1" in failure and "p0 is an illegal pair" in failure for failure in failures)


@pytest.mark.parametrize("version", ["spgal", "sabl"])
def test_a_pair_exactly_at_the_levels_decodes(version):
    run = blocks.stimulus(version, PAIRS, VDD)
    products = []
    for _, product in run.samples:
        rails = [(0.9 * VDD, 0.1 * VDD) if (product >> bit) & 1 else (0.1 * VDD, 0.9 * VDD) for bit in range(4)]
        products.append(tuple(rails))
    assert blocks.decode(run, wave_of(run, products), VDD) == []


def test_a_baseline_output_between_the_levels_fails():
    run = blocks.stimulus("baseline", PAIRS, VDD)
    products = [product for _, product in run.samples]
    products[1] = ((0.5 * VDD, 0.5 * VDD), (0.0, VDD), (0.0, VDD), (0.0, VDD))
    failures = blocks.decode(run, wave_of(run, products), VDD)
    assert any("transition 2" in failure and "p0 is at 0.600 V" in failure for failure in failures)


def test_a_wave_that_ends_before_a_product_fails():
    run = blocks.stimulus("spgal", PAIRS, VDD)
    wave = wave_of(run, [product for _, product in run.samples])
    cut = len(wave["time"]) - 2
    short = {name: values[:cut] for name, values in wave.items()}
    failures = blocks.decode(run, short, VDD)
    assert failures == [f"transition {len(run.samples)}: the wave ends before its product at {run.samples[-1][0]} ns"]


# energies
def constant_wave(run, current, stop):
    """Every supply delivers `current` A at its own level, and each integrator follows that power."""
    times = [index * 1e-9 for index in range(int(stop) + 2)]
    wave = {"time": times}
    for label, (net, source) in {**run.supplies, **run.extra}.items():
        wave[f"v({net})".lower()] = [VDD] * len(times)
        wave[f"i({source})".lower()] = [-current] * len(times)
        wave[f"v(e_{label})".lower()] = [VDD * current * time / 1e-12 for time in times]
    return wave


@pytest.mark.parametrize("version, parts", [("spgal", 6), ("sabl", 1)])
def test_each_transition_sums_its_parts_and_the_integrators_agree(version, parts):
    run = blocks.stimulus(version, PAIRS, VDD)
    found = blocks.transitions(run, constant_wave(run, 2e-6, run.stop))
    window = 80e-9
    for entry in found:
        assert entry["energy"] == pytest.approx(parts * VDD * 2e-6 * window)
        assert entry["integrated"] == pytest.approx(entry["energy"])
        assert entry["peak"] == pytest.approx(2e-6)
        assert entry["extra"] == pytest.approx(len(run.extra_parts[0]) * VDD * 2e-6 * window)
    assert blocks.agreement(found) == pytest.approx(0.0, abs=1e-9)


def test_agreement_is_the_largest_difference_over_the_largest_energy():
    found = [{"energy": 100.0, "integrated": 100.05}, {"energy": 50.0, "integrated": 49.9}]
    assert blocks.agreement(found) == pytest.approx(0.1)
    assert blocks.agreement(list(reversed(found))) == pytest.approx(0.1)


def test_a_run_that_draws_nothing_fails():
    with pytest.raises(BlockStudyError, match="no transition draws energy"):
        blocks.agreement([{"energy": 0.0, "integrated": 0.0}])


def test_a_window_outside_the_wave_fails():
    run = blocks.stimulus("spgal", PAIRS, VDD)
    with pytest.raises(blocks.spread.SpreadError, match="not inside the wave"):
        blocks.transitions(run, constant_wave(run, 1e-6, run.stop - 50))


# floors and ratios
def entries(values, key="energy"):
    return [{key: value} for value in values]


def test_an_offset_on_every_transition_leaves_no_floor():
    normal = entries([100.0, 110.0, 90.0, 105.0])
    tight = entries([101.4, 111.4, 91.4])
    assert blocks.deviation_floor(normal, tight, "energy") == pytest.approx(0.0, abs=1e-12)


def test_the_floor_is_the_largest_change_of_a_deviation_in_either_order():
    first = entries([100.0, 110.0, 90.0])
    second = entries([100.0, 113.0, 90.0])
    # the means differ by 1, so the deviations move by -1, +2 and -1
    assert blocks.deviation_floor(first, second, "energy") == pytest.approx(2.0)
    assert blocks.deviation_floor(second, first, "energy") == pytest.approx(2.0)


@pytest.mark.parametrize("normal, tight", [([1.0, 2.0], [1.0]), ([1.0], [1.0, 2.0]), ([], [])])
def test_a_floor_without_two_shared_transitions_fails(normal, tight):
    with pytest.raises(BlockStudyError, match="at least two"):
        blocks.deviation_floor(entries(normal), entries(tight), "energy")


def result(nsd, floor):
    return {"nsd_e_pct": nsd, "nsd_e_floor_pct": floor}


def test_a_resolved_figure_stands_and_one_just_under_ten_floors_enters_as_ten_floors():
    assert blocks.bound(result(1.0, 0.1), "nsd_e_pct") == 1.0
    assert blocks.bound(result(0.999, 0.1), "nsd_e_pct") == pytest.approx(1.0)
    assert blocks.resolved(result(1.0, 0.1), "nsd_e_pct") and not blocks.resolved(result(0.999, 0.1), "nsd_e_pct")


@pytest.mark.parametrize("first, second", [(2.01, 1.99), (1.99, 2.01)])
def test_a_ratio_just_over_and_just_under_one_in_both_orders(first, second):
    one, other = result(first, 0.01), result(second, 0.01)
    assert (blocks.ratio(one, other) > 1) == (first > second)
    assert (blocks.ratio(other, one) > 1) == (second > first)
    assert blocks.ratio(one, other) * blocks.ratio(other, one) == pytest.approx(1.0)


def test_an_unresolved_version_enters_its_ratio_as_ten_floors():
    assert blocks.ratio(result(0.5, 0.19), result(2.0, 0.01)) == pytest.approx(0.95)
    assert blocks.ratio(result(0.5, 0.21), result(2.0, 0.01)) == pytest.approx(1.05)


def test_an_unresolved_baseline_gives_no_ratio():
    with pytest.raises(BlockStudyError, match="baseline"):
        blocks.ratio(result(0.5, 0.01), result(2.0, 0.21))


def test_floors_follow_the_figures_they_bound():
    normal = [{"energy": e, "peak": p, "extra": 0.0} for e, p in ((100.0, 10.0), (120.0, 12.0), (80.0, 11.0))]
    tight = [{"energy": e, "peak": p, "extra": 0.0} for e, p in ((101.0, 10.0), (121.5, 12.0))]
    found = blocks.with_floors(normal, tight)
    # deviations: normal 100 - 110, 120 - 110; tight 101 - 111.25, 121.5 - 111.25, so the floor is 0.25
    assert found["nsd_e_floor_pct"] == pytest.approx(0.25 / 100 * 100)
    assert found["ned_floor_pct"] == pytest.approx(2 * 0.25 / 120 * 100)
    assert found["ncd_floor_pct"] == 0.0 and found["nsd_i_floor_pct"] == 0.0


# netlists
def test_ports_are_read_from_the_subcircuit_line(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* x\n.subckt gf16_mul clk a[0]\n+ p[0] VDD VSS\nX1 a b c\n.ends\n")
    assert blocks.subckt_ports(netlist, "gf16_mul") == ["clk", "a[0]", "p[0]", "VDD", "VSS"]


def test_a_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(BlockStudyError, match="no extracted netlist"):
        blocks.subckt_ports(tmp_path / "none.spice", "gf16_mul")
    (tmp_path / "other.spice").write_text(".subckt gf16_mul_spgal a b\n.ends\n")
    with pytest.raises(BlockStudyError, match="no subcircuit gf16_mul$"):
        blocks.subckt_ports(tmp_path / "other.spice", "gf16_mul")


def test_a_netlist_whose_ports_differ_from_the_stimulus_fails(tmp_path):
    netlist = tmp_path / "gf16_mul.spice"
    netlist.write_text(".subckt gf16_mul clk a[0] a[1] VDD VSS\n.ends\n")
    run = blocks.stimulus("baseline", PAIRS, VDD)
    with pytest.raises(BlockStudyError, match="are not those of the baseline stimulus"):
        blocks.deck(run, "header.spice", netlist, VDD, 1e-3, 1000)


def baseline_netlist(folder):
    """An empty gf16_mul with the baseline's ports."""
    ports = ["clk"] + [f"{name}[{bit}]" for name in "abp" for bit in range(4)] + ["VDD", "VSS"]
    netlist = folder / "gf16_mul.spice"
    netlist.write_text(f".subckt gf16_mul {' '.join(ports)}\n.ends\n")
    return netlist


def test_the_deck_names_each_port_without_brackets_and_integrates_every_supply(tmp_path):
    netlist = baseline_netlist(tmp_path)
    run = blocks.stimulus("baseline", PAIRS, VDD)
    text = blocks.deck(run, "header.spice", netlist, VDD, 1e-3, 1000)
    assert "XDUT clk a0 a1 a2 a3 b0 b1 b2 b3 p0 p1 p2 p3 VDD VSS gf16_mul" in text.splitlines()
    assert "BEVDD 0 e_VDD I = time > 0 ? -(v(VDD) * i(VVDD)) : 0" in text.splitlines()
    assert "BEclk 0 e_clk I = time > 0 ? -(v(clk) * i(Vclk)) : 0" in text.splitlines()
    assert f".tran 1000p {run.stop:.4f}n 0 1000p" in text.splitlines()


# windows on a simulated two-stage stand-in (tests/cases/blocks)
RAMP = 20e-9                       # s, a power clock's rise
FIRST, SECOND, SWITCH = 20e-15, 40e-15, 10e3


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    header = blocks.header_file({"name": "typ_1p20V_25C", "process": "tt", "temp": 25}, folder)
    pairs = [(1, 0), (0, 3), (1, 2), (1, 1), (0, 0), (1, 3)]
    run = blocks.stimulus("spgal", pairs, VDD)
    netlist = Path(__file__).resolve().parent / "cases" / "blocks" / "gf16_mul_spgal.spice"
    result = blocks.simulate(run, header, netlist, VDD, folder / "run", 1e-3, 1000)
    return run, result, blocks.spread.read_wave(folder / "run" / "wave.txt")


def stage_energy(run, wave, part):
    supplies = blocks._columns(run.supplies)
    return blocks.spread.energy(wave, {part.supply: supplies[part.supply]}, part.start * 1e-9, part.end * 1e-9)


def test_each_stage_window_holds_the_energy_of_its_own_pair(stand_in):
    run, result, wave = stand_in
    # stage 0 charges its capacitor through the switch from a 20 ns ramp: C V^2 / 2 (1 + 2 R C / T)
    expected = FIRST * VDD ** 2 / 2 * (1 + 2 * SWITCH * FIRST / RAMP)
    for t, parts in enumerate(run.parts, start=1):
        first, second = (stage_energy(run, wave, part) for part in parts[:2])
        if run.pairs[t][0] & 1:
            assert first == pytest.approx(expected, rel=0.01), t
            assert second > 0.5 * SECOND * VDD ** 2 / 2, t
        else:
            assert abs(first) < 0.01 * expected and abs(second) < 0.01 * expected, t
        assert result["transitions"][t - 1]["energy"] == pytest.approx(first + second, abs=1e-18)


def test_the_stage_windows_add_up_to_one_long_window_on_every_power_clock(stand_in):
    run, result, wave = stand_in
    supplies = blocks._columns(run.supplies)
    long = 0.0
    for stage, name in enumerate(supplies):
        start, end = run.parts[0][stage].start, run.parts[-1][stage].end
        long += blocks.spread.energy(wave, {name: supplies[name]}, start * 1e-9, end * 1e-9)
    assert sum(entry["energy"] for entry in result["transitions"]) == pytest.approx(long, rel=1e-9)


def test_the_peak_of_a_transition_is_the_ramp_current_of_its_larger_stage(stand_in):
    run, result, _ = stand_in
    for t, entry in enumerate(result["transitions"], start=1):
        if run.pairs[t][0] & 1:
            # i = C dV/dt on stage 1's 40 fF while PC1 ramps
            assert entry["peak"] == pytest.approx(SECOND * VDD / RAMP, rel=0.05), t


# one corner
def made_up(energies, agreement=0.05, failures=()):
    return {"transitions": [{"energy": e, "integrated": e, "peak": e * 1e8, "extra": 0.0} for e in energies],
            "agreement_pct": agreement, "failures": list(failures)}


SPREADS = {"baseline": [100.0, 150.0, 80.0, 120.0], "spgal": [100.0, 101.0, 99.0, 100.5],
           "cpo_spgal": [100.0, 100.2, 99.9, 100.1], "sabl": [100.0, 102.0, 98.0, 101.0]}


def fake_simulate(special=None):
    """simulate() stand-in: each version's made-up energies, the tight run offset by 1% on every transition."""
    calls = []

    def simulate(run, header, netlist, vdd, folder, reltol, step):
        kind = Path(folder).name
        calls.append((run.version, kind, len(run.pairs), reltol, step))
        energies = SPREADS[run.version][:len(run.parts)]
        if kind == "tight":
            energies = [e * 1.01 for e in energies]
        return (special or {}).get((run.version, kind), made_up(energies))
    return simulate, calls



def run_corner(monkeypatch, tmp_path, special=None, floors=2):
    simulate, calls = fake_simulate(special)
    monkeypatch.setattr(blocks, "simulate", simulate)
    pairs = blocks.operand_pairs(4)
    netlists = {version: tmp_path / f"{name}.spice" for version, name in blocks.VERSIONS.items()}
    results, failures = blocks.corner_study(pairs, {"name": "typ_1p20V_25C", "vdd": "1.2"}, "h.spice", netlists,
                                            tmp_path, floors=floors, workers=2)
    return results, failures, calls


def test_every_version_gets_its_figures_and_each_dual_rail_one_its_ratio(monkeypatch, tmp_path):
    results, failures, calls = run_corner(monkeypatch, tmp_path)
    assert failures == {} and list(results) == list(blocks.VERSIONS)
    for version in blocks.DUAL_RAIL:
        assert results[version]["nsd_e_ratio"] == pytest.approx(
            blocks.bound(results[version], "nsd_e_pct") / results["baseline"]["nsd_e_pct"])
    assert "nsd_e_ratio" not in results["baseline"]
    # the tight run holds the settling pair, two counted pairs and the pair after them, at its own settings
    tight = [call for call in calls if call[1] == "tight"]
    assert {call[2] for call in tight} == {4}
    assert {(call[0], call[3], call[4]) for call in tight} == {(v, *blocks.SETTINGS[v][1]) for v in blocks.VERSIONS}


def test_a_version_that_decodes_wrong_gives_no_figure_and_fails(monkeypatch, tmp_path):
    special = {("sabl", "normal"): made_up(SPREADS["sabl"], failures=["transition 2 (0, 2): p1 is 1, the model gives 0"])}
    results, failures, _ = run_corner(monkeypatch, tmp_path, special)
    assert "sabl" not in results and "spgal" in results and "cpo_spgal" in results
    assert failures == {"sabl": ["normal run, transition 2 (0, 2): p1 is 1, the model gives 0"]}


@pytest.mark.parametrize("agreement, fails", [(0.1, False), (0.1001, True)])
def test_integrator_agreement_just_past_its_limit_fails(monkeypatch, tmp_path, agreement, fails):
    special = {("spgal", "tight"): made_up([e * 1.01 for e in SPREADS["spgal"][:2]], agreement=agreement)}
    results, failures, _ = run_corner(monkeypatch, tmp_path, special)
    assert ("spgal" in failures) == fails and ("spgal" in results) != fails
    if fails:
        assert "tight run, the integrators and the trapezoids differ by 0.100%" in failures["spgal"][0]


def test_a_baseline_that_fails_leaves_the_ratios_out(monkeypatch, tmp_path):
    special = {("baseline", "normal"): made_up(SPREADS["baseline"], failures=["transition 1 (3, 5): p0 is at 0.600 V"])}
    results, failures, _ = run_corner(monkeypatch, tmp_path, special)
    assert list(failures) == ["baseline"]
    assert all("nsd_e_ratio" not in figures for figures in results.values())


def test_an_unresolved_baseline_fails_every_ratio(monkeypatch, tmp_path):
    # a baseline flat to 0.1% cannot stand ten times above a floor of the same order
    special = {("baseline", "normal"): made_up([100.0, 100.1, 99.9, 100.05]),
               ("baseline", "tight"): made_up([101.0, 101.3, 100.9])}
    results, failures, _ = run_corner(monkeypatch, tmp_path, special)
    assert set(failures) == set(blocks.DUAL_RAIL)
    assert all("baseline's NSD_E is not resolved" in found[0] for found in failures.values())


def test_only_resolved_spreads_and_the_ratios_are_printed():
    results = {"baseline": {"nsd_e_pct": 5.0, "nsd_e_floor_pct": 0.1, "ned_pct": 1.0, "ned_floor_pct": 0.2,
                            "mean_energy_fj": 500.0},
               "spgal": {"nsd_e_pct": 0.5, "nsd_e_floor_pct": 0.1, "nsd_e_ratio": 0.2, "mean_energy_fj": 300.0}}
    lines = blocks.printed(results)
    assert "baseline_nsd_e_pct = 5" in lines and "baseline_mean_energy_fj = 500" in lines
    assert not any(line.startswith(("baseline_ned_pct", "spgal_nsd_e_pct")) for line in lines)
    assert "nsd_e_ratio_spgal = 0.2" in lines and "spgal_nsd_e_floor_pct = 0.1" in lines


def test_the_bench_needs_signoff_and_every_netlist(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockStudyError, match="not run by signoff"):
        blocks.bench()
    (tmp_path / "gf16_mul.spice").write_text("")
    (tmp_path / "gf16_mul_spgal.spice").write_text("")
    with pytest.raises(BlockStudyError, match="gf16_mul_cpo_spgal.spice"):
        blocks.netlists_beside(tmp_path / "gf16_mul.spice")


# hand check with a capacitor on the baseline's p0
def test_p0_rises_where_the_product_before_has_bit_0_and_the_one_before_that_has_not():
    # products 1, 2, 3, 1, 2, 3, so bit 0 goes 1, 0, 1, 1, 0, 1
    pairs = [(1, 1), (1, 2), (3, 1), (1, 1), (2, 1), (1, 3)]
    assert blocks.raises_p0(pairs) == {2: False, 3: True, 4: False}
    # products 2, 1, 2, 2, 1, 1
    pairs = [(2, 1), (1, 1), (1, 2), (2, 1), (1, 1), (1, 1)]
    assert blocks.raises_p0(pairs) == {2: True, 3: False, 4: False}


def loaded_runs(deltas, pairs):
    bare = [{"energy": 600e-15} for _ in range(len(pairs) - 2)]
    return bare, [{"energy": 600e-15 + delta} for delta in deltas]


PAIRS_CHECK = [(2, 1), (1, 1), (1, 2), (2, 1), (1, 1), (1, 1)]    # p0 rises in transition 2 only
SWING = 20e-15 * 1.2 ** 2


@pytest.mark.parametrize("share, fails", [(0.0499, False), (0.0501, True), (-0.0499, False), (-0.0501, True)])
def test_a_rising_transition_must_draw_c_v_squared_within_five_percent(share, fails):
    bare, loaded = loaded_runs([0.0, SWING * (1 + share), 0.0, 0.0], PAIRS_CHECK)
    rows, failures = blocks.load_check(bare, loaded, PAIRS_CHECK, 1.2)
    assert [(t, rises) for t, rises, _, _ in rows] == [(2, True), (3, False), (4, False)]
    assert bool(failures) == fails and (not fails or failures[0].startswith("transition 2:"))


@pytest.mark.parametrize("share, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_a_transition_that_does_not_raise_p0_must_stay_within_five_percent_of_c_v_squared(share, fails):
    bare, loaded = loaded_runs([0.0, SWING, SWING * share, 0.0], PAIRS_CHECK)
    _, failures = blocks.load_check(bare, loaded, PAIRS_CHECK, 1.2)
    assert bool(failures) == fails and (not fails or failures[0].startswith("transition 3:"))


def test_runs_of_other_lengths_fail():
    bare, loaded = loaded_runs([0.0, SWING, 0.0, 0.0], PAIRS_CHECK)
    with pytest.raises(BlockStudyError, match="transitions"):
        blocks.load_check(bare, loaded[:-1], PAIRS_CHECK, 1.2)


def test_the_deck_carries_the_added_capacitor(tmp_path):
    netlist = baseline_netlist(tmp_path)
    run = blocks.stimulus("baseline", PAIRS, VDD)
    run.loads = {"p0": 20e-15}
    assert "CLOAD_p0 p0 0 2e-14" in blocks.deck(run, "h.spice", netlist, VDD, 1e-5, 1000).splitlines()


def test_the_netlists_are_named_by_absolute_paths(tmp_path, monkeypatch):
    for name in blocks.VERSIONS.values():
        (tmp_path / f"{name}.spice").write_text("")
    monkeypatch.chdir(tmp_path.parent)
    found = blocks.netlists_beside(Path(tmp_path.name) / "gf16_mul.spice")
    assert all(path.is_absolute() and path.is_file() for path in found.values())


def test_the_bench_takes_its_own_cell_from_signoff_and_the_others_from_signoff_extract(monkeypatch, tmp_path):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    for name in blocks.VERSIONS.values():
        (extracted / f"{name}.spice").write_text("")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "cells.spice").write_text("")
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_DIR", "run"), ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_CORNER", "typ_1p20V_25C"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_NETLIST", "run/cells.spice")):
        monkeypatch.setenv(name, value)
    seen = {}

    def corner_study(pairs, corner, header, netlists, folder):
        seen.update(netlists)
        return {}, {}
    monkeypatch.setattr(blocks, "corner_study", corner_study)
    blocks.bench()
    assert seen["baseline"] == (tmp_path / "run" / "cells.spice").resolve()
    assert seen["spgal"] == (extracted / "gf16_mul_spgal.spice").resolve()
    assert all(path.is_absolute() for path in seen.values())
