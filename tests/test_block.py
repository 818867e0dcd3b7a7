import pytest

from quflat.block import block
from quflat.block.block import BlockError

CELLS = ["spgal_and2", "cpo_spgal_and2", "sabl_and2", "sabl_xor2", "saff"]


def test_every_listed_cell_is_placed_and_every_input_driven():
    text = block.netlist(CELLS)
    assert block.check(text, CELLS, block.input_pins(CELLS))
    for cell in CELLS:
        assert f"  {cell} u_" in text


def test_phases_follow_the_chain():
    text = block.netlist(["spgal_and2", "cpo_spgal_and2"])
    assert ".PC(PC0), .DIS(DIS0)" in text and ".PC(PC1), .DIS(DIS1)" in text


def test_unknown_cell_is_named():
    with pytest.raises(BlockError, match="nokit_and2"):
        block.netlist(["spgal_and2", "nokit_and2"])


def test_an_unconnected_pin_is_named():
    text = block.netlist(CELLS).replace(".B_N(sd_b0_N), ", "")
    with pytest.raises(BlockError, match="u_sd0 .sabl_and2. leaves B_N unconnected"):
        block.check(text, CELLS, block.input_pins(CELLS))


def test_a_cell_left_out_is_named():
    text = block.netlist(["spgal_and2", "sabl_and2", "saff"])
    with pytest.raises(BlockError, match="does not use cpo_spgal_and2"):
        block.check(text, CELLS, block.input_pins(CELLS))


def test_sabl_without_a_flip_flop_fails():
    with pytest.raises(BlockError, match="saff"):
        block.netlist(["sabl_and2"])
