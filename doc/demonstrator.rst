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
``python -m quflat gf16       writes the baseline's schematic into
schematic``                   ``build/gf16/baseline.cdl`` from the kit's
                              sg13g2_stdcell subcircuits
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

Routed blocks
-------------

``make blocks`` places and routes each of the four versions as a block of
its own with OpenROAD-flow-scripts and the ihp-sg13g2 platform, with our LEF,
Liberty and GDS added for the dual-rail versions. ``flow/gf16/config.mk``
serves all four and picks the netlist, the SDC and the placement density by
``VERSION``. The four flows run side by side, each in
``build/gf16/blocks/VERSION`` with a quarter of the machine's cores (at least
one, ``BLOCK_CORES``), and ``python -m quflat gf16 blocks`` prints their
figures from the flows' own reports. It fails when a detailed route leaves a
violation. ``make demonstrator`` runs ``make gf16``, ``make cells``,
``make blocks`` and the sign-off in a row.

A block's schematic is the netlist that its flow was given, so the flow must
not change that netlist. Every instance is made dont_touch once the power grid
is in, no port is buffered, and clock tree synthesis skips the clock nets (clk,
CLK, CLK_N and SCLK) and the power clocks PC0 to PC5. The PC, DIS and clock
nets are dont_touch as well, so they reach their pins unbuffered and never
join a rail. The baseline's netlist ties RESET_B of each flip-flop to 1. The
flow's synthesis maps that constant onto sg13g2_tiehi, its floorplan gives
each tied pin a tie cell of its own, and the schematic writer
(``quflat.block.schematic``) does the same. The rows are filled with
sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells break M1.b beside
our rails and appear in no schematic.

Each SDC declares the clocks of its style at 12.5 MHz:

============  ==============================================================
SDC           Clocks
============  ==============================================================
baseline      clk, operands in and product out on clk
adiabatic     PC0 to PC5, each with the waveform of its phase (stage k on
              phase k mod 4), operands from phase 3 and product to phase 2
sabl          CLK, CLK_N (falling at 0 ns) and SCLK (35 to 55 ns), operands
              on CLK_N and product on SCLK
============  ==============================================================

The platform's power ring takes 16.5 um around the core, and its TopMetal
straps need 53.6 um of core in each direction, so the smallest core has 15
rows of 120 sites. All four versions fit that core, and CPO-SPGAL fills 72%
of it at a placement density of 0.8. The ring keeps 2.2 um from the die's
edge. With less, the pins' Metal3 routes fought its via stacks for many
detailed route iterations (SABL took 351 s in the detailed route with 1.1 um).

Pin access takes most of a flow's time. The global route computes it, and
the detailed route reuses it (``-no_pin_access``), because nothing moves in
between. A second pass would double the flow's time.

The figures of ``make blocks`` on the commit that added the flows:

==========  ==========  ======  =========  =====  ===========
Version     Die (um)    Core    Core used  Cells  Wire length
                        (um²)                     (um)
==========  ==========  ======  =========  =====  ===========
baseline    96 × 95     3266    31%        58     919
SPGAL       96 × 95     3266    45%        53     3336
CPO-SPGAL   96 × 95     3266    72%        53     3806
SABL        96 × 95     3266    47%        42     2577
==========  ==========  ======  =========  =====  ===========

The baseline's 58 cells are its 46 mapped cells and 12 tie cells. Every die is 9120 um².

Each flow's wall time, in seconds, with the four flows side by side
(``taskset`` held the run to the cores given, and other jobs shared the
machine):

====================================  ========  =====  =========  ====  =====
Run                                   baseline  SPGAL  CPO-SPGAL  SABL  whole
====================================  ========  =====  =========  ====  =====
4 cores, one thread a flow            131       237    271        204   273
2 cores, one thread a flow            239       371    385        355   387
8 cores, two threads a flow (CI)      97        152    165        136   177
====================================  ========  =====  =========  ====  =====

The last row is the CI run of commit 09220eb on a clean clone with 8 cores,
where the step (``make gf16 blocks``) took 177 s against its budget of 4
minutes, and ``signoff run signoff/gf16.toml`` took 33 s against 3 minutes.
The 2-core rows come from runs of the flows alone. In the whole CI run of
commit b8aa8af on 2 cores the step took 379 s against 10 minutes, the
sign-off 48 s against 8 minutes and the rail pairs 13 s.

Sign-off
--------

``signoff/gf16.toml`` includes the locked ``signoff/gf16.limits.toml`` and
lists each routed block as a cell that is not a row cell, with the GDS and
the abstract LEF of its flow. The schematic of a dual-rail version is the one
that the rewrite writes, and the baseline's is written by
``python -m quflat gf16 schematic`` from the kit's sg13g2_stdcell spice. No
schematic is read from a layout. ``signoff run signoff/gf16.toml`` holds the
blocks to the kit's DRC, to LVS, to extraction and to the LEF and
originality checks, and ``signoff extract signoff/gf16.toml`` writes
``build/extracted/gf16_mul*.spice`` with Magic's parasitics for the block
study. The run took 41 s with 4 cores and 50 s with 2.

The logic check wants either a block's Verilog or a bench that stands in for
it. Given the baseline's netlist and the kit's Verilog models, it ran a
1.8 us transient of the extracted block at each corner, which had not ended
after 10 minutes and was stopped. So each block names the block study,
gf16_study, as its stand-in, because that study decodes every product of the
extracted block. Until the study exists, ``signoff run`` reports an error for
each block ("there is no [[bench]] gf16_study that instantiates gf16_mul and
has a binding [[spec]] row") and fails the three locked NSD_E rows ("there is
no [[bench]] named gf16_study yet"). Both kinds stand in ``signoff/pending``
under the keys ``gf16:logic:BLOCK/bench`` and ``gf16:spec:ROW``, and the run
ends SIGNOFF OPEN. No [[bench]] entry is needed for that.

Rail pairs
----------

The router treats the two rails of a pair as unrelated nets, so it loads
them unequally, and a driver pays for the heavier rail only when that rail
carries the data. ``make rails`` extracts the blocks with ``signoff extract``
and ``python -m quflat gf16 rails`` prints, for every rail pair of each
dual-rail block, the capacitance that the extracted netlist gives each rail,
the mismatch in % of the larger, and the energy a cycle that the difference
costs at about 1 fJ per fF on the rail that rises (review R11 measured 0.75 to
1 fJ per fF in the SPGAL cells). The pairs come from the pins of every cell in
the block's schematic, a pair taken with its rails swapped counted once, and
each rail's capacitance is every capacitor on it, the cells' own pin wiring
included. A rail with no capacitance, a garbled capacitor line or a missing
netlist stops the command.

On the extraction of the CI run of commit 09220eb, read with the reader of
the commit after it, which counts a swapped pair once:

==========  =====  =======  ==============================  =================
Version     Pairs  Over 5%  Worst pair                      Extra if every
                                                            heavier rail rises
==========  =====  =======  ==============================  =================
SPGAL       61     45       a_1, 7.03 against 4.60 fF,      80.5 fJ
                            34.6%
CPO-SPGAL   61     45       a_3, 4.86 against 7.56 fF,      104.3 fJ
                            35.7%
SABL        50     35       b_0, 5.33 against 2.87 fF,      43.9 fJ
                            46.1%
==========  =====  =======  ==============================  =================

Among the five worst pairs of each block, the operand ports and the dr_buf
pad chains lead in the adiabatic versions, and inner nets in SABL. The last
column is a bound, since not every heavier rail rises in every cycle, but
beside a SPGAL transition of about 256 fJ (third review, R17) it says that the
routing, not the cells, may set the blocks' data-dependent energy. The block study will give each block's mean
energy beside it. Routing each pair as one wide wire and splitting it
afterwards is the step after the first comparison.

Block study
-----------

The block study runs every version's extracted netlist (``signoff extract
signoff/gf16.toml``) through the same operand sequence at both corners and
takes the data-dependent supply energy of each transition. A sequence starts
with a settling pair and ends with a trailing pair, and neither is counted,
so every counted pair has a predecessor in the pipeline and a successor
launched behind it. CI's sequence is 64 counted pairs from a fixed seed
(``quflat.study.blocks.operand_pairs``), and ``make study-all`` counts all 256
pairs once each in a shuffled order. ``python -m quflat blocks bench`` is the
study at one corner as signoff runs it, the bench gf16_study of
``signoff/gf16_study.toml``, which holds the blocks of ``signoff/gf16.toml``
and that bench. ``make block-study`` extracts the blocks and runs that
configuration, and ``python -m quflat blocks run`` runs the same 64 pairs at
both corners outside signoff. signoff extracts the bench's own cell, the
baseline, and the bench takes the dual-rail blocks from ``signoff extract``.

=============  ================================================================
Version        How a counted pair t is applied and counted
=============  ================================================================
SPGAL,         The operands ramp in on phase 0 of period t, both rails low
CPO-SPGAL      after the trailing pair. Stage k runs on PC<k> with the
               waveform of phase k+1, so it evaluates while stage k-1 holds,
               and its energy is taken from its own PC over 80 ns from its
               rise at 80 t + 20 (k+1) ns. The six windows add up to the
               transition, and DIS<k> over the same windows goes in the DIS
               column. The product is read 10 ns into the hold of stage 5.
SABL           The operands change 40 ns into period t, and the operand
               registers take them when CLK_N rises at 60 ns. The transition
               is the clock cycle from CLK's rise at 80 (t+1) + 20 ns, in which
               the gates evaluate pair t and SCLK (55 to 58 ns of the period)
               captures its product. The product is read at 80 (t+2) ns. CLK,
               CLK_N and SCLK go in the clock column.
Baseline       The operands change 40 ns into period t, clk rises at 20 ns
               of every period, and the transition is the cycle from
               80 (t+1) + 20 ns. The product register takes the product at
               the end of that cycle, and it is read 40 ns later. clk goes in
               the clock column.
=============  ================================================================

A product bit is decoded from both rails, one above 90% of VDD and the other
below 10%, or for the baseline from its one output. A wrong product, a pair
that is not one high and one low, or a baseline output between the levels
fails the version, and a version that fails gives no figure. The energy of a
window is the trapezoid of the supply's power on ngspice's raw points
(``quflat.study.spread``), and the deck also integrates each supply's power
on a 1 pF capacitor. Every transition's energy from the trapezoids must agree
with the integrators within 0.1% of the largest transition energy, as in the
cell study. The peak current of a transition is the largest current of the
supplies it is counted on, each within its own window.

NED, NCD, NSD_E and NSD_I come from the 64 transitions as in the cell study.
Each has a floor from a second run of the same netlist over the first 8
counted pairs (with the pair after them) at twice the step resolution and a
ten times tighter reltol. The floor of a spread is the largest change of a
transition's deviation from its own run's mean between the two runs, so an
offset that moves every transition alike does not count (review R16). A
figure under ten times its floor is printed as not resolved. The binding
figure of a dual-rail version, NSD_E over the baseline's NSD_E, takes ten
times the floor where the version's NSD_E is not resolved, so the row passes
only if that upper bound lies below 1, and a baseline that is not resolved
gives no ratio.

Block study settings
~~~~~~~~~~~~~~~~~~~~

Two things set the settings. The routed blocks carry thousands of coupling
capacitors (7045 in the SPGAL block), and ngspice's default sparse solver
spent its time factoring them: 60 ns of the SPGAL block had not finished
after 160 s, while KLU took 11.7 s, and a three-transition run of the
CPO-SPGAL block gave the same energies to 0.01 fJ with both solvers. Every
deck therefore sets ``klu``. Then the integrators and the trapezoids part
after every source corner, where ngspice takes a backward Euler step. In the
adiabatic blocks that error grows with the largest step, and in the baseline
and SABL, whose 0.1 ns edges cut the step there anyway, it falls with a
tighter reltol. At reltol 1e-3 and a 1 ns step the SPGAL block disagrees by
1.66% and CPO-SPGAL by 1.10%, the baseline by 0.108%, and SABL by 0.22% even
at 100 ps.

The settings below are the cheapest found that agree within 0.1% at both
corners over three counted transitions. Over eight, they agree within 0.019%
to 0.085%, and the baseline, SPGAL and CPO-SPGAL decode all 8 products at both
corners. Processor time is per 80 ns period, measured while up to 14 runs
shared the 8 cores, so it is high by an unknown amount.

=========  ======  =====  ======  ============  ============  ===========
Version    reltol  Step   Floor   Agreement %   Agreement %   CPU s per
                          run     typical       slow          period
=========  ======  =====  ======  ============  ============  ===========
baseline   1e-5    1 ns   1e-6,   0.023         0.014         7.8 to 8.9
                          500 ps
SPGAL      1e-3    125    1e-4,   0.090         0.068         15.6 to 17.3
                   ps     62.5 ps
CPO-SPGAL  1e-3    150    1e-4,   0.083         0.058         19.0 to 21.7
                   ps     75 ps
SABL       1e-5    1 ns   1e-6,   0.031         0.017         17.7 to 17.8
                          500 ps
=========  ======  =====  ======  ============  ============  ===========

At these settings SPGAL's energies move by at most 0.032% of the mean against
a run at half the step and a tenth of the reltol, and the transitions'
deviations by at most 0.0026%. SABL's move by at most 0.059% and 0.021%.
Gear integration and ``trtol=1`` did not bring the adiabatic blocks under
0.1% at longer steps (0.37% and 1.31% for SPGAL at 1 ns).

Block study results
~~~~~~~~~~~~~~~~~~~

The run below is ``quflat.study.blocks.study``, which ``make block-study``
calls, at commit 30f4655, given the blocks that the eight-core CI run of
commit 6542f86 extracted by their absolute paths, 64 counted transitions at
both corners, with the 16 runs side by side on 8 cores. (At that commit
``make block-study`` itself would have failed, because it named the netlists
by relative paths that ngspice cannot follow from its run folders.) It took
2016 s and 11,777 s of processor time, 8975 s of it in the normal runs.

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - NSD_E %
     - NSD_E over the baseline's
     - NED %
     - NCD %
     - NSD_I %
     - Mean energy fJ
     - Floors NSD_E / NCD %
   * - baseline
     - typical
     - 11.94
     - 1
     - 50.57
     - not resolved
     - not resolved
     - 655.2
     - 0.093 / 1.377
   * - SPGAL
     - typical
     - 1.92
     - 0.161
     - 9.35
     - 13.14
     - 2.72
     - 313.0
     - 0.015 / 0.271
   * - CPO-SPGAL
     - typical
     - 2.53
     - 0.212
     - 11.17
     - 8.11
     - 1.93
     - 557.8
     - 0.016 / 0.153
   * - SABL
     - typical
     - no figure
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - 19 of 64 products wrong
   * - baseline
     - slow
     - 11.78
     - 1
     - 50.12
     - not resolved
     - not resolved
     - 531.6
     - 0.029 / 2.706
   * - SPGAL
     - slow
     - 1.77
     - 0.150
     - 8.82
     - 12.91
     - 2.72
     - 295.1
     - 0.010 / 0.125
   * - CPO-SPGAL
     - slow
     - 2.43
     - 0.206
     - 10.83
     - 8.13
     - 1.92
     - 542.7
     - 0.009 / 0.300
   * - SABL
     - slow
     - no figure
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - 16 of 64 products wrong

Both adiabatic versions lie far below the baseline at both corners, SPGAL at
0.15 to 0.16 of its NSD_E and CPO-SPGAL at 0.21. Every one of their figures is
resolved, and the integrators agreed within 0.057% to 0.089%. The short
paper's Table 1 gives its GF(2^4) multiplier at 0.18 um NED 10.7%, NCD 3.12%,
NSD_E 2.99% and NSD_I 0.89% for SPGAL, and 2.50%, 0.49%, 0.59% and 0.14% for
CPO-SPGAL. Our SPGAL version comes out close to its NED and NSD_E, but our
CPO-SPGAL version does not improve on SPGAL as the paper's does, and its mean
energy is 1.8 times SPGAL's. Whether the CPO-SPGAL block's routed rail pairs,
which differ by up to 35.7%, cause that is not shown yet. The baseline's peak
current is not resolved, because its tight run moves the deviations of the
sharp clock-edge peaks by 1.4%.

The SABL version decodes 19 of its 64 products wrong at the typical corner
and 16 at the slow one, so it gives no figure. The first is transition 4, the
pair (0, 2) after (14, 7), which comes out as 10. The same deck with every
gate's rails added to its wave (typical corner, reltol 1e-5, 1 ns, five counted
transitions) shows the operand registers
holding (0, 2) and the product registers' inputs already wrong 54 ns into the
cycle. The first wrong gates are the two sabl_xor3 instances u22_60 and
u43_37, which give Y low with A, B and C all high, and the sabl_xor2 after each
passes the error on. The settings do not cause it, since the same transition
fails at 1e-4 and 300 ps and at 1e-5 and 150 ps. In the block the three inputs
of a sabl_xor3 come from other SABL gates and rise one by one after CLK, while
the cell's own arcs and study start from settled inputs. A single sabl_xor3
fails the same way: with two pairs settled and the third rising after CLK, it
resolves to the wrong rail in several states at both corners.

Not built yet
-------------

``make block-study`` at commit a9c72fa, on the blocks that the CI run of
commit d52ca28 built, ran the bench at both corners side by side on 6 cores
(``taskset -c 2-7``, while a CI run took the other two) in 2768 s. The bench
wrote the same figures as the run above, to the last printed digit, and then
failed on the SABL version's products, so signoff took no value from it and
ended SIGNOFF FAIL, with the three NSD_E rows and the logic item of gf16_mul
without a value. The logic items of the three dual-rail blocks failed as
well, because signoff takes a command bench as the stand-in of the one cell
it names (gf16_mul), so gf16_study, which compares the four blocks, cannot
stand in for their logic.

The block study does not run in CI and is not yet a bench of
``signoff/gf16.toml``, because its cost does not fit CI. Its 11,777 s of
processor time would take about 98 minutes on 2 cores, beside the 41 minutes
of the rest of CI, against CI's limit of 100 minutes and the study's budget of
35, and it took 34 minutes on 8 cores against 12. The rows of the comparison
therefore stay in ``signoff/pending`` with the figures above. ``make study-all`` has not been run.

Hand check
~~~~~~~~~~

``python -m quflat blocks check`` runs the baseline's first 8 counted
transitions at the typical corner twice, the second time with 20 fF added on
p0. A cycle in which the product register raises p0 must draw C V^2 = 28.80 fJ
more from VDD, within 5% of it, and every other cycle must stay within 5% of
it. The first cycle is left out, since it replaces the register's level from
power-up. Run with the code of the commit that added the check, on the blocks
that the eight-core CI run of commit d52ca28 extracted, the one cycle that
raises p0 (transition 7) drew 29.05 fJ more, and the others moved by 0.48 fJ
at most. The energy and peak figures are also checked by hand on a two-stage
stand-in in ``tests/test_blocks.py`` (C V^2 / 2 (1 + 2RC/T) for a 20 fF stage
charged through 10 kohm from a 20 ns ramp, and C dV/dt for the peak).
