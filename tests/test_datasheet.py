import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from quflat.study import datasheet, study
from quflat.study.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["typ", "slow"]


@pytest.fixture(scope="module")
def views():
    library = datasheet.parse_liberty(CASES / "small_typ.lib")
    return {name: datasheet.cell_view(library, name) for name in ("and_case", "xor_case")}


def tree(tmp_path, lef_cells=("and_case",)):
    """A project tree with the small Liberty at both corners and the LEF of the given cells."""
    (tmp_path / "lib").mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / "small_typ.lib", tmp_path / "lib" / f"small_{corner}.lib")
    for cell in lef_cells:
        (tmp_path / "cells" / cell).mkdir(parents=True)
        text = (CASES / "and_case.lef").read_text().replace("and_case", cell)
        (tmp_path / "cells" / cell / f"{cell}.lef").write_text(text)
    return datasheet.Sources(tmp_path, CORNERS)


# middle point
def test_middle_point_is_the_centre_of_a_square_table(views):
    rise = views["and_case"].arcs[0].tables["cell_rise"]
    assert rise == (0.555, 0.2, 0.002)


def test_middle_point_of_a_wide_table_is_not_its_largest_value(views):
    # three transitions by five loads: the middle is row 1, column 2, while the largest sits in row 0
    fall = views["and_case"].arcs[0].tables["cell_fall"]
    assert fall == (0.13, 2.0, 0.003)


def test_a_table_that_does_not_fit_its_template_fails():
    with pytest.raises(DatasheetError, match="template"):
        datasheet.middle([[1, 2, 3], [4, 5, 6]], [1, 2, 3], [1, 2, 3], "case")


def test_constraints_are_read_with_their_related_pin(views):
    assert views["and_case"].constraints == [("A", "CLK", "setup_rising", {"rise": 0.1234})]


# functions
def test_truth_table_of_an_and(views):
    true, outputs, rows = datasheet.truth_table(views["and_case"])
    assert (true, outputs) == (["A", "B"], ["Y", "Y_N"])
    assert rows == [((0, 0), (0, 1)), ((0, 1), (0, 1)), ((1, 0), (0, 1)), ((1, 1), (1, 0))]


def test_truth_table_of_an_xor_behind_cleared_flip_flops(views):
    true, outputs, rows = datasheet.truth_table(views["xor_case"])
    assert (true, outputs) == (["A", "B"], ["Y", "Y_N"])
    assert rows == [((0, 0), (0, 1)), ((0, 1), (1, 0)), ((1, 0), (1, 0)), ((1, 1), (0, 1))]
    _, functions = datasheet.data_functions(views["xor_case"])
    assert datasheet.function_text(functions["Y"]) == "(A & !B) | (!A & B)"


def test_outputs_that_agree_fail(views):
    view = views["and_case"]
    broken = datasheet.View(view.name, view.area, view.inputs, {"Y": "CLK&A&B", "Y_N": "CLK&A"},
                            view.clocks, view.flops, view.arcs, view.constraints)
    with pytest.raises(DatasheetError, match="agree"):
        datasheet.truth_table(broken)


# built or not
def test_a_cell_with_both_views_is_built_and_one_with_neither_is_not(tmp_path):
    sources = tree(tmp_path)
    assert sources.built("and_case")
    assert not sources.built("sabl_xor3")


def test_a_liberty_cell_without_its_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no LEF"):
        tree(tmp_path).built("xor_case")


def test_a_lef_without_its_liberty_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no Liberty cell"):
        tree(tmp_path, ("and_case", "lonely")).built("lonely")


def test_a_missing_macro_fails():
    with pytest.raises(DatasheetError, match="no complete MACRO"):
        datasheet.read_macro(CASES / "and_case.lef", "sg13g2_and2_1")
    macro = datasheet.read_macro(CASES / "and_case.lef", "and_case")
    assert macro.pins == {"A": ("INPUT", ["Metal1"]), "Y": ("OUTPUT", ["Metal1", "Metal2"])}
    assert macro.area == pytest.approx(2.4 * 3.78)


# results file
@pytest.fixture
def results(tmp_path, views):
    view = views["and_case"]
    rows = [("and_case", corner, name, "n/a" if name in datasheet.OPTIONAL else "1.5")
            for corner in CORNERS for name in datasheet.required_figures(view)]
    path = datasheet.write_results(rows, tmp_path / "cell_study.csv", tmp_path / "run", "PASS", "abc1234")
    expected = {("and_case", corner): datasheet.required_figures(view) for corner in CORNERS}
    return path, expected


def test_results_file_reads_back(results):
    path, expected = results
    provenance, found = datasheet.read_results(path)
    datasheet.check_results(found, expected, path)
    assert provenance[1:] == ("PASS", "abc1234")
    assert found[("and_case", "slow")]["b_pair_pct"] == 1.5
    assert found[("and_case", "slow")]["memory_delay_pct"] is None


def test_results_file_without_a_cell_row_fails(results):
    path, expected = results
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if ",y_n_wiring_ff," not in line or ",slow," not in line))
    _, found = datasheet.read_results(path)
    with pytest.raises(DatasheetError, match="lacks y_n_wiring_ff"):
        datasheet.check_results(found, expected, path)
    path.write_text("\n".join(line for line in lines if ",slow," not in line))
    _, found = datasheet.read_results(path)
    with pytest.raises(DatasheetError, match="no rows of and_case at slow"):
        datasheet.check_results(found, expected, path)


@pytest.mark.parametrize("garbled", ["and_case,typ,ned_pct", "and_case,typ,ned_pct,1.5x", "and_case,typ,ned_pct,n/a"])
def test_garbled_results_line_fails(results, garbled):
    path, _ = results
    lines = path.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("and_case,typ,ned_pct,"))
    lines[number] = garbled
    path.write_text("\n".join(lines))
    with pytest.raises(DatasheetError, match=f"line {number + 1}"):
        datasheet.read_results(path)


# noise floor
@pytest.mark.parametrize("name, below", [("ned_pct", "not resolved (floor 0.5000)"),
                                         ("memory_energy_pct", "below floor (0.5000)")])
def test_figure_is_given_from_ten_times_its_floor(name, below):
    floor = name.replace("_pct", "_floor_pct")
    assert study.RESOLVED == 10
    assert datasheet.figure_text({name: 5.001, floor: 0.5}, name) == "5.00 (floor 0.5000)"
    assert datasheet.figure_text({name: 4.999, floor: 0.5}, name) == below


# supply current plot
def test_plot_holds_every_sample_inside_its_axes():
    trace = datasheet.supply_current(CASES / "wave")
    assert trace.currents == pytest.approx([0, 2, -1, 5, 0])
    plot = datasheet.figure(trace, "case")
    axes = plot.axes[0]
    low, high = axes.get_ylim()
    # 5% of the 6 uA span beyond the highest and the lowest sample
    assert (low, high) == pytest.approx((-1.3, 5.3))
    assert axes.get_xlim() == pytest.approx((trace.times[0], trace.times[-1]))
    line = axes.get_lines()[0]
    assert list(line.get_ydata()) == pytest.approx(trace.currents)


def test_a_peak_just_inside_the_thinning_is_kept():
    # 1000 samples over 10 pixel columns: the one high sample in the middle of a column must stay
    xs = [number / 100 for number in range(1000)]
    ys = [0.0] * 1000
    ys[555] = 7.0
    ys[556] = -3.0
    keep = datasheet._thinned(xs, ys, 10)
    assert 555 in keep and 556 in keep and keep == sorted(keep) and len(keep) <= 40


def test_the_svg_names_its_generator_and_run_in_its_first_lines():
    text = datasheet.svg(datasheet.supply_current(CASES / "wave"), "case", "the run in build/case at commit abc1234")
    first = text.splitlines()[:2]
    assert first[0].startswith("<?xml")
    assert first[1] == ("<!-- Generated by `python -m quflat datasheet plots` from the run in build/case at "
                        "commit abc1234; do not edit. -->")
    assert text == datasheet.svg(datasheet.supply_current(CASES / "wave"), "case",
                                 "the run in build/case at commit abc1234"), "the same run gives the same file"


def test_a_flat_trace_fails():
    trace = datasheet.Trace([0.0, 1.0], [2.0, 2.0], [(0.0, 1.0, "0→1")], ["PC1"])
    with pytest.raises(DatasheetError, match="flat trace"):
        datasheet.figure(trace, "case")


def test_a_tree_with_uncommitted_changes_is_refused_unless_told(tmp_path):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "cell.txt").write_text("one\n")
    git("add", "cell.txt")
    git("-c", "user.name=case", "-c", "user.email=case@example.invalid", "commit", "-q", "-m", "case")
    head = datasheet.revision(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7,}", head)
    # the generated pages and plots themselves do not count
    (tmp_path / "doc" / "datasheets").mkdir(parents=True)
    (tmp_path / "doc" / "datasheets" / "cell_study.csv").write_text("# case\n")
    assert datasheet.revision(tmp_path) == head
    (tmp_path / "cell.txt").write_text("two\n")
    with pytest.raises(DatasheetError, match="--dirty"):
        datasheet.revision(tmp_path)
    assert datasheet.revision(tmp_path, dirty=True) == f"{head} + uncommitted changes"


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(DatasheetError, match="git cannot name the commit"):
        datasheet.revision(tmp_path)


def test_plot_without_its_run_folder_names_the_signoff_run(tmp_path):
    with pytest.raises(DatasheetError, match=re.escape("signoff run signoff/quflat.toml")):
        datasheet.supply_current(tmp_path / "normal")


def test_committed_datasheets_are_what_the_generator_writes_from_the_committed_views(tmp_path):
    written = datasheet.write_sheets(datasheet.Sources(), folder=tmp_path)
    committed = sorted(path.name for path in datasheet.SHEETS.glob("*.md"))
    assert sorted(path.name for path in written) == committed
    for path in written:
        assert path.read_text() == (datasheet.SHEETS / path.name).read_text(), path.name


# figures of a signoff run
def test_the_balance_figures_are_read_from_the_study_bench_of_the_run(tmp_path):
    corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
    (tmp_path / "lib").mkdir()
    for corner in corners:
        text = (CASES / "small_typ.lib").read_text().replace("and_case", "spgal_and2")
        (tmp_path / "lib" / f"small_{corner}.lib").write_text(text)
    lef = tmp_path / "cells" / "spgal_and2" / "spgal_and2.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text((CASES / "and_case.lef").read_text().replace("and_case", "spgal_and2"))
    sources = datasheet.Sources(tmp_path, corners)
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {
        "build/lef/spgal_and2.lef": hashlib.sha256(lef.read_bytes()).hexdigest()}}))
    names = datasheet.required_figures(sources.views("spgal_and2")[corners[0]])
    for corner in corners:
        folder = run / "spec" / "study_spgal_and2" / corner
        folder.mkdir(parents=True)
        figures = {name: 1.25 for name in names}
        (folder / "study.json").write_text(json.dumps({"subject": "spgal_and2", "corner": corner, "figures": figures}))
    rows, verdict = datasheet.collect(sources, run)
    assert verdict == "OPEN" and ("spgal_and2", "slow_1p08V_125C", "a_pair_pct", "1.25") in rows
    assert len(rows) == 2 * len(names)

    # a run whose study bench gave no balance fails, with no separate bench to fall back on
    path = run / "spec" / "study_spgal_and2" / "slow_1p08V_125C" / "study.json"
    data = json.loads(path.read_text())
    del data["figures"]["a_pair_pct"]
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="gives no a_pair_pct of spgal_and2 at slow_1p08V_125C"):
        datasheet.collect(sources, run)
