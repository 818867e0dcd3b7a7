"""The batch decks that run the table points of one arc in one ngspice process."""

from pathlib import Path

import pytest

from quflat.models import characterise as ch
from quflat.models.characterise import CharacteriseError, Run

CASES = Path(__file__).resolve().parent / "cases" / "batch"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def data_arc(timing):
    return next(arc for arc in timing.arcs if arc.kind == "data" and (arc.related, arc.output) == ("A", "Y"))


def table(arc):
    return [((i, j), slew, load) for i, slew in enumerate(ch.TEMPLATES[arc.kind]) for j, load in enumerate(ch.LOADS)]


def control(text):
    return text[text.index(".control"):].splitlines()


# the second simulation: every point of a batch against a deck of its own
@pytest.mark.parametrize("kind", ["data", "clock"])
def test_a_batch_gives_each_point_the_wave_of_a_deck_of_its_own(tmp_path, kind):
    timing = ch.sabl_and2()
    arc = data_arc(timing) if kind == "data" else next(arc for arc in timing.arcs if arc.kind == "clock")
    netlist = CASES / "sabl_and2.spice"
    runs = [run for _, slew, load in table(arc) for run in ch.PLANS[kind](timing, arc, CORNER, slew, load)[0]]
    batched = ch.run_batch(tmp_path / "batch", ch.batch_deck(timing, CORNER, netlist, runs, "batch"), runs)
    for number, run in enumerate(runs):
        alone = ch.run_deck(tmp_path / f"run{number}", ch.deck(timing, CORNER, netlist, run.levels, run.loads,
                                                               run.stop, run.probes, "alone", step=run.step),
                            run.probes)
        assert batched[number] == alone, f"run {number}"


def test_an_arc_table_measures_every_point_of_its_batch(tmp_path):
    timing = ch.sabl_and2()
    arc = data_arc(timing)
    found = ch.arc_table(timing, arc, CORNER, CASES / "sabl_and2.spice", table(arc), tmp_path / "arc")
    assert list(found) == [key for key, _, _ in table(arc)]
    # the two inverters delay more with more load and with a slower ramp
    for i in range(3):
        assert found[(i, 0)]["cell_rise"] < found[(i, 1)]["cell_rise"] < found[(i, 2)]["cell_rise"]
        assert found[(i, 0)]["rise_transition"] < found[(i, 2)]["rise_transition"]
    for j in range(3):
        assert found[(0, j)]["cell_rise"] < found[(2, j)]["cell_rise"]


# the deck
def test_a_batch_alters_only_what_changes_from_the_run_before(tmp_path):
    timing = ch.sabl_and2()
    arc = data_arc(timing)
    points = [((0, 0), 0.02, 0.001), ((0, 1), 0.02, 0.004), ((1, 1), 0.08, 0.004), ((0, 0), 0.02, 0.001)]
    runs = [ch.PLANS["data"](timing, arc, CORNER, slew, load)[0][0] for _, slew, load in points]
    lines = control(ch.batch_deck(timing, CORNER, tmp_path / "cell.spice", runs, "title"))
    assert lines[4:7] == ["tran 10p 44.0333n 0 10p", "wrdata wave0.txt v(A) v(Y)", "destroy all"]
    assert lines[7] == "alter CY 0.004p"
    # A falls 0.2 ns after CLK begins to fall at 0.5 ns and rises 1.5 ns after CLK begins to rise at 40.5 ns
    assert lines[11] == "alter @VA[pwl] = [ 0 1.2000 0.7000n 1.2000 0.8333n 0 42.0000n 0 42.1333n 1.2000 ]"
    assert lines[12] == "tran 10p 44.1333n 0 10p"
    # back to the first point: the ramp and the load are set again
    assert lines[15:18] == ["alter @VA[pwl] = [ 0 1.2000 0.7000n 1.2000 0.7333n 0 42.0000n 0 42.0333n 1.2000 ]",
                            "alter CY 0.001p", "tran 10p 44.0333n 0 10p"]
    assert [line for line in lines if line.startswith("wrdata")] == [f"wrdata wave{n}.txt v(A) v(Y)" for n in range(4)]
    assert lines[-2:] == [".endc", ".end"]


def test_a_batch_keeps_each_runs_step():
    timing = ch.spgal_and2()
    arc = next(arc for arc in timing.arcs if arc.kind == "edge")
    runs = ch.PLANS["edge"](timing, arc, CORNER, 12.0, 0.004)[0] + ch.PLANS["edge"](timing, arc, CORNER, 12.6, 0.004)[0]
    trans = [line for line in control(ch.batch_deck(timing, CORNER, "cell.spice", runs, "t")) if line.startswith("tran")]
    assert trans == [f"tran 20p {ch.EDGE_START + 12.0 / ch.RAMP + ch.TAILS['edge']:.4f}n 0 20p",
                     f"tran 20p {ch.EDGE_START + 12.6 / ch.RAMP + ch.TAILS['edge']:.4f}n 0 20p"]


def flat_runs(timing, first, second):
    base = {pin: 0 for pin in timing.inputs}
    return [Run({**base, **first}, {"Y": 0.004, "Y_N": 0}, 3.0, ["v(Y)"]),
            Run({**base, **second}, {"Y": 0.004, "Y_N": 0}, 3.0, ["v(Y)"])]


@pytest.mark.parametrize("first, second", [({"B": 0}, {"B": 1}), ({"B": 1}, {"B": 0}),
                                           ({"B": 0}, {"B": "PWL(0 0 1n 1.2)"}),
                                           ({"B": "PWL(0 0 1n 1.2)"}, {"B": 0})])
def test_a_dc_level_that_changes_between_runs_fails(first, second):
    timing = ch.sabl_and2()
    with pytest.raises(CharacteriseError, match="B is .* in run 0 and .* in run 1"):
        ch.batch_deck(timing, CORNER, "cell.spice", flat_runs(timing, first, second), "t")


def test_an_equal_dc_level_in_every_run_passes():
    timing = ch.sabl_and2()
    text = ch.batch_deck(timing, CORNER, "cell.spice", flat_runs(timing, {"B": 1}, {"B": 1}), "t")
    assert "VB B 0 1.2000" in text.splitlines()
    assert not [line for line in control(text) if line.startswith("alter")]


@pytest.mark.parametrize("garbled", ["PULSE(0 1.2 1n 10p 10p 1n 2n)", "PWL()", "PWL(0 0 1n 1.2"])
def test_a_changing_source_that_is_not_a_whole_pwl_fails(garbled):
    timing = ch.sabl_and2()
    with pytest.raises(CharacteriseError, match="only a PWL source"):
        ch.batch_deck(timing, CORNER, "cell.spice", flat_runs(timing, {"B": "PWL(0 0 1n 1.2)"}, {"B": garbled}), "t")


@pytest.mark.parametrize("loads", [{"Y": 0.004, "Y_N": 0.004}, {"Y": 0, "Y_N": 0}, {"Y": 0, "Y_N": 0.004}])
def test_a_run_that_loads_other_outputs_fails(loads):
    timing = ch.sabl_and2()
    first, second = flat_runs(timing, {}, {})
    second.loads = loads
    with pytest.raises(CharacteriseError, match="run 1 loads"):
        ch.batch_deck(timing, CORNER, "cell.spice", [first, second], "t")


def test_a_batch_without_runs_fails():
    with pytest.raises(CharacteriseError, match="without runs"):
        ch.batch_deck(ch.sabl_and2(), CORNER, "cell.spice", [], "t")


# its run
def fake_ngspice(status, printed, waves):
    """spice.run stand-in that writes the named wave files into the run folder."""
    def run(folder, text):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for name, body in waves.items():
            (Path(folder) / name).write_text(body)
        return status, printed
    return run


WAVE = "time v(Y)\n0 0\n1e-9 1.2\n"


def test_a_batch_reads_every_runs_wave(monkeypatch, tmp_path):
    timing = ch.sabl_and2()
    runs = flat_runs(timing, {}, {})
    monkeypatch.setattr(ch.spice, "run", fake_ngspice(0, "", {"wave0.txt": WAVE, "wave1.txt": "time v(Y)\n0 0\n1e-9 0.6\n"}))
    waves = ch.run_batch(tmp_path / "b", "deck", runs)
    assert [wave["v(Y)"][-1] for wave in waves] == [1.2, 0.6]


@pytest.mark.parametrize("files", [{"wave0.txt": WAVE}, {"wave1.txt": WAVE},
                                   {"wave0.txt": WAVE, "wave1.txt": "time v(Y)\n0 0\n1e-9 x\n"},
                                   {"wave0.txt": WAVE, "wave1.txt": "time v(Y_N)\n0 0\n1e-9 0\n"}])
def test_a_missing_or_garbled_wave_of_any_run_fails(monkeypatch, tmp_path, files):
    timing = ch.sabl_and2()
    monkeypatch.setattr(ch.spice, "run", fake_ngspice(0, "", files))
    with pytest.raises(ch.measure.MeasureError):
        ch.run_batch(tmp_path / "b", "deck", flat_runs(timing, {}, {}))


@pytest.mark.parametrize("status, printed", [(1, ""), (0, "Error: unknown parameter pwl\n")])
def test_a_failed_batch_names_its_folder(monkeypatch, tmp_path, status, printed):
    timing = ch.sabl_and2()
    monkeypatch.setattr(ch.spice, "run", fake_ngspice(status, printed, {"wave0.txt": WAVE, "wave1.txt": WAVE}))
    with pytest.raises(CharacteriseError, match="ngspice failed") as error:
        ch.run_batch(tmp_path / "b", "deck", flat_runs(timing, {}, {}))
    assert str(tmp_path / "b") in str(error.value)


def test_a_point_that_cannot_be_measured_names_its_folder_and_point(monkeypatch, tmp_path):
    timing = ch.sabl_and2()
    arc = data_arc(timing)

    def flat(folder, text, runs):
        return [{"time": [0.0, 1e-8], **{name: [0.0, 0.0] for name in run.probes}} for run in runs]
    monkeypatch.setattr(ch, "run_batch", flat)
    with pytest.raises(CharacteriseError, match="no rising crossing") as error:
        ch.arc_table(timing, arc, CORNER, "cell.spice", [((2, 1), 0.3, 0.004)], tmp_path / "arc5")
    assert f"{tmp_path / 'arc5'}, point 2_1:" in str(error.value)
