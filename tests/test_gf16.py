import re

import pytest

from quflat.block import gf16
from quflat import cli
from quflat.block.gf16 import Gf16Error


# polynomials over GF(2), bit i the coefficient of x^i
def remainder(dividend, divisor):
    while dividend and dividend.bit_length() >= divisor.bit_length():
        dividend ^= divisor << (dividend.bit_length() - divisor.bit_length())
    return dividend


def small_factors(polynomial):
    """The irreducible polynomials of degree 1 and 2 that divide a polynomial of degree 4."""
    return [divisor for divisor in (0b10, 0b11, 0b111) if remainder(polynomial, divisor) == 0]


def times_x(value):
    value <<= 1
    return (value ^ 0x3) & 0xF if value & 0x10 else value


def by_doubling(a, b):
    product = 0
    for bit in range(4):
        if b >> bit & 1:
            product ^= a
        a = times_x(a)
    return product


# model
def test_polynomial_is_x4_x_1():
    assert gf16.POLYNOMIAL == 0b10011


def test_every_pair_matches_repeated_doubling():
    for a in range(16):
        for b in range(16):
            assert gf16.multiply(a, b) == by_doubling(a, b), (a, b)


@pytest.mark.parametrize("a, b, product", [
    (0x2, 0x8, 0x3),   # x * x^3 = x^4 = x + 1
    (0x8, 0x8, 0xC),   # x^6 = x^3 + x^2
    (0x4, 0x8, 0x6),   # x^5 = x^2 + x
    (0x3, 0x3, 0x5),   # (x + 1)^2 = x^2 + 1
    (0x9, 0x2, 0x1),   # (x^3 + 1) x = x^4 + x = 1
    (0xF, 0x1, 0xF),
    (0x7, 0x0, 0x0),
])
def test_products_by_hand(a, b, product):
    assert gf16.multiply(a, b) == product
    assert gf16.multiply(b, a) == product


def test_operands_outside_the_field_are_refused():
    with pytest.raises(ValueError):
        gf16.multiply(16, 1)


def test_the_divisors_are_every_irreducible_polynomial_of_degree_1_and_2():
    def reducible(polynomial):
        return any(remainder(polynomial, divisor) == 0 for divisor in range(0b10, polynomial)
                   if divisor.bit_length() < polynomial.bit_length())

    assert [polynomial for polynomial in range(0b10, 0b1000) if not reducible(polynomial)] == [0b10, 0b11, 0b111]


def test_polynomial_has_no_factor_of_degree_1_or_2():
    assert small_factors(gf16.POLYNOMIAL) == []


def test_a_reducible_polynomial_is_caught():
    # x^4 + x^2 + 1 = (x^2 + x + 1)^2
    assert small_factors(0b10101) == [0b111]


def test_every_nonzero_element_has_one_inverse():
    for a in range(1, 16):
        assert len([b for b in range(16) if gf16.multiply(a, b) == 1]) == 1, a


# RTL
def substituted(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_rtl_matches_the_model_for_every_pair(tmp_path):
    assert gf16.check_rtl(gf16.RTL, tmp_path) == gf16.PAIRS


def test_rtl_with_a_product_term_removed_fails(tmp_path):
    rtl = tmp_path / "gf16_mul.v"
    rtl.write_text(substituted(gf16.RTL.read_text(), "product[1] = c[1] ^ c[4] ^ c[5];",
                               "product[1] = c[1] ^ c[4];"))
    with pytest.raises(Gf16Error, match="differ from the model"):
        gf16.check_rtl(rtl, tmp_path / "sim")


def test_rtl_without_the_product_register_fails(tmp_path):
    rtl = tmp_path / "gf16_mul.v"
    rtl.write_text(substituted(gf16.RTL.read_text(), "always @(posedge clk)\n        p <= product;",
                               "always @*\n        p = product;"))
    with pytest.raises(Gf16Error, match="differ from the model"):
        gf16.check_rtl(rtl, tmp_path / "sim")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Gf16Error, match="iverilog is not on PATH"):
        gf16.check_rtl(gf16.RTL, tmp_path / "sim")


# baseline
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("baseline") / "baseline.v"
    counts = gf16.baseline(netlist)
    return netlist, counts


def test_baseline_holds_only_known_cells_and_every_register(mapped):
    netlist, counts = mapped
    assert set(counts) <= set(gf16.CELLS)
    assert counts[gf16.FLIP_FLOP] == 12
    assert gf16.cells(netlist) == counts


def test_baseline_script_avoids_every_other_kit_cell(mapped):
    netlist, _ = mapped
    avoided = set(re.findall(r"-dont_use (\S+)", netlist.with_suffix(".ys").read_text()))
    assert avoided.isdisjoint(gf16.CELLS)
    assert avoided | set(gf16.CELLS) == set(gf16.liberty_cells(gf16.liberty()))


def test_baseline_matches_the_model_for_every_pair(mapped, tmp_path):
    netlist, _ = mapped
    assert gf16.check_baseline(netlist, tmp_path) == gf16.PAIRS


def test_baseline_with_an_xor_turned_xnor_fails(mapped, tmp_path):
    netlist, _ = mapped
    text, changed = re.subn(r"sg13g2_xor2_1 (\S+ \([^;]*?)\.X\(", r"sg13g2_xnor2_1 \1.Y(",
                            netlist.read_text(), count=1)
    assert changed == 1
    faulty = tmp_path / "baseline.v"
    faulty.write_text(text)
    with pytest.raises(Gf16Error, match="differ from the model"):
        gf16.check_baseline(faulty, tmp_path / "sim")


def test_baseline_with_a_cell_outside_the_list_fails(mapped, tmp_path):
    netlist, _ = mapped
    faulty = tmp_path / "baseline.v"
    faulty.write_text(netlist.read_text().replace("sg13g2_nand2_1 ", "sg13g2_nand2_2 ", 1))
    with pytest.raises(Gf16Error, match=r"outside .*\(sg13g2_nand2_2\)"):
        gf16.check_baseline(faulty, tmp_path / "sim")


def test_an_unparsed_netlist_statement_fails(mapped, tmp_path):
    netlist, _ = mapped
    faulty = tmp_path / "baseline.v"
    faulty.write_text(netlist.read_text().replace("endmodule", "always @(posedge clk) ;\nendmodule"))
    with pytest.raises(Gf16Error, match="unparsed statement"):
        gf16.cells(faulty)


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gf16, "BUILD", tmp_path)
    assert cli.main(["gf16", "check"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_a_yosys_error_fails(tmp_path):
    rtl = tmp_path / "gf16_mul.v"
    rtl.write_text(substituted(gf16.RTL.read_text(), "endmodule", ""))
    with pytest.raises(Gf16Error, match="yosys failed"):
        gf16.baseline(tmp_path / "baseline.v", rtl)


def test_missing_yosys_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gf16, "BUILD", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "baseline.v").write_text("module gf16_mul (); endmodule\n")
    assert cli.multiplier("baseline") == 1
    assert "yosys is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "baseline.v").exists()


def test_a_missing_or_empty_kit_liberty_fails(tmp_path):
    with pytest.raises(Gf16Error, match="no Liberty file"):
        gf16.liberty_cells(tmp_path / "none.lib")
    empty = tmp_path / "empty.lib"
    empty.write_text('library (nokit) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n}\n')
    with pytest.raises(Gf16Error, match="describes no cells"):
        gf16.liberty_cells(empty)


def test_the_dualrail_command_fails_on_an_unknown_kit_cell_and_names_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gf16, "BUILD", tmp_path)
    (tmp_path / "baseline.v").write_text(
        "module gf16_mul(a, b, y);\n  input a;\n  input b;\n  output y;\n"
        "  sg13g2_mux2_1 u7 (.A0(a), .A1(b), .S(a), .X(y));\nendmodule\n")
    assert cli.main(["gf16", "dualrail"]) == 1
    assert "u7: unknown cell sg13g2_mux2_1" in capsys.readouterr().err


def test_the_rails_command_fails_without_the_extracted_blocks(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gf16, "BUILD", tmp_path / "gf16")
    monkeypatch.setattr(gf16, "ROOT", tmp_path)
    assert cli.main(["gf16", "rails"]) == 1
    err = capsys.readouterr().err
    assert all(f"gf16_mul_{style}: no extracted netlist" in err for style in ("spgal", "cpo_spgal", "sabl"))
