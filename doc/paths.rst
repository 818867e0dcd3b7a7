Discharge paths and energy of spgal_and2 and cpo_spgal_and2
===========================================================

The dummy section of cpo_spgal_and2 is meant to make every input state draw
its current through the same set of paths and charge the same set of nodes.
``python -m quflat paths`` checks both on the netlists that ``signoff
extract`` writes. It drives each cell through 17 power-clock cycles whose input
states visit every ordered pair of the four states once (a de Bruijn order
after one settling cycle), with the inputs as trapezoids of phase 0, PC as
the 80 ns trapezoid of phase 1, DIS in the idle quarter of phase 1 and 4 fF on
each output. All three waves come from ``quflat.clock``. The energy of a cycle is the integral of v·i of the PC source
from its rise to the next one, so energy returned during recovery counts as
negative. A 0 V source in the drain of every NMOS gives its current, and a
discharge path is a chain of devices whose gates are high from the output held
low to VSS. The charge it carried during evaluation and hold is its least
device charge.

Paths
-----

The cascodes M13 and M14 do what the short paper asks of them. In
spgal_and2 the states 00, 01 and 10 hold Y low through one or two
single-device paths, and in cpo_spgal_and2 every state holds its low output
through exactly two paths of two devices, all of them carrying current.

=====  ===========================  ===================================
State  spgal_and2                   cpo_spgal_and2
=====  ===========================  ===================================
00     M6 (1), M10 (1)              M10-M14 (2), M6-M13 (2)
01     M10 (1), M5-M4 (2)           M10-M14 (2), M5-M4 (2)
10     M9-M8 (2), M6 (1)            M9-M8 (2), M6-M13 (2)
11     M3-M4 (2), M7-M8 (2)         M3-M4 (2), M7-M8 (2)
=====  ===========================  ===================================

Energy
------

In both cells the energy of a cycle depends only on the state it evaluates,
to the fourth digit, because DIS empties the outputs every cycle. The table
gives the energy from PC per cycle in fJ, from ``python -m quflat paths`` on
the layouts of the commit that routed the library block. The run was repeated
after the stimulus was moved onto ``quflat.clock``, which writes each PWL time
once, and every figure came out the same.

===================  ====  ====  ====  ====  ======
Cell and corner      00    01    10    11    Spread
===================  ====  ====  ====  ====  ======
spgal_and2 typ       4.13  5.41  5.07  3.55  34.4%
spgal_and2 slow      3.87  4.98  4.70  3.42  31.2%
cpo_spgal_and2 typ   5.46  6.04  6.93  3.33  51.9%
cpo_spgal_and2 slow  5.07  5.62  6.37  3.20  49.7%
===================  ====  ====  ====  ====  ======

The spread is (largest - least) / largest. The dummy section does not do
what it is for. Equal paths do not give equal energy, because the energy
follows the nodes that ride up with the rising output, not the depth of the
path that holds the other one low. In state 01 the node q rises with Y_N
through M7, in state 10 the node p through M3, and in 00 and 11 no inner node
rises. The two dummies M15 and M16 give Y_N as many drains as Y, which the
plan expected to balance the outputs, but they only make Y_N heavier, so the
states that raise Y_N now cost more and the spread grows.

What was tried
--------------

``benches/cpo_variants.py`` runs the same study on plain schematics at the
typical corner for a series of dummy sections.

=============================================  ====  ====  ====  ====  ======
Variant                                        00    01    10    11    Spread
=============================================  ====  ====  ====  ====  ======
spgal_and2                                     1.88  3.23  3.23  2.21  41.8%
cascodes                                       1.88  3.23  3.23  2.21  41.8%
cascodes, two DIS dummies on Y_N               2.72  4.01  4.01  2.23  44.3%
cascodes, nodes r t on Y_N                     4.33  4.65  4.65  2.23  52.0%
cascodes, r t, four DIS dummies on Y           4.37  4.69  4.69  4.08  13.1%
cascodes, nodes r t u v                        4.35  4.66  4.66  4.71  7.6%
cascodes, r t u v, one DIS dummy on Y_N        4.72  5.03  5.03  4.72  6.2%
=============================================  ====  ====  ====  ====  ======

The nodes r and t hang off Y_N through A_N and B_N and are emptied through A
and B, and u and v hang off Y through A and B and are emptied through A_N and
B_N. With all four, every state raises exactly two inner nodes with its output,
and the spread falls from 42% to about 7%. That section has eight more
devices, each gated by one of the four inputs, and it does not fit the cell's
row: the four input nets, Y and Y_N then span the whole cell and take all six
Metal1 tracks of the channel, leaving none for p, q and DIS. The drawn
cpo_spgal_and2 therefore keeps the cascodes and the two drain dummies, and the
miss stands in ``signoff/pending``.
