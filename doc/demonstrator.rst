GF(2^4) demonstrator
====================

The demonstrator is the workload of "Current Pass Optimized Symmetric Pass
Gate Adiabatic Logic for Cryptographic Circuits": a bit-parallel multiplier in
GF(2^4) under p(x) = x^4 + x + 1. ``rtl/gf16_mul.v`` registers both operands,
forms the sixteen partial products, reduces the terms of x^4 to x^6 with
x^4 = x + 1 and registers the product, so a product appears two clock edges
after its operands. ``quflat.block.gf16.multiply`` is the model: the carry-less
product reduced by p(x) (0x13). p(x) is irreducible, because none of x,
x + 1 and x^2 + x + 1, the only irreducible polynomials of degree 1 and 2 over
GF(2), divides it.

``make gf16`` builds and checks every netlist of the multiplier:

============================  ==============================================
Command                       What it does
============================  ==============================================
``python -m quflat gf16       Yosys maps the RTL once onto sg13g2_stdcell
baseline``                    into ``build/gf16/baseline.v``
``python -m quflat gf16       Icarus Verilog runs the RTL, and the baseline
check``                       with the kit's cell models, through all 256
                              operand pairs against the model
``python -m quflat gf16       rewrites the baseline into the three dual-rail
dualrail``                    versions, writes each one's Verilog and
                              schematic into ``build/gf16/dualrail``, and
                              runs each through all 256 pairs with our
                              cells' Verilog models
============================  ==============================================

CI runs ``make gf16`` after the unit tests.

Baseline
--------

Yosys may use only the cells that the rewrite knows: sg13g2_and2_1,
sg13g2_nand2_1, sg13g2_or2_1, sg13g2_nor2_1, sg13g2_xor2_1, sg13g2_xnor2_1,
sg13g2_inv_1, sg13g2_buf_1 and one flip-flop, sg13g2_dfrbpq_1, whose reset is
tied inactive. ``quflat.block.gf16`` reads every other cell of the kit's Liberty
file and passes them to ABC as cells not to use. The kit's Verilog models
need its primitives file beside the cell file, and Icarus ignores their
specify blocks, so the check is functional.

Dual-rail rewrite
-----------------

``quflat.block.dualrail`` gives every net of the baseline a pair of rails. An
inverter swaps the rails and a buffer is a wire, so neither leaves a cell.
NAND becomes an AND cell with its output rails swapped, NOR an AND cell with
its input rails swapped, and OR both. XNOR becomes an XOR cell with its output
rails swapped.

The adiabatic versions run each cell on the phase of its logic depth. Every
operand bit enters through a dr_buf of the first phase (PC0), so that the
operand nets are driven from a power clock that the block study measures
(second review, case 3). A gate input that arrives from an earlier stage is
delayed by dr_buf cells until it comes from the stage just before, and the
product bits are padded to the last stage. The registers are dropped, because
the phase stages stand for them. The rewrite then checks that every cell takes
its inputs from the stage before its own, on the phase before its own, and
stops on any other cell, naming it.

The SABL version keeps the registers as saff cells, the operand registers on
CLK_N and the product registers on SCLK, and every gate evaluates on CLK. Two
cascaded XOR gates become one sabl_xor3 where the inner one drives nothing
else and has not taken in a third input already. An inverted inner output or
an inverted outer input flips the parity, which the rewrite carries by
swapping the rails of the third input.

An unknown cell, a loop, a net driven twice and a tied flip-flop pin at the
wrong level stop the rewrite with the instance's name.

The adiabatic versions are six stages deep (depths 0 to 5) on four phases.
Each stage has a PC and a DIS net and port of its own (PC0 to PC5 and DIS0 to
DIS5). Stages 4 and 5 run on the waveforms of phases 0 and 1, but on their own
nets, because in the same window stages 0 and 1 already work on the next
operand pair, and a shared net would mix the two pairs' energy (third review,
R17).

The testbench applies one operand pair each 80 ns. The adiabatic versions run
on four phases of PC and DIS 20 ns apart, with DIS in each phase's idle
quarter, and the product is read in the hold quarter of the last stage. The
SABL version has CLK high from 20 to 60 ns of each period and SCLK rising at
55 ns. Each output is decoded from both rails, and a pair that is not exactly
one high fails like a wrong bit. In the SABL version the pairs at the product
registers' inputs are checked too, because a saff's model would turn an
illegal pair into a legal one.

Results
-------

``make gf16`` of the commit that brought the rewrite gave these counts, and
every netlist agreed with the model for all 256 operand pairs. The path depth
counts the cells from an operand to a product bit, the operand buffers not
included.

===================  =========================================  =====  =====
Version              Cells                                      Total  Depth
===================  =========================================  =====  =====
baseline             19 nand2, 1 or2, 11 xnor2, 3 xor2, 12      46     n/a
                     dfrbpq
SPGAL                20 spgal_and2, 14 spgal_xor2, 19 dr_buf    53     5
CPO-SPGAL            20 cpo_spgal_and2, 14 cpo_spgal_xor2,      53     5
                     19 dr_buf
SABL                 20 sabl_and2, 6 sabl_xor2, 4 sabl_xor3,    42     5
                     12 saff
===================  =========================================  =====  =====

Eight of the 19 dr_buf cells drive the operands and eleven balance the paths.
ABC maps the partial products mostly as NAND gates and the sums mostly as
XNOR gates. Their inversions cost no cell in the dual-rail versions, because
each is a rail swap.

Not built yet
-------------

The routed blocks of the four versions, their sign-off in
``signoff/gf16.toml`` and the block study come next, and stand in
``signoff/pending``.
