import pytest

from quflat import characterise, liberty
from quflat.characterise import CharacteriseError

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


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (nothing) {\n}\n")
    with pytest.raises(ValueError, match="no cell"):
        liberty.read_tables(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.characterise(["sabl_and2"], extracted=tmp_path)
