import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from quflat.models import spice
from quflat.study.spread import SpreadError, energy, figures, main, memory, ncd, ned, nsd, peak_current, read_wave

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
WRDATA = "set num_threads=1\nset wr_singlescale\nset wr_vecnames"


def write_wave(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_windows(path, supplies, transitions, extra=None):
    path.write_text(json.dumps({"supplies": supplies, "extra": extra or {}, "transitions": [
        {"before": before, "after": after, "start": start, "end": end} for before, after, start, end in transitions]}))


def trapezoid(delay_ns, periods):
    """PWL text of a power clock: 20 ns rise, 20 ns high, 20 ns fall, 20 ns low, from delay_ns."""
    points = [] if delay_ns == 0 else ["0 0"]
    for period in range(periods):
        start = delay_ns + 80 * period
        points += [f"{start}n 0", f"{start + 20}n {VDD}", f"{start + 40}n {VDD}", f"{start + 60}n 0"]
    return f"PWL({' '.join(points)})"


def ramp_charge(resistance, capacitance, ramp):
    """Energy that a supply ramping from 0 to VDD over `ramp` gives an RC load until it has settled.

    The capacitor takes C V^2 / 2, the resistor loses R C^2 s^2 (T - 2 tau (1 - e) + tau/2 (1 - e^2)) on
    the ramp (s the slope, e = exp(-T / tau)) and then C lag^2 / 2 while the lag tau s (1 - e) settles.
    The fall gives back the stored energy less the same two losses."""
    tau = resistance * capacitance
    slope = VDD / ramp
    decay = math.exp(-ramp / tau)
    ramp_loss = resistance * capacitance ** 2 * slope ** 2 * (ramp - 2 * tau * (1 - decay) + tau / 2 * (1 - decay ** 2))
    lag = tau * slope * (1 - decay)
    return capacitance * VDD ** 2 / 2, ramp_loss + capacitance * lag ** 2 / 2


# four figures
@pytest.mark.parametrize("energies", [[3e-15, 1e-15, 2e-15], [1e-15, 2e-15, 3e-15]])
def test_ned_of_unequal_energies_in_either_order(energies):
    assert ned(energies) == pytest.approx((3 - 1) / 3 * 100, rel=1e-12)


@pytest.mark.parametrize("currents", [[40e-6, 10e-6, 25e-6], [10e-6, 25e-6, 40e-6]])
def test_ncd_of_unequal_peak_currents_in_either_order(currents):
    assert ncd(currents) == pytest.approx((40 - 10) / 40 * 100, rel=1e-12)


def test_nsd_takes_sigma_over_n():
    # 1, 2, 3, 4: mean 2.5, squared deviations sum to 5, sigma = sqrt(5 / 4)
    assert nsd([1e-15, 2e-15, 3e-15, 4e-15]) == pytest.approx(math.sqrt(1.25) / 2.5 * 100, rel=1e-12)


def test_single_transition_has_no_spread():
    assert ned([5e-15]) == 0
    assert ncd([30e-6]) == 0
    assert nsd([5e-15]) == 0
    assert memory([("01", "11", 5e-15)]) == 0


@pytest.mark.parametrize("values", [[0.0, 0.0], [-1e-15, -2e-15]], ids=["zero", "negative"])
@pytest.mark.parametrize("figure", [ned, ncd, nsd, lambda values: memory([("00", "11", value) for value in values])],
                         ids=["ned", "ncd", "nsd", "memory"])
def test_largest_value_zero_or_negative_stops(figure, values):
    with pytest.raises(SpreadError):
        figure(values)


# memory
@pytest.mark.parametrize("into_01", [(9e-15, 3e-15), (3e-15, 9e-15)], ids=["largest first", "largest last"])
def test_memory_compares_transitions_into_the_same_state(into_01):
    # into 01: 9 and 3 differ by 6, into 10: 5 and 7 by 2; mean of all four is 6
    rows = [("00", "01", into_01[0]), ("11", "10", 5e-15), ("10", "01", into_01[1]), ("01", "10", 7e-15)]
    assert memory(rows) == pytest.approx(6 / 6 * 100, rel=1e-12)


# energy and peak of one window
def test_energy_and_peak_of_a_current_ramp_between_points():
    # PC1 holds 1.2 V and delivers a current ramping by 1 uA per ns; PC2 holds 0.6 V and takes back
    # 0.5 uA. From 2.5 to 7.5 ns: 1.2 V x 1 uA/ns x (7.5^2 - 2.5^2) / 2 ns^2 = 30 fJ, less 0.3 uW x 5 ns.
    # The current peaks at the interpolated end: 7.5 uA + 0.5 uA.
    rows = [(k * 1e-9, VDD, -k * 1e-6, 0.6, 0.5e-6) for k in range(11)]
    wave = dict(zip(["time", "v(pc1)", "i(vpc1)", "v(pc2)", "i(vpc2)"], map(list, zip(*rows))))
    supplies = {"PC1": ("v(pc1)", "i(vpc1)"), "PC2": ("v(pc2)", "i(vpc2)")}
    assert energy(wave, supplies, 2.5e-9, 7.5e-9) * 1e15 == pytest.approx(30 - 1.5, rel=1e-9)
    assert peak_current(wave, supplies, 2.5e-9, 7.5e-9) * 1e6 == pytest.approx(7.5 + 0.5, rel=1e-9)


# readers and windows
@pytest.fixture
def run_folder(tmp_path):
    """Four 10 ns windows on PC1, one triangle of current each, and a steady 1 uA on DIS1.

    PC1's current is zero at every window edge and peaks at 2, 4, 3 and 1 uA in the middle, where PC1
    is at 1.0, 1.2, 0.8 and 1.0 V, so the trapezoids give v x I x 10 ns / 2 = 10, 24, 12 and 5 fJ.
    DIS1 at 1 V adds 10 fJ to each window."""
    rows = [(0.0, 1.0, 0.0, 1.0, -1e-6)]
    for number, (volts, microamps) in enumerate([(1.0, 2), (1.2, 4), (0.8, 3), (1.0, 1)]):
        rows += [((10 * number + 5) * 1e-9, volts, -microamps * 1e-6, 1.0, -1e-6),
                 ((10 * number + 10) * 1e-9, 1.0, 0.0, 1.0, -1e-6)]
    write_wave(tmp_path / "wave.txt", ["time", "v(pc1)", "i(vpc1)", "v(dis1)", "i(vdis1)"], rows)
    transitions = [("00", "01", 0, 10e-9), ("01", "11", 10e-9, 20e-9), ("11", "10", 20e-9, 30e-9), ("10", "01", 30e-9, 40e-9)]
    write_windows(tmp_path / "windows.json", {"PC1": ["V(PC1)", "I(VPC1)"]}, transitions,
                  extra={"DIS1": ["v(dis1)", "i(vdis1)"]})
    return tmp_path


def test_figures_of_a_run_folder(run_folder):
    result = figures(run_folder)

    energies = [10, 24, 12, 5]
    mean = 12.75
    sigma = math.sqrt((2.75 ** 2 + 11.25 ** 2 + 0.75 ** 2 + 7.75 ** 2) / 4)
    assert [item["energy_j"] * 1e15 for item in result["transitions"]] == pytest.approx(energies, rel=1e-9)
    assert [item["peak_a"] * 1e6 for item in result["transitions"]] == pytest.approx([2, 4, 3, 1], rel=1e-9)
    assert result["ned_pct"] == pytest.approx((24 - 5) / 24 * 100, rel=1e-9)
    assert result["ncd_pct"] == pytest.approx((4 - 1) / 4 * 100, rel=1e-9)
    assert result["nsd_e_pct"] == pytest.approx(sigma / mean * 100, rel=1e-9)
    assert result["nsd_i_pct"] == pytest.approx(math.sqrt(1.25) / 2.5 * 100, rel=1e-9)
    assert result["mean_energy_fj"] == pytest.approx(mean, rel=1e-9)
    assert result["mean_peak_ua"] == pytest.approx(2.5, rel=1e-9)

    # DIS1 shifts every energy by 10 fJ and leaves sigma alone
    assert result["extra_energy_fj"] == pytest.approx(10, rel=1e-9)
    assert result["ned_with_extra_pct"] == pytest.approx((34 - 15) / 34 * 100, rel=1e-9)
    assert result["nsd_e_with_extra_pct"] == pytest.approx(sigma / (mean + 10) * 100, rel=1e-9)

    # into 01: 10 and 5 fJ, 2 and 1 uA
    assert result["energy_by_state_fj"] == pytest.approx({"01": 7.5, "11": 24, "10": 12}, rel=1e-9)
    assert result["memory_energy_pct"] == pytest.approx(5 / mean * 100, rel=1e-9)
    assert result["memory_current_pct"] == pytest.approx(1 / 2.5 * 100, rel=1e-9)


def test_command_line_prints_the_figures(run_folder):
    result = subprocess.run([sys.executable, "-m", "quflat.study.spread", str(run_folder)], capture_output=True, text=True,
                            cwd=run_folder, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["ned_pct"]) == pytest.approx((24 - 5) / 24 * 100, rel=1e-5)
    assert float(lines["energy_fj[01]"]) == pytest.approx(7.5, rel=1e-5)


def test_command_line_fails_on_a_folder_without_files(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "wave.txt" in capsys.readouterr().err


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, where", [
    (lambda folder: (folder / "wave.txt").unlink(), "wave.txt"),
    (lambda folder: (folder / "wave.txt").write_text(""), "wave.txt"),
    (lambda folder: replace_line(folder / "wave.txt", 3, "1.0e-08 1.0 0.0 1.0"), "wave.txt line 4"),
    (lambda folder: replace_line(folder / "wave.txt", 3, "1.0e-08 1.0 0.0 1.0 -1.0e-0x6"), "wave.txt line 4"),
    (lambda folder: replace_line(folder / "wave.txt", 3, "1.0e-08 1.0 nan 1.0 -1.0e-06"), "wave.txt line 4"),
    (lambda folder: replace_line(folder / "wave.txt", 3, "4.0e-09 1.0 0.0 1.0 -1.0e-06"), "wave.txt line 4"),
    (lambda folder: replace_line(folder / "wave.txt", 0, "time v(pc1) i(vpc2) v(dis1) i(vdis1)"), "i(vpc1)"),
    (lambda folder: replace_line(folder / "wave.txt", 0, "0.0 1.0 0.0 1.0 -1.0e-06"), "wave.txt: the first line"),
    (lambda folder: (folder / "windows.json").unlink(), "windows.json"),
    (lambda folder: (folder / "windows.json").write_text('{"supplies": '), "windows.json"),
    (lambda folder: write_windows(folder / "windows.json", {"PC1": ["v(pc1)", "i(vpc1)"]},
                                  [("00", "01", 0, 10e-9), ("01", "11", 30e-9, 40.5e-9)]), "window 1"),
    (lambda folder: write_windows(folder / "windows.json", {"PC1": ["v(pc1)", "i(vpc1)"]},
                                  [("00", "01", -1e-9, 10e-9)]), "window 0"),
    (lambda folder: write_windows(folder / "windows.json", {"PC1": ["v(pc1)", "i(vpc1)"]},
                                  [("00", "01", 10e-9, 0)]), "window 0"),
    (lambda folder: write_windows(folder / "windows.json", {}, [("00", "01", 0, 10e-9)]), "windows.json: supplies"),
], ids=["missing wave", "empty wave", "short line", "garbled number", "nan", "time falls", "missing column",
        "column names missing", "missing windows", "broken json", "window past the end", "window before the start",
        "window ends before it starts", "no supplies"])
def test_bad_input_stops_naming_the_file_or_window(run_folder, damage, where):
    damage(run_folder)
    with pytest.raises(SpreadError, match=where.replace("(", r"\(").replace(")", r"\)")):
        figures(run_folder)


# ngspice references
def test_identical_loads_charged_in_turn_have_no_spread(tmp_path):
    # two equal RC loads, each taken through one 80 ns power clock cycle in its own window
    resistance, capacitance = 20e3, 10e-15
    deck = "\n".join([
        "* two equal RC loads charged in turn",
        f"VPC1 pc1 0 {trapezoid(0, 1)}",
        f"VPC2 pc2 0 {trapezoid(80, 1)}",
        f"R1 pc1 y1 {resistance}",
        f"C1 y1 0 {capacitance}",
        f"R2 pc2 y2 {resistance}",
        f"C2 y2 0 {capacitance}",
        ".control", WRDATA, "tran 0.05n 160n", "wrdata wave.txt v(pc1) i(vpc1) v(pc2) i(vpc2)", ".endc", ".end", ""])
    folder = tmp_path / "run"
    code, output = spice.run(folder, deck)
    assert code == 0, output
    write_windows(folder / "windows.json", {"PC1": ["v(pc1)", "i(vpc1)"], "PC2": ["v(pc2)", "i(vpc2)"]},
                  [("00", "01", 0, 80e-9), ("01", "10", 80e-9, 160e-9)])

    result = figures(folder)
    assert result["ned_pct"] < 1e-3

    stored, loss = ramp_charge(resistance, capacitance, 20e-9)
    for item in result["transitions"]:
        assert item["energy_j"] * 1e15 == pytest.approx(2 * loss * 1e15, rel=0.01)
    supplies = {"PC1": ("v(pc1)", "i(vpc1)")}
    assert energy(read_wave(folder / "wave.txt"), supplies, 0, 40e-9) * 1e15 == pytest.approx((stored + loss) * 1e15, rel=1e-3)


def test_two_stage_chain_windows_add_up_to_the_whole_run(tmp_path):
    # stage 1 follows stage 0 by a quarter and the two outputs are tied by 1 Mohm, so energy crosses
    periods = 3
    deck = "\n".join([
        "* two-stage RC chain on two power clock phases",
        f"VPC0 pc0 0 {trapezoid(0, periods)}",
        f"VPC1 pc1 0 {trapezoid(20, periods)}",
        "R0 pc0 y0 20k",
        "C0 y0 0 10f",
        "R1 pc1 y1 30k",
        "C1 y1 0 15f",
        "RT y0 y1 1meg",
        ".control", WRDATA, f"tran 0.1n {20 + 80 * periods}n", "wrdata wave.txt v(pc0) i(vpc0) v(pc1) i(vpc1)",
        ".endc", ".end", ""])
    folder = tmp_path / "run"
    code, output = spice.run(folder, deck)
    assert code == 0, output
    wave = read_wave(folder / "wave.txt")

    stage0 = {"PC0": ("v(pc0)", "i(vpc0)")}
    stage1 = {"PC1": ("v(pc1)", "i(vpc1)")}
    parts = [energy(wave, stage0, 80 * period * 1e-9, 80 * (period + 1) * 1e-9) for period in range(periods)]
    parts += [energy(wave, stage1, (20 + 80 * period) * 1e-9, (20 + 80 * (period + 1)) * 1e-9) for period in range(periods)]
    whole = energy(wave, {**stage0, **stage1}, 0, (20 + 80 * periods) * 1e-9)
    assert sum(parts) * 1e15 == pytest.approx(whole * 1e15, rel=1e-3)
