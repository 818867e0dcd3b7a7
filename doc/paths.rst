Discharge paths and energy of spgal_and2 and cpo_spgal_and2
===========================================================

The dummy section of cpo_spgal_and2 is meant to make every input state draw
its current through the same set of paths and charge the same set of nodes.
``python -m quflat paths`` checks both on the netlists that ``signoff
extract`` writes. It drives each cell through 17 power-clock cycles whose input
states visit every ordered pair of the four states once (a de Bruijn order
after one settling cycle), with the inputs as trapezoids of phase 0, PC as
the 80 ns trapezoid of phase 1, DIS in the idle quarter of phase 1 and 4 fF on
each output. All three waves come from ``quflat.models.clock``. The energy of a cycle is the integral of v·i of the PC source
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

In both cells the energy of a cycle depends only on the state it evaluates, to
the fourth digit, because DIS empties the outputs every cycle. The table gives
the energy from PC per cycle in fJ, from ``python -m quflat paths`` on the
layouts of commit a25291b, which drew the balanced cpo_spgal_and2 (168.7 s on
8 cores).

===================  =====  =====  =====  =====  ======
Cell and corner      00     01     10     11     Spread
===================  =====  =====  =====  =====  ======
spgal_and2 typ       4.11   5.40   5.05   3.53   34.5%
spgal_and2 slow      3.86   4.96   4.68   3.40   31.4%
cpo_spgal_and2 typ   10.48  10.53  10.90  10.81  3.8%
cpo_spgal_and2 slow  9.54   9.59   9.91   9.70   3.7%
===================  =====  =====  =====  =====  ======

The spread is (largest - least) / largest. The cell study's NED over its 16
transitions, from the ``signoff run`` of the same commit, is 34.54% and 31.41%
for spgal_and2 and 3.84% and 3.71% for cpo_spgal_and2 at the typical and slow
corners. The two goals of the library's configuration hold the NED of
cpo_spgal_and2 to a quarter of spgal_and2's at each corner; the run gives
shares of 0.111 at the typical corner and 0.118 at the slow one, against the
bar of 0.25.

The dummy section
-----------------

The energy that a state draws from PC follows the nodes that rise with the
output, not the depth of the path that holds the other output low. In state
01 the node q rises with Y_N through M7, in state 10 the node p through M3,
and in 00 and 11 no inner node of spgal_and2 rises. The drawn section adds
four inner nodes, each on a pair of devices gated by the two rails of one
input: r and t hang off Y_N through A_N and B_N and are emptied through A and
B, and u and v hang off Y through A and B and are emptied through A_N and
B_N. Every state then raises exactly two inner nodes with its output (00: r
and t, 01: q and r, 10: p and t, 11: u and v). No pair conducts from an
output to VSS, so the discharge paths stay as in the table above. M23 on DIS
gives Y_N one more drain, and the always-on cascodes M13 and M14 stay.

Two things of the layout decide whether that balance survives extraction.

* The six inner nodes must weigh the same. p and q join a single column of
  one device to a column shared by two, so each of r, t, u and v is drawn
  the same way: its two devices stand in two chains with a VSS column
  between them, and every inner node climbs on Metal2 to one bus level above
  the channel (``quflat.layout.channel``, ``buses``). With every capacitor taken
  out of the extracted netlist, so that only the devices as drawn remain,
  the two rails of each input of cpo_spgal_and2 draw the same charge within
  0.7%, against 37% for spgal_and2 (``benches/balance_devices.py`` at the
  typical corner), so the devices are balanced before any wire is.
* The output that rises must couple to the falling input rails alike in
  every state. The inputs of phase 0 fall during the hold quarter of PC1, and
  a rising output that lies beside a falling rail has PC make good the
  charge that the rail pulls out of it. Y_N rises in three states, in each of
  which one rail of B falls, so Y_N runs on the track between B and B_N. Y
  rises only in 11, where A and B fall, so Y runs on the lowest track beside
  B alone. A and A_N keep to the top tracks, A with a Metal2 pin because the
  buses leave no place where a router's via can reach a Metal1 pin there.

The order of the blocks sets how far Y and Y_N run beside the rails of B.
Each layout below was tried with the cell study's own deck on its extracted
netlist at both corners (the study's normal run only, without its floor and
in-context runs, and with the buses 0.175 um higher than drawn now). The NED
is over the 16 transitions.

=====================================================  =========  =========
Layout                                                 NED typ    NED slow
=====================================================  =========  =========
r, t, u, v in one column each, tracks as the router    22.0%      19.4%
chose them
Y_N between B and B_N, Y between A_N and B             11.7%      11.7%
as above with every inner node in two columns and Y    4.8%       4.6%
stretched to the length of Y_N (commit f9c3ba9)
cascodes first, Y beside B only                        16.8%      15.1%
drawn: u v, network, r t, cascodes, discharge pair     3.8%       3.7%
=====================================================  =========  =========

The third layout failed the setup search of the characteriser: A_N lay
beside Y for 2.83 fF, and its rising edge lifted the floating Y to 0.125 V,
above the 10% of VDD that the search allows the other output, at every
offset at both corners, and B did the same to Y_N at the slow corner. An
input rail lifts an output only where its rising edge must leave that output
low (A_N and B_N for Y, A and B for Y_N). In the drawn cell the only such
neighbour is B beside Y_N, at 1.53 fF, and every setup and hold search
passes.

The balance costs area and input charge. The cell is 17.76 um wide against
9.60 um for the section it replaces, and each input pin now loads its
driver with 7.5 to 8.9 fF in Liberty, about three times as much as before,
because every input gates five devices and runs beside an output for most
of the cell's width. The rail pairs are therefore not balanced at the
operating point (doc/study.rst, rail-pair balance).

cpo_spgal_xor2
--------------

The network of spgal_xor2 needs no dummy section. Every state holds its low
output through two paths of two devices and raises one inner node of each
network with its output (00: Y_N, m1 and m3; 01: Y, m2 and m3; 10: Y, m1 and
m4; 11: Y_N, m2 and m4), and with every capacitor taken out of its extracted
netlist the two rails of each input draw the same charge to 0.0%. Yet
spgal_xor2 spreads its energy by 22.7%, so the spread is the wiring's: Y
carries 6.5 fF of extracted capacitance against 5.2 fF on Y_N, and Y runs
beside A for 1.23 fF, so that state 10, in which A falls during the hold
quarter, draws 9.52 fJ against 8.27 fJ for state 01 (``python -m quflat paths
spgal_xor2`` on the layout of commit 4497b9a, typical corner).

cpo_spgal_xor2 keeps the network and redraws it.

* Each inner node stands in the middle of a chain of two devices between Y
  and Y_N, gated by the two rails that join it to the outputs, and at the end
  of a chain of two devices to VSS beside it, so all four are drawn alike and
  their Metal2 buses have the same length at the same level.
* An output that rises is loaded by each falling input rail beside it (the
  first section of the cpo_spgal_and2 study above). Y rises in 01 (A_N and B
  fall) and 10 (A and B_N fall), and Y_N in 00 (A_N and B_N) and 11 (A and
  B). Each output must therefore lie between one rail of each of its two
  states, over the same length: Y runs between A and B, and Y_N between B
  and A_N, with A_N drawn as far as B along Y_N.
* Every rail of an XOR2 is high in a state in which each output stays low, so
  every rail beside an output can lift it while it floats low in the setup
  and hold searches. A second discharge pair adds the same capacitance to
  both outputs, and keeps those kicks below 10% of VDD.

Each layout below was tried with the paths study's deck on its extracted
netlist at the typical corner, and its setup and hold searched in every state
at both corners, with trial scripts that were not committed. The spread is
over the 16 transitions; the figures of spgal_xor2 and of the drawn layout
are the cell study's at the typical corner in the ``signoff run`` of the
commit that drew cpo_spgal_xor2, which gives the drawn layout 2.13% at the
slow corner.

=====================================================  =======  ===========================
Layout                                                 Spread   Setup and hold search
=====================================================  =======  ===========================
spgal_xor2 as drawn                                    22.7%    passes
spgal_xor2's chains with an empty column between       7.3%     not run
each, tracks B Y B_N Y_N A A_N
inner nodes between their output gates, tracks         5.8%     not run
A Y B Y_N A_N B_N
as above with A_N and Y drawn further                  3.9%     B in state 11 at the slow
                                                                corner: B lifts Y to
                                                                0.1084 V (limit 0.108)
as above without the empty column between the          5.7%     A in state 11 at the slow
networks and with the B network's chains turned                 corner
tracks A Y_N A_N Y B_N B                               7.8 to   not run
                                                       9.0%
drawn: the fourth row with a second discharge pair     2.6%     passes; setup at most
                                                                1.6 ns, hold at most 2.3 ns
=====================================================  =======  ===========================

The channel router finds no track assignment for the balanced orders in
spgal_xor2's own column arrangement: its Metal2 risers in almost every column
leave no place where a router's via reaches the input pins on the lower
tracks. The drawn arrangement has two empty columns before the discharge
pairs and Metal2 pins for A and B.

Schematic trials
----------------

``benches/cpo_variants.py`` runs the paths study on plain schematics at the
typical corner for a series of dummy sections. It chose the section above
before any of it was drawn.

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

The drawn cell is the last row. The schematic figures carry no junction or
wiring capacitance, so they chose the section but do not predict the drawn
cell: on the first layout the same section spread its energy by 22%.
