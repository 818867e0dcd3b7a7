import re

import pytest

from quflat.models import characterise, liberty
from quflat.models.characterise import CharacteriseError
from quflat.models.liberty import LibertyError

CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def filled_timing():
    timing = characterise.sabl_and2()
    timing.area = 32.6592
    for pin in timing.inputs:
        timing.results[("typ_1p20V_25C", "cap", pin)] = 0.001
    for number, arc in enumerate(timing.arcs):
        for i in range(len(characterise.SLEWS)):
            for j in range(len(characterise.LOADS)):
                base = (number + 1) * 1e-10 + i * 1e-11 + j * 1e-12
                values = {"cell_rise": base, "rise_transition": base / 2}
                if arc.kind == "clock":
                    values.update(cell_fall=base / 3, fall_transition=base / 4)
                timing.results[("typ_1p20V_25C", "arc", number, i, j)] = values
    return timing


def test_specify_delays_come_from_the_liberty_tables(tmp_path):
    timing = filled_timing()
    path = tmp_path / "quflat.lib"
    path.write_text(liberty.library_text({"sabl_and2": timing}, "typ_1p20V_25C", CORNER))
    entry = liberty.read_tables(path)["sabl_and2"]
    text = liberty.verilog_text("sabl_and2", entry, "quflat.lib")
    middle = (len(characterise.SLEWS) // 2, len(characterise.LOADS) // 2)
    for number, arc in enumerate(timing.arcs):
        values = timing.results[("typ_1p20V_25C", "arc", number) + middle]
        rise = f"{values['cell_rise'] * 1e9:.4f}"
        fall = f"{values.get('cell_fall', values['cell_rise']) * 1e9:.4f}"
        line = [line for line in text.splitlines() if f"({arc.related} => {arc.output}) = ({rise}, {fall})" in line]
        assert line, f"no specify line for arc {number} with ({rise}, {fall})"


def test_rise_and_fall_are_not_swapped(tmp_path):
    timing = filled_timing()
    path = tmp_path / "quflat.lib"
    path.write_text(liberty.library_text({"sabl_and2": timing}, "typ_1p20V_25C", CORNER))
    entry = liberty.read_tables(path)["sabl_and2"]
    output, related, when, tables, timing_type = entry["arcs"][0]
    assert tables["cell_rise"][0][0] > tables["cell_fall"][0][0]


def test_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="known: spgal_and2, cpo_spgal_and2, sabl_and2, sabl_xor2, saff"):
        characterise.characterise(["nokit_cell"])


UNITS = '  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (nothing) {\n" + UNITS + "}\n")
    with pytest.raises(LibertyError, match="no cell"):
        liberty.read_tables(path)


# the reader on broken files
def written(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read(tmp_path / "none.lib")


def test_an_unbalanced_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="unreadable Liberty"):
        liberty.read(written(tmp_path, "library (case) {\n" + UNITS + "  cell (x) {\n}\n"))


@pytest.mark.parametrize("units", ['  time_unit : "1ps";\n  capacitive_load_unit (1, pf);\n',
                                   '  time_unit : "1ns";\n  capacitive_load_unit (1, ff);\n',
                                   '  capacitive_load_unit (1, pf);\n'])
def test_other_units_fail(tmp_path, units):
    with pytest.raises(LibertyError, match="units must be"):
        liberty.read(written(tmp_path, "library (case) {\n" + units + "}\n"))


def test_garbled_table_values_fail(tmp_path):
    text = liberty.library_text({"sabl_and2": filled_timing()}, "typ_1p20V_25C", CORNER)
    first = re.search(r'values \( \\\n\s*"([^"]+)"', text).group(1)
    with pytest.raises(LibertyError, match="garbled numbers"):
        liberty.read_tables(written(tmp_path, text.replace(first, first.replace(",", ", x", 1), 1)))


def test_two_functions_on_one_pin_fail(tmp_path):
    text = liberty.library_text({"sabl_and2": filled_timing()}, "typ_1p20V_25C", CORNER)
    text = text.replace('function : "CLK&A&B";', 'function : "CLK&A&B";\n      function : "CLK&A";', 1)
    with pytest.raises(LibertyError, match="more than one function"):
        liberty.read_tables(written(tmp_path, text))


def test_the_kit_liberty_reads_with_its_functions_capacitances_and_conditions():
    from quflat.block import gf16

    library = liberty.read(gf16.liberty())
    cell = library.get_groups("cell", "sg13g2_a21o_1")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert liberty.string(pins["X"], "function", "X") == "((A1*A2)+B1)"
    assert 0.001 < liberty.number(pins["A1"], "capacitance", "A1") < 0.01
    conditions = {liberty.string(timing, "when", "X") for timing in pins["X"].get_groups("timing")}
    assert conditions - {None}, "the a21o arcs carry when conditions"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.characterise(["sabl_and2"], extracted=tmp_path)


# adiabatic cells and the flip-flop
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
WHEN = {"00": "!A&A_N&!B&B_N", "01": "!A&A_N&B&!B_N", "10": "A&!A_N&!B&B_N", "11": "A&!A_N&B&!B_N"}
SPGAL_CHECKS = {"A": (0.5, 1.25), "A_N": (-0.375, 1.0625), "B": (1.5, 1.0), "B_N": (-0.875, 1.4375)}   # ns
SAFF_CHECKS = {"D": (0.21e-9, 0.23e-9, 0.05e-9, 0.07e-9), "D_N": (0.31e-9, 0.33e-9, 0.15e-9, 0.17e-9)}   # s


def table_figure(number, i, j, kind):
    """Picoseconds distinct for each arc, table point and kind: arc 3 at the middle point has its cell_rise at
    411 ps and its cell_fall at 2411 ps."""
    return ((number + 1) * 100 + i * 10 + j + 1000 * liberty.TABLES.index(kind)) * 1e-12


def filled_sequential():
    spgal, saff = characterise.spgal_and2(), characterise.saff()
    for timing in (spgal, saff):
        timing.area = 40.0
        for number, pin in enumerate(timing.inputs):
            timing.results[("slow_1p08V_125C", "cap", pin)] = 0.001 * (number + 1)
        for number, arc in enumerate(timing.arcs):
            kinds = {"edge": ("cell_rise", "rise_transition"), "clear": ("cell_fall", "fall_transition"),
                     "flop": liberty.TABLES}[arc.kind]
            for i in range(len(characterise.SLEWS)):
                for j in range(len(characterise.LOADS)):
                    values = {kind: table_figure(number, i, j, kind) for kind in kinds}
                    if arc.kind == "clear":
                        values["residual"] = 0.4
                    timing.results[("slow_1p08V_125C", "arc", number, i, j)] = values
    for pin, (setup, hold) in SPGAL_CHECKS.items():
        spgal.results[("slow_1p08V_125C", "constraint", pin)] = {"setup": setup, "hold": hold}
    for pin, values in SAFF_CHECKS.items():
        saff.results[("slow_1p08V_125C", "flop_constraint", pin)] = dict(
            zip(("setup_rise", "setup_fall", "hold_rise", "hold_fall"), values))
    return {"spgal_and2": spgal, "saff": saff}


@pytest.fixture
def sequential(tmp_path):
    path = tmp_path / "quflat_slow_1p08V_125C.lib"
    path.write_text(liberty.library_text(filled_sequential(), "slow_1p08V_125C", SLOW))
    entries = liberty.read_tables(path)
    models = {name: liberty.verilog_text(name, entry, path.name) for name, entry in entries.items()}
    return path.read_text(), entries, models


def test_constraints_keep_their_values_and_units(sequential):
    _, entries, _ = sequential
    # SPGAL results are in ns and saff results in s, and the Liberty time unit is 1 ns
    assert entries["spgal_and2"]["constraints"] == {
        "A": ("PC", {("setup", "rise"): 0.5, ("hold", "fall"): 1.25}),
        "A_N": ("PC", {("setup", "rise"): -0.375, ("hold", "fall"): 1.0625}),
        "B": ("PC", {("setup", "rise"): 1.5, ("hold", "fall"): 1.0}),
        "B_N": ("PC", {("setup", "rise"): -0.875, ("hold", "fall"): 1.4375})}
    assert entries["saff"]["constraints"] == {
        "D": ("CLK", {("setup", "rise"): 0.21, ("setup", "fall"): 0.23, ("hold", "rise"): 0.05,
                      ("hold", "fall"): 0.07}),
        "D_N": ("CLK", {("setup", "rise"): 0.31, ("setup", "fall"): 0.33, ("hold", "rise"): 0.15,
                        ("hold", "fall"): 0.17})}


def test_no_none_is_written(sequential):
    text, _, models = sequential
    assert "None" not in text
    for name, model in models.items():
        assert "None" not in model, name


def test_functions_ff_groups_and_when_are_written_as_text(sequential):
    text, entries, _ = sequential
    spgal, saff = entries["spgal_and2"], entries["saff"]
    assert spgal["functions"] == {"Y": "YS", "Y_N": "NS"}
    assert spgal["ff"] == [("YS", "PC", "YS|(A&B)", "DIS"), ("NS", "PC", "NS|(A_N|B_N)", "DIS")]
    assert sorted((output, related, when, kind) for output, related, when, _, kind in spgal["arcs"]) == [
        ("Y", "DIS", "", "clear"), ("Y", "PC", WHEN["11"], "rising_edge"),
        ("Y_N", "DIS", "", "clear"), ("Y_N", "PC", WHEN["00"], "rising_edge"),
        ("Y_N", "PC", WHEN["01"], "rising_edge"), ("Y_N", "PC", WHEN["10"], "rising_edge")]
    for condition in ("~A&A_N&~B&B_N", "~A&A_N&B&~B_N", "A&~A_N&~B&B_N", "A&~A_N&B&~B_N"):
        assert f'        sdf_cond : "{condition}";' in text.splitlines()
    assert saff["functions"] == {"Q": "IQ", "Q_N": "IQ_N"}
    assert saff["ff"] == [("IQ", "CLK", "D", "")]
    assert [(output, related, when, kind) for output, related, when, _, kind in saff["arcs"]] == [
        ("Q", "CLK", "", "rising_edge"), ("Q_N", "CLK", "", "rising_edge")]


def test_tables_of_the_pc_and_dis_arcs_keep_their_values(sequential):
    _, entries, _ = sequential
    arcs = {(output, related, when): tables for output, related, when, tables, _ in entries["spgal_and2"]["arcs"]}
    # arc 3, PC to Y: 400 ps plus 10 ps a slew step and 1 ps a load step
    assert arcs[("Y", "PC", WHEN["11"])] == {
        "cell_rise": [[0.4, 0.401, 0.402], [0.41, 0.411, 0.412], [0.42, 0.421, 0.422]],
        "rise_transition": [[1.4, 1.401, 1.402], [1.41, 1.411, 1.412], [1.42, 1.421, 1.422]]}
    # arc 5, DIS to Y_N
    assert arcs[("Y_N", "DIS", "")] == {
        "cell_fall": [[2.6, 2.601, 2.602], [2.61, 2.611, 2.612], [2.62, 2.621, 2.622]],
        "fall_transition": [[3.6, 3.601, 3.602], [3.61, 3.611, 3.612], [3.62, 3.621, 3.622]]}


def specify(model):
    lines = model.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


def test_sequential_models_carry_the_middle_table_point(sequential):
    _, _, models = sequential
    assert sorted(specify(models["spgal_and2"])) == sorted([
        "    if (~A & A_N & ~B & B_N) (posedge PC => (Y_N +: 1'b1)) = (0.1110, 0.1110);",
        "    if (~A & A_N & B & ~B_N) (posedge PC => (Y_N +: 1'b1)) = (0.2110, 0.2110);",
        "    if (A & ~A_N & ~B & B_N) (posedge PC => (Y_N +: 1'b1)) = (0.3110, 0.3110);",
        "    if (A & ~A_N & B & ~B_N) (posedge PC => (Y +: 1'b1)) = (0.4110, 0.4110);",
        "    (posedge DIS => (Y -: 1'b0)) = (2.5110, 2.5110);",
        "    (posedge DIS => (Y_N -: 1'b0)) = (2.6110, 2.6110);",
        "    $setuphold(posedge PC, A, 0.5000, 1.2500);",
        "    $setuphold(posedge PC, A_N, -0.3750, 1.0625);",
        "    $setuphold(posedge PC, B, 1.5000, 1.0000);",
        "    $setuphold(posedge PC, B_N, -0.8750, 1.4375);"])
    assert sorted(specify(models["saff"])) == sorted([
        "    (posedge CLK => (Q : 1'b1)) = (0.1110, 2.1110);",
        "    (posedge CLK => (Q_N : 1'b1)) = (0.2110, 2.2110);",
        "    $setuphold(posedge CLK, posedge D, 0.2100, 0.0500);",
        "    $setuphold(posedge CLK, negedge D, 0.2300, 0.0700);",
        "    $setuphold(posedge CLK, posedge D_N, 0.3100, 0.1500);",
        "    $setuphold(posedge CLK, negedge D_N, 0.3300, 0.1700);"])


def test_sequential_models_hold_the_ff_groups(sequential):
    _, _, models = sequential
    spgal, saff = models["spgal_and2"].splitlines(), models["saff"].splitlines()
    assert spgal[2] == "module spgal_and2 (A, A_N, B, B_N, DIS, PC, Y, Y_N);"
    start = spgal.index("  reg NS, YS;")
    assert spgal[start:start + 13] == [
        "  reg NS, YS;",
        "  always @(posedge PC or posedge DIS)", "    if (DIS)", "      YS <= 1'b0;", "    else",
        "      YS <= YS | (A & B);",
        "  always @(posedge PC or posedge DIS)", "    if (DIS)", "      NS <= 1'b0;", "    else",
        "      NS <= NS | (A_N | B_N);",
        "  assign Y = YS;", "  assign Y_N = NS;"]
    assert saff[2] == "module saff (D, D_N, CLK, Q, Q_N);"
    start = saff.index("  reg IQ;")
    assert saff[start:start + 5] == ["  reg IQ;", "  always @(posedge CLK)", "    IQ <= D;", "  assign Q = IQ;",
                                     "  assign Q_N = ~IQ;"]


def test_only_the_clock_pin_is_marked_as_a_clock(sequential, tmp_path):
    text, _, _ = sequential
    library = liberty.read(written(tmp_path, text))
    clocks = {str(cell.args[0]): [str(pin.args[0]) for pin in cell.get_groups("pin")
                                  if liberty.string(pin, "clock", "pin") == "true"]
              for cell in library.get_groups("cell")}
    assert clocks == {"spgal_and2": ["PC"], "saff": ["CLK"]}


def test_input_capacitances_are_read_in_picofarads(sequential):
    _, entries, _ = sequential
    for name, timing in filled_sequential().items():
        expected = {pin: pytest.approx(0.001 * (number + 1)) for number, pin in enumerate(timing.inputs)}
        assert entries[name]["capacitances"] == expected, name


def test_two_capacitances_on_one_pin_fail(tmp_path):
    text = liberty.library_text({"sabl_and2": filled_timing()}, "typ_1p20V_25C", CORNER)
    text = text.replace("capacitance : 0.001000;", "capacitance : 0.001000;\n      capacitance : 0.002000;", 1)
    with pytest.raises(LibertyError, match="more than one capacitance"):
        liberty.read_tables(written(tmp_path, text))
