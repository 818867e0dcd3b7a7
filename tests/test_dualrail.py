from itertools import product

import pytest

from quflat.block import dualrail
from quflat.block.dualrail import RewriteError

# rail functions of our cells, as their Liberty gives them
CELLS = {
    "and": lambda p: {"Y": p["A"] & p["B"], "Y_N": p["A_N"] | p["B_N"]},
    "xor": lambda p: {"Y": (p["A"] & p["B_N"]) | (p["A_N"] & p["B"]), "Y_N": (p["A"] & p["B"]) | (p["A_N"] & p["B_N"])},
    "xor3": lambda p: {"Y": (p["A"] & p["B_N"] & p["C_N"]) | (p["A_N"] & p["B"] & p["C_N"]) |
                            (p["A_N"] & p["B_N"] & p["C"]) | (p["A"] & p["B"] & p["C"]),
                       "Y_N": (p["A_N"] & p["B_N"] & p["C_N"]) | (p["A"] & p["B"] & p["C_N"]) |
                              (p["A"] & p["B_N"] & p["C"]) | (p["A_N"] & p["B"] & p["C"])},
    "buffer": lambda p: {"Y": p["A"], "Y_N": p["A_N"]},
    "flop": lambda p: {"Q": p["D"], "Q_N": p["D_N"]},
}
KIND = {"spgal_and2": "and", "cpo_spgal_and2": "and", "sabl_and2": "and", "spgal_xor2": "xor",
        "cpo_spgal_xor2": "xor", "sabl_xor2": "xor", "sabl_xor3": "xor3", "dr_buf": "buffer", "saff": "flop"}


def netlist(body, inputs=("a", "b"), outputs=("y",)):
    ports = ", ".join(list(inputs) + list(outputs))
    lines = [f"module top({ports});"] + [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs] + [body, "endmodule"]
    return dualrail.parse("\n".join(lines))


def evaluate(result, values):
    """Rail levels of the rewritten netlist for single-rail input values, every pair checked for legality."""
    rails = {}
    for net, (true, false) in result.inputs.items():
        rails[true], rails[false] = values[net], 1 - values[net]
    for instance in result.instances:
        levels = {pin: rails[net] for pin, net in instance.pins.items()
                  if net in rails and pin not in ("Y", "Y_N", "Q", "Q_N")}
        for pin, level in CELLS[KIND[instance.cell]](levels).items():
            rails[instance.pins[pin]] = level
    found = {}
    for net, (true, false) in result.outputs.items():
        assert rails[true] + rails[false] == 1, f"illegal pair on {net}: {rails[true]}{rails[false]}"
        found[net] = rails[true]
    return found


def check(result, inputs, function):
    for levels in product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        assert evaluate(result, values)["y"] == function(*levels), (result.style, values)


GATES = {
    "sg13g2_and2_1": ("X", lambda a, b: a & b),
    "sg13g2_nand2_1": ("Y", lambda a, b: 1 - (a & b)),
    "sg13g2_or2_1": ("X", lambda a, b: a | b),
    "sg13g2_nor2_1": ("Y", lambda a, b: 1 - (a | b)),
    "sg13g2_xor2_1": ("X", lambda a, b: a ^ b),
    "sg13g2_xnor2_1": ("Y", lambda a, b: 1 - (a ^ b)),
}


@pytest.mark.parametrize("style", list(dualrail.STYLES))
@pytest.mark.parametrize("cell", list(GATES))
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_two_input_rule_keeps_the_function_in_both_input_orders(style, cell, order):
    output, function = GATES[cell]
    result = dualrail.rewrite(netlist(f"  {cell} g1 (.A({order[0]}), .B({order[1]}), .{output}(y));"), style)
    check(result, ["a", "b"], function)


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_an_inverter_is_a_rail_swap_and_a_buffer_a_wire(style):
    result = dualrail.rewrite(netlist("  wire n;\n  sg13g2_inv_1 g1 (.A(a), .Y(n));\n"
                                      "  sg13g2_buf_1 g2 (.A(n), .X(y));", inputs=("a",)), style)
    check(result, ["a"], lambda a: 1 - a)
    assert set(result.counts()) <= {"dr_buf"}, "no cell for an inverter or a buffer"


@pytest.mark.parametrize("style", ["spgal", "cpo_spgal"])
def test_a_shallow_input_is_padded_with_buffers_to_the_stage_before(style):
    # y = (a & b) ^ c: c reaches the XOR one stage early, so one dr_buf delays it
    result = dualrail.rewrite(netlist("  wire n;\n  sg13g2_and2_1 g1 (.A(a), .B(b), .X(n));\n"
                                      "  sg13g2_xor2_1 g2 (.A(n), .B(c), .X(y));", inputs=("a", "b", "c")), style)
    check(result, ["a", "b", "c"], lambda a, b, c: (a & b) ^ c)
    assert result.counts()["dr_buf"] == 3 + 1 and result.depth == 2
    phases = {instance.pins["PC"] for instance in result.instances}
    assert phases == {"PC0", "PC1", "PC2"}


def test_sabl_merges_a_single_load_xor_into_an_xor3_in_every_polarity():
    for inner, outer in product(("sg13g2_xor2_1", "sg13g2_xnor2_1"), repeat=2):
        inner_pin, outer_pin = GATES[inner][0], GATES[outer][0]
        body = f"  wire n;\n  {inner} g1 (.A(a), .B(b), .{inner_pin}(n));\n  {outer} g2 (.A(c), .B(n), .{outer_pin}(y));"
        result = dualrail.rewrite(netlist(body, inputs=("a", "b", "c")), "sabl")
        flips = (inner == "sg13g2_xnor2_1") ^ (outer == "sg13g2_xnor2_1")
        check(result, ["a", "b", "c"], lambda a, b, c: a ^ b ^ c ^ flips)
        assert result.counts() == {"sabl_xor3": 1}, (inner, outer)


def test_an_xor_with_a_second_load_is_not_merged():
    body = ("  wire n;\n  sg13g2_xor2_1 g1 (.A(a), .B(b), .X(n));\n  sg13g2_xor2_1 g2 (.A(c), .B(n), .X(y));\n"
            "  sg13g2_and2_1 g3 (.A(n), .B(c), .X(z));")
    result = dualrail.rewrite(netlist(body, inputs=("a", "b", "c"), outputs=("y", "z")), "sabl")
    assert result.counts() == {"sabl_and2": 1, "sabl_xor2": 2}


def test_sabl_registers_become_saffs_on_their_own_clocks():
    body = ("  wire ar, br, n, yr;\n  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(a), .Q(ar), .RESET_B(1'h1));\n"
            "  sg13g2_dfrbpq_1 f2 (.CLK(clk), .D(b), .Q(br), .RESET_B(1'h1));\n"
            "  sg13g2_and2_1 g1 (.A(ar), .B(br), .X(n));\n"
            "  sg13g2_dfrbpq_1 f3 (.CLK(clk), .D(n), .Q(y), .RESET_B(1'h1));")
    result = dualrail.rewrite(netlist(body, inputs=("clk", "a", "b")), "sabl")
    clocks = sorted(instance.pins["CLK"] for instance in result.instances if instance.cell == "saff")
    assert clocks == ["CLK_N", "CLK_N", "SCLK"]
    check(result, ["a", "b"], lambda a, b: a & b)
    spgal = dualrail.rewrite(netlist(body, inputs=("clk", "a", "b")), "spgal")
    assert spgal.counts() == {"dr_buf": 2, "spgal_and2": 1}, "the phase stages stand for the registers"


def test_an_unknown_cell_is_named():
    with pytest.raises(RewriteError, match="g1: unknown cell sg13g2_mux2_1"):
        dualrail.rewrite(netlist("  sg13g2_mux2_1 g1 (.A0(a), .A1(b), .S(a), .X(y));"), "spgal")


def test_a_rising_bus_range_declares_every_bit():
    text = "module top(a, y);\n  input [0:3] a;\n  output [3:0] y;\n" \
           "  sg13g2_and2_1 g1 (.A(a[0]), .B(a[3]), .X(y[0]));\nendmodule\n"
    found = dualrail.parse(text)
    assert found.inputs == ["a[3]", "a[2]", "a[1]", "a[0]"]
    assert found.outputs == ["y[0]", "y[1]", "y[2]", "y[3]"]


def test_a_bus_range_that_is_not_a_number_pair_is_named():
    text = "module top(a, y);\n  input [WIDTH-1:0] a;\n  output y;\n" \
           "  sg13g2_and2_1 g1 (.A(a[0]), .B(a[1]), .X(y));\nendmodule\n"
    with pytest.raises(RewriteError, match=r"input a: the range \[WIDTH-1:0\] is not a pair of numbers"):
        dualrail.parse(text)


def test_a_loop_is_named():
    body = "  wire n, m;\n  sg13g2_and2_1 g1 (.A(a), .B(m), .X(n));\n  sg13g2_xor2_1 g2 (.A(n), .B(b), .X(m));\n" \
           "  sg13g2_buf_1 g3 (.A(m), .X(y));"
    with pytest.raises(RewriteError, match="loop through g[12]"):
        dualrail.rewrite(netlist(body), "sabl")


def test_an_unbalanced_result_is_named():
    result = dualrail.rewrite(netlist("  sg13g2_and2_1 g1 (.A(a), .B(b), .X(y));"), "spgal")
    gate = next(instance for instance in result.instances if instance.cell == "spgal_and2")
    # the AND2 moved one stage on: its inputs now come from two stages before
    result.stages[gate.name] += 1
    gate.pins.update(PC="PC2", DIS="DIS2")
    with pytest.raises(RewriteError, match=f"{gate.name}: A comes from stage 0, not 1"):
        dualrail.balanced(result)


def test_a_tied_reset_at_the_wrong_level_or_a_missing_netlist_fails(tmp_path):
    body = "  wire ar;\n  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(a), .Q(y), .RESET_B(1'h0));"
    with pytest.raises(RewriteError, match="f1: RESET_B must be tied to 1"):
        dualrail.rewrite(netlist(body, inputs=("clk", "a")), "sabl")
    with pytest.raises(RewriteError, match="no netlist"):
        dualrail.read(tmp_path / "missing.v")
    with pytest.raises(RewriteError, match="unknown style"):
        dualrail.rewrite(netlist("  sg13g2_and2_1 g1 (.A(a), .B(b), .X(y));"), "nostyle")


# the rewritten netlist in Icarus Verilog with our cells' models
REGISTERED = ("module top(clk, a, b, c, y);\n  input clk; input a; input b; input c; output y;\n"
              "  wire ar, br, cr, n, m;\n"
              "  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(a), .Q(ar), .RESET_B(1'h1));\n"
              "  sg13g2_dfrbpq_1 f2 (.CLK(clk), .D(b), .Q(br), .RESET_B(1'h1));\n"
              "  sg13g2_dfrbpq_1 f3 (.CLK(clk), .D(c), .Q(cr), .RESET_B(1'h1));\n"
              "  sg13g2_or2_1 g1 (.A(ar), .B(br), .X(n));\n"
              "  sg13g2_xnor2_1 g2 (.A(n), .B(cr), .Y(m));\n"
              "  sg13g2_dfrbpq_1 f4 (.CLK(clk), .D(m), .Q(y), .RESET_B(1'h1));\nendmodule\n")
VECTORS = [dict(zip("abc", levels)) for levels in product((0, 1), repeat=3)] * 2


def model(vector):
    return {"y": 1 - ((vector["a"] | vector["b"]) ^ vector["c"])}


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_a_registered_netlist_simulates_to_its_model_in_every_style(style, tmp_path):
    result = dualrail.rewrite(dualrail.parse(REGISTERED), style)
    assert dualrail.compare(result, VECTORS, model, tmp_path) == []


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_an_or_mapped_to_and_with_only_the_output_rails_swapped_fails(style, tmp_path):
    result = dualrail.rewrite(dualrail.parse(REGISTERED), style)
    gate = next(instance for instance in result.instances if instance.cell.endswith("and2"))
    # undo the input swap of the OR rule, so the cell gives a NAND
    for pin in ("A", "B"):
        gate.pins[pin], gate.pins[pin + "_N"] = gate.pins[pin + "_N"], gate.pins[pin]
    failures = dualrail.compare(result, VECTORS, model, tmp_path)
    assert len(failures) == 8 and all("the model gives" in failure for failure in failures)


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_a_pair_with_both_rails_high_fails(style, tmp_path):
    result = dualrail.rewrite(dualrail.parse(REGISTERED), style)
    # the first cell with an A pair gets A on both rails (a saff's model would mask it at D)
    first = next(instance for instance in result.instances if "A_N" in instance.pins)
    first.pins["A_N"] = first.pins["A"]
    failures = dualrail.compare(result, VECTORS, model, tmp_path)
    assert any("illegal pair" in failure for failure in failures)


def test_without_icarus_the_check_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = dualrail.rewrite(dualrail.parse(REGISTERED), "spgal")
    with pytest.raises(RewriteError, match="iverilog is not on PATH"):
        dualrail.compare(result, VECTORS, model, tmp_path)


def test_the_schematic_lists_every_cell_with_the_ports_of_its_own_schematic():
    result = dualrail.rewrite(dualrail.parse(REGISTERED), "cpo_spgal")
    text = dualrail.cdl(result)
    assert text.count(".SUBCKT cpo_spgal_and2 ") == 1 and ".SUBCKT top_cpo_spgal " in text
    gate = next(line for line in text.splitlines() if line.startswith("X") and line.endswith(" cpo_spgal_and2"))
    assert len(gate.split()) == 2 + len(dualrail.cell_ports("cpo_spgal_and2"))
    # the output pair is named after the port, swapped by the XNOR
    last = next(line for line in text.splitlines() if line.startswith("X") and line.endswith(" cpo_spgal_xor2"))
    assert " y_N y " in last


def test_a_chain_of_three_xors_merges_once_and_keeps_every_driver():
    # ((a ^ b) ^ c) ^ d: the first two merge into an XOR3, which then stays a cell of its own
    body = ("  wire n, m;\n  sg13g2_xor2_1 g1 (.A(a), .B(b), .X(n));\n  sg13g2_xor2_1 g2 (.A(n), .B(c), .X(m));\n"
            "  sg13g2_xnor2_1 g3 (.A(m), .B(d), .Y(y));")
    result = dualrail.rewrite(netlist(body, inputs=("a", "b", "c", "d")), "sabl")
    assert result.counts() == {"sabl_xor2": 1, "sabl_xor3": 1}
    check(result, ["a", "b", "c", "d"], lambda a, b, c, d: 1 - (a ^ b ^ c ^ d))


@pytest.fixture(scope="module")
def multiplier(tmp_path_factory):
    from quflat.block import gf16

    path = tmp_path_factory.mktemp("gf16") / "baseline.v"
    gf16.baseline(path)
    return dualrail.read(path)


@pytest.mark.parametrize("style", ["spgal", "cpo_spgal"])
def test_every_stage_of_the_multiplier_has_a_power_clock_and_a_discharge_of_its_own(multiplier, style):
    result = dualrail.rewrite(multiplier, style)
    assert result.depth == 5, "six stages, so that stages 4 and 5 share the phases of stages 0 and 1"
    nets = {}
    for instance in result.instances:
        nets.setdefault(result.stages[instance.name], set()).add((instance.pins["PC"], instance.pins["DIS"]))
    assert nets == {stage: {(f"PC{stage}", f"DIS{stage}")} for stage in range(6)}
    inputs = [name for direction, name in result.ports if direction == "input"]
    assert [name for name in inputs if name.startswith(("PC", "DIS"))] == \
        [f"PC{stage}" for stage in range(6)] + [f"DIS{stage}" for stage in range(6)]


def test_stages_four_and_five_run_on_the_waveforms_of_phases_zero_and_one(multiplier):
    lines = dualrail._clocks(dualrail.rewrite(multiplier, "spgal"))
    waveform = {line.split()[2]: line.split("forever")[0].split("; ", 3)[-1] for line in lines}
    assert waveform["PC4"] == waveform["PC0"] and waveform["PC5"] == waveform["PC1"]
    assert waveform["PC0"] != waveform["PC1"]


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_the_multiplier_in_every_style_agrees_with_the_model_for_all_256_pairs(multiplier, style, tmp_path):
    result = dualrail.rewrite(multiplier, style)
    assert dualrail.compare(result, dualrail.operand_vectors(), dualrail.product_model, tmp_path) == []
    if style == "sabl":
        assert result.counts().get("sabl_xor3", 0) > 0


@pytest.mark.parametrize("style", list(dualrail.STYLES))
def test_a_wrong_cell_planted_in_a_copy_of_the_multiplier_fails_the_256_pair_check(multiplier, style, tmp_path):
    result = dualrail.rewrite(multiplier, style)
    # the first AND cell whose input rails the rewrite swapped (an OR or a NOR) gets them back
    swapping = {gate.name.strip("_\\") for gate in dualrail.gates(multiplier)[0] if gate.invert_inputs}
    swapped = next(i for i in result.instances if i.cell.endswith("and2") and i.name.split("_", 1)[1] in swapping)
    for pin in ("A", "B"):
        swapped.pins[pin], swapped.pins[pin + "_N"] = swapped.pins[pin + "_N"], swapped.pins[pin]
    assert dualrail.compare(result, dualrail.operand_vectors(), dualrail.product_model, tmp_path)


def test_a_garbled_or_short_simulation_printout_fails(monkeypatch, tmp_path):
    import subprocess
    from types import SimpleNamespace

    result = dualrail.rewrite(dualrail.parse(REGISTERED), "spgal")
    printed = {"text": ""}

    def run(command, **options):
        return SimpleNamespace(returncode=0, stdout=printed["text"], stderr="")

    monkeypatch.setattr(subprocess, "run", run)
    printed["text"] = "vector 0 1\nvector 1 2\n"
    with pytest.raises(RewriteError, match="unparsed simulation line"):
        dualrail.simulate(result, VECTORS[:2], tmp_path)
    printed["text"] = "vector 0 1\n"
    with pytest.raises(RewriteError, match="printed 1 of 2 vectors"):
        dualrail.simulate(result, VECTORS[:2], tmp_path)
