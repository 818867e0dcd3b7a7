Characterisation
================

The Liberty files ``lib/quflat_typ_1p20V_25C.lib`` and
``lib/quflat_slow_1p08V_125C.lib`` and the specify blocks of the Verilog
models come from our own ngspice runs on the netlists that ``signoff extract``
writes (``build/extracted/CELL.spice``, with Magic's parasitic capacitance).
``make lib`` extracts the cells and runs ``python -m quflat characterise``,
which writes both files into ``build/lib`` and the models into
``build/verilog``. ``make views`` copies them over the committed ones.

Every run is a single-threaded ngspice process in a folder of its own under
``build/characterise/CELL/CORNER``, and up to one run per core goes at once.
The corners are read from the locked limits of the specification.

=================  ======  ======  ===========
Corner             Models  VDD     Temperature
=================  ======  ======  ===========
typ_1p20V_25C      mos_tt  1.20 V  25 °C
slow_1p08V_125C    mos_ss  1.08 V  125 °C
=================  ======  ======  ===========

Tables and thresholds
---------------------

Delays run from 50% of the input edge to 50% of the output edge, and
transitions are the 20% to 80% times. The input is a straight ramp whose 20%
to 80% time is the table's input transition. Each table has three input
transitions (0.02, 0.08 and 0.3 ns) and three loads (1, 4 and 16 fF). The
load sits on the measured output only, and the other output is left open.
Waveforms are written with ``wrdata`` and
measured by ``quflat.models.measure``, which is held to a hand calculation of an RC
low-pass driven by a ramp (within 1%, ``tests/test_measure.py``). Input
capacitance is the charge drawn from the pin's source over a 0 to VDD ramp,
divided by VDD.

The runs themselves are tested the same way. ``tests/test_sabl_figures.py``
and ``tests/test_adiabatic_figures.py`` run each kind of characteriser run and
each own bench in ngspice on a stand-in cell with the real cell's name and
ports, built from delay lines, resistors, capacitors, switches and
behavioural sources, whose delays, transitions, residual, setup and hold,
capacitance and energy per cycle follow from a formula in the test. For
example, the clear arc of a stand-in whose DIS drains a fixed residual
through a conductance that follows DIS must come out where the closed form of
that discharge puts it. ``tests/test_decks.py`` replaces ngspice
with a stub and reads every deck back: thresholds, edge times and slews
against the table index, loads, DIS levels and PWL times.

The specify block of each model takes its delays from the typical Liberty
file, at the middle table point (0.08 ns, 4 fF).

sabl_and2
---------

The arcs from CLK are split by ``when`` into the input states that reach each
output, so the states 00, 01 and 10 keep their own CLK to Y_N tables. Each arc
carries the rising delay (evaluation) and the falling delay (precharge). The
data arcs (A and B to Y, A_N and B_N to Y_N) are measured with the other pair
settled and the rail rising 1.5 ns after CLK, as for a SABL gate that follows
another one in the same evaluation. Every SABL run starts as in a 12.5 MHz
block (SABL start, below). ``signoff`` does not simulate the data arcs, so our
benches ``data_arcs`` and ``cycle_arcs`` hold them (Own benches, below).

The states 01 and 10 of sabl_and2 discharge the false side through different
paths. In 01, x falls through A_N and B in series, and in 10 through B_N
alone, so 01 is always the slower. The table gives the CLK to Y_N rising delay
from ``make lib`` of the commit that takes the SABL arcs after a whole
precharge.

=================  ============  ======  ======  ==========  ===========
Corner             Point         01      10      Difference  Share of 01
=================  ============  ======  ======  ==========  ===========
slow_1p08V_125C    0.02 ns 1 fF  438 ps  348 ps  90 ps       20%
slow_1p08V_125C    0.08 ns 4 fF  532 ps  437 ps  94 ps       18%
slow_1p08V_125C    0.3 ns 16 fF  799 ps  698 ps  101 ps      13%
typ_1p20V_25C      0.02 ns 1 fF  260 ps  208 ps  52 ps       20%
typ_1p20V_25C      0.08 ns 4 fF  327 ps  273 ps  54 ps       17%
typ_1p20V_25C      0.3 ns 16 fF  511 ps  458 ps  53 ps       10%
=================  ============  ======  ======  ==========  ===========

The difference exceeds 5% and 2 ps at every table point of both corners, so
sabl_and2 carries the planted A/B swap fault. The patch
``tests/faults/ab_swap_sabl_and2.patch`` exchanges A with B and A_N with B_N in
the pull-down network, in both the schematic and the layout generator, and the
committed Liberty then no longer describes the cell. Because the channel router
places each pin at the gate it drives, the pins A and B trade places in the
swapped layout, so the committed LEF no longer matches either. In the
``signoff run`` of the commit that takes the SABL arcs after a whole
precharge, the arcs check caught the fault on the CLK to Y_N delay of state
01 at 0.08 ns and 16 fF (433.6 ps in the table, 395.5 ps from the swapped
cell).

SABL start
----------

A SABL gate in a 12.5 MHz block evaluates for 40 ns and precharges for 40 ns.
During the precharge the inner nodes of its pull-down network charge through
whichever input transistors are on. They charge slowly, below threshold, so
the charge they hold when CLK rises depends on how long the precharge lasted,
and the evaluation must remove it before an output can rise. Every SABL run
therefore starts as in the block. ngspice's operating point is taken with CLK
high and the inputs in the arc's state, CLK begins to fall at 0.5 ns, and it
begins to rise 40 ns later, at the edge that is measured.

===========  ===============================================================
Arc          Inputs
===========  ===============================================================
CLK          held in the arc's state for the whole run, as an operand
             register holds unchanged data
data         the other pairs held as for a CLK arc; the rail itself high in
             the evaluation before, falling 0.2 ns after CLK begins to fall
             and rising 1.5 ns after CLK begins to rise, as the output of a
             SABL gate upstream
===========  ===============================================================

The 0.2 ns is part of a data arc's start, because the data of the
evaluation before keeps charging the inner nodes until it falls. It is
the first fall of a SABL output from its tables (0.14 to 0.23 ns, see "SABL
clocking and the flip-flop"). An operating point with CLK low stands for a
precharge of unbounded length, which leaves the inner nodes charged far above
what 40 ns does.

These runs step at 10 ps at most, because the precharge takes most of each
run. On the extracted netlists of the commit
that takes the SABL arcs after a whole precharge, every SABL arc's table at
both corners took 2908 s of processor time at 5 ps and 1472 s at 10 ps. No
delay moved by more than 0.36% (0.5 ps) at any table point, and no figure by
more than 1 ps.

spgal_and2
----------

spgal_and2 is described in Liberty as two set-only flip-flops on PC, one for
each output, cleared by DIS (``next_state`` is ``YS|(A&B)`` for Y and
``NS|A_N|B_N`` for Y_N). A risen output holds on PC until DIS clears it, as
the cross-coupled PMOS keep it there, and no output ever falls at a PC edge.
The Verilog model is generated from the same groups. ``signoff`` judges the
cell by its operating sequence, written as ``vectors`` in
``signoff/quflat.toml``. For each input state the sequence clears the outputs
with DIS, applies the inputs, raises PC, removes the inputs while PC is high
(as the phase before recovers), lowers PC and raises DIS again. ``legal``
forbids PC and DIS high together. The step where PC falls is not judged,
because the PMOS leave 0.4 V or so on the high output when PC reaches 0 V and
no receiver reads it then. DIS clears it in the next step, which is judged.

PC carries the rising arcs to Y and Y_N, split by ``when`` like those of
sabl_and2. Its index is a narrow band around the 20 ns ramp (20% to 80% times
of 11.4, 12 and 12.6 ns). The output follows PC with a lag of about the PMOS
threshold, so the output transition is almost as slow as PC itself. DIS carries
a clear arc to each output, and the data pins carry a scalar setup and hold
against the rising PC, each found by bisection in one ngspice process. Both
are taken between the 50% points of PC and of the 0.1 ns data edge. The
Liberty files before the deck tests started that edge at the trial time
instead of centring it there, which made setup 50 ps too long and hold 50 ps
too short. With the edge centred, 15 of the 16 setup and hold values of
spgal_and2 and cpo_spgal_and2 at the typical corner and 11 of 16 at the slow
corner moved by one bisection step (62.5 ps), every setup shorter and every
hold longer, and the others stayed (``make views`` of that change). A run
passes when the output is above 90% of VDD at the end of the hold quarter and
the other output has stayed below 10% since PC began to rise, because a
receiver would take a glitch on the other rail for data.

The search runs over 16 ns centred on the middle of the PC rise, in eight
bisections of 62.5 ps, and first tries both ends of that window: the passing
end must pass and the far end must fail, or the run stops with an error.
Until the balanced cpo_spgal_and2 was drawn, the window was 8 ns and only its
passing end was tried. The setup of A of the new cell at the typical corner
lies beyond that window's far end, and the search returned the window's edge,
3.9375 ns, which the constraints bench then found wrong at its trial 0.3 ns
past it. With both ends tried, a boundary outside the window can no longer
pass as a figure. The wider window leaves every boundary that lay inside the
old one where it was, because the bisection reaches the same 62.5 ps steps.
In ``make views`` of that change three setups moved by one step (B of
spgal_and2 at both corners, A of cpo_spgal_and2 at the slow corner), and the
old window run again on the same netlists gives the same three values, so
they moved with the Metal2 pin ends that the change also shortened, not
with the window. The setup and hold search of saff tries its far end too.

Every offset that a search tries lies on the 62.5 ps grid of its window, and
halving between a passing and a failing grid point ends on the same pair of
neighbours wherever it starts, so a search from any bracket on the grid gives
the value of a search over the whole window. The characteriser uses that in
three ways. It first tries the value of the committed Liberty file and its
neighbour one step to the failing side, two runs in one ngspice process. Where
every state of the rail stores its data at the value and one state loses it
beside it, the value stands. Where a state loses its data at the value, only
that state is searched, and where every state keeps it beside the value, every
state is. A committed value whose bracket leaves the window is not tried, so
that a boundary outside the window still stops the run. A search at the second corner starts 1 ns either side of the first
corner's value, which takes seven runs instead of ten, and only where the
boundary has moved out of that bracket does the whole window follow. A rail
held in two states runs first the state that set the setup at the first
corner, and each further state tries the largest value found so far before
anything else. One run there shows whether the state can raise it. The saff
searches try the committed value in the same way, after the run with the data
long settled that sets the delay limit. A trial passes only where its pass
condition holds, so a measure that fails (the output never rises) fails the
trial. ``python -m quflat characterise --fresh`` searches every window whole.

saff drives D_N as the complement of D in every run, so each deck of a D_N
search is the deck of the D search with the other edge, and a unit test reads
them back to show it. D_N therefore takes the setup and hold of D with rise
and fall exchanged, and its four searches are not run.

spgal_xor2, cpo_spgal_xor2, dr_buf and sabl_xor3 are characterised in the
same way, in Liberty files of their own (``lib/quflat_next_CORNER.lib``), so that the
central cells' files are made and judged without them. dr_buf has one pair: a
PC arc to Y in the state A=1 and to Y_N in A=0, a DIS arc to each output, and
a setup and hold of A against the PC that raises Y and of A_N against the PC
that raises Y_N. sabl_xor3 has a CLK arc for each of its eight states, and
each of its six rails decides the output in all four states of the other two
pairs, so it has 24 data arcs. A rail raises each output in two of those
states (A raises Y with B=C=0 and with B=C=1), so its data arcs carry the
other pairs' levels in ``when``, which those of the two-input cells need not.

A rail of an AND2 decides the output in one state, and a rail of an XOR2 in
two (A in 11 and 10, for example). The search runs in each such state, in a
folder of its own, and Liberty takes the largest setup and the largest hold
over them. A search whose far end passes as well sets nothing for that state,
and a pin with no state that bounds a kind stops the run. This came up with
cpo_spgal_xor2: with A withdrawn early in state 11 both outputs float, and
the balanced layout lets Y_N win that race, so the hold search of A in 11
passed at its far end. The first search, which ran one state a pin and
stopped there, then gave no value at all. The constraints bench follows the
same rule: the trial 0.2 ns on the safe side must store the data in every
state, and the trial 0.3 ns past the value must fail in at least one. For
spgal_xor2 the change moved the values to the worse of its two states (the
hold of A at the slow corner, for example, from 2.0 ns in state 11 to
3.44 ns in state 10, in the characterisation that wrote the committed
Liberty files).

Each PC arc starts as in the four-phase clock. The inputs are set while DIS is
high, DIS falls over 1 ns, and PC starts to rise 2 ns later. When DIS falls it
leaves the low outputs some 40 mV below VSS, which slows the arc by several
percent against a start with DIS long low. The tables first started with DIS
long low, and ten PC-arc items of the arcs check then differed from them by
5.6 to 9.2%. They stood in ``signoff/pending`` under a 'tool:' reason that
blamed the charge that earlier cycles of the check's own sequence leave on
the inner nodes. That reason was wrong. With the start of the four-phase
clock, every arcs item passes (178 of 178 in ``signoff run --only
logic,liberty,arcs,rebuilt`` after ``make views`` of that change), with the
sign-off vectors that apply the inputs while DIS is high and also with the
earlier ones that apply them as DIS falls. The
bench pc_arcs holds every PC arc table against a ``.meas`` simulation from the
same start.

spgal_and2 does keep charge on its inner nodes when DIS falls before the new
inputs rise. ``benches/pc_history.py`` does that, and there the PC to Y_N
delay of state 01 moves from 1334 to 1527 ps with the state of the cycle before
(typical corner). In the four-phase clock DIS falls while the inputs of the
next cycle are already up, so it also empties the inner nodes that those
inputs join to the outputs, and the cell study finds no memory within its
floor (``doc/study.rst``).

The DIS clear arc cannot be taken between 50% points, because the output holds
only the residual when DIS rises. Its delay runs from DIS at 50% to the output
at half its residual, and its transition from 80% to 20% of the residual. A
comment in the Liberty file says so.

Figures of spgal_and2 at the middle table point, from ``make views`` of the commit that started the PC arcs as in the four-phase clock:

====================  ========  ==============  ===============
Arc                   State     typ_1p20V_25C   slow_1p08V_125C
====================  ========  ==============  ===============
PC to Y rise          11        1422 ps         2284 ps
PC to Y_N rise        00        1415 ps         2275 ps
PC to Y_N rise        01        1604 ps         2491 ps
PC to Y_N rise        10        1571 ps         2454 ps
DIS to Y clear        11        141 ps          216 ps
====================  ========  ==============  ===============

Own benches
-----------

``signoff`` does not simulate the data arcs of sabl_and2, nor the clear arcs,
setup and hold of spgal_and2, because no allowed input sequence shows them.
Benches of ours (``python -m quflat bench NAME``) hold them at both
corners, each measuring with ngspice ``.meas`` statements on the extracted
netlist, a second method beside the waveforms of the characteriser. Their
limits are rows of ``signoff/quflat.toml``.

============  ==========================================  =================
Bench         Figure and limit                            Cell
============  ==========================================  =================
asymmetry     state 01 above 10 by at least 5% and 2 ps   sabl_and2
data_arcs     every data-arc table within 5% or 2 ps      sabl_and2, sabl_xor2,
                                                          sabl_xor3
cycle_arcs    every CLK and data-arc table within 5% or   sabl_and2, sabl_xor2,
              2 ps from other starts of a 12.5 MHz        sabl_xor3
              block, and no run resolved late or to the
              wrong rail
discharge     residual at most 50% of VDD                 spgal_and2
discharge     DIS to below 10% of VDD within 1 ns         spgal_and2
discharge     every clear-arc table within 5% or 2 ps     spgal_and2
constraints   setup and hold pass 0.2 ns inside and       spgal_and2
              fail 0.3 ns outside the Liberty value
============  ==========================================  =================

In the ``signoff run signoff/quflat.toml`` of the commit that routed the
library block, the residual was at most 0.44 V (37% of VDD) at the typical
corner and 0.41 V (38%) at the slow one, for both adiabatic cells, and DIS
cleared it within 0.20 ns and 0.29 ns. The asymmetry bench found 01 slower
than 10 by 61 ps (17%) typical and 106 ps (18%) slow, the same delays as the
characteriser to within 1 ps. The least margins of the tables against the
benches were 14 ps (data arcs), 3 ps (clear arcs) and 67 ps (PC arcs), and
every setup and hold trial behaved as its Liberty value says.

asymmetry and data_arcs start their runs as the characteriser does (SABL
start, above). cycle_arcs runs every CLK and data arc of the SABL cells at the
middle table point from other starts that a 12.5 MHz block gives, so that a
table that fits only the characteriser's start shows. Each CLK arc follows an
evaluation of the complementary state, with the inputs set 0.2 ns after CLK
begins to fall, as by an operand register on CLK_N. Each data arc runs twice:
with the other pairs set at that moment from their complements (settled), and
with them falling then and rising 0.5 ns after CLK begins to rise, as from
SABL gates upstream (upstream). A run whose output does not rise, or whose
other output passes VDD/2, has resolved late or to the wrong rail. It counts
in ``wrong_rail``, and its delay is taken as the whole run, so that its margin
fails. Each start has a row of its own.

In the ``signoff run signoff/quflat.toml`` of the commit that takes the SABL
arcs after a whole precharge, the asymmetry bench found 01 slower than 10 by
54 ps (16.6%) typical and 94 ps (17.8%) slow, and the least margin of the
data-arc tables against data_arcs was 12.6 ps. cycle_arcs gave these least
margins.

==========  ========  ===================  ===================
Cell        Start     typ_1p20V_25C        slow_1p08V_125C
==========  ========  ===================  ===================
sabl_and2   clock     9.5 ps               14.3 ps
sabl_and2   settled   12.2 ps              19.7 ps
sabl_and2   upstream  10.0 ps              17.7 ps
sabl_xor2   clock     9.2 ps               13.8 ps
sabl_xor2   settled   9.4 ps               18.0 ps
sabl_xor2   upstream  -7.2 ps              -2.6 ps
sabl_xor3   clock     10.1 ps              15.1 ps
sabl_xor3   settled   -1501 ps, 1 wrong    -1199 ps, 1 wrong
sabl_xor3   upstream  -1526 ps, 2 wrong    -1193 ps, 2 wrong
==========  ========  ===================  ===================

sabl_and2 holds every arc from every start. sabl_xor2 misses in one arc. B
to Y with A = 0 takes 315 ps (typical) and 509 ps (slow) when A rises after
CLK, and its tables, which give the run with A settled (338 and 537 ps), lie
7.3% and 5.5% above that. Its delay follows when the other pair arrives, so
no one table holds both starts to 5%, and the table keeps the slower one.
sabl_xor3 holds its CLK arcs. With the other pairs set from their complements
it resolves to the wrong rail from A with B = C = 0, and from A with B = C = 1
it takes 608 ps (typical) and 873 ps (slow), against tables of 512 and 805 ps.
With the other pairs rising after CLK it resolves to the wrong rail from B
with A = C = 1 and from C_N with A = 1 and B = 0, and most of its other data
arcs miss 5%, with tables from 16% above the runs to 19% below them. These
rows stay in ``signoff/pending``.

CI time
-------

CI builds and judges the library in three stages after the unit tests (see
the README). Nearly all of their time goes to single-threaded ngspice runs,
so on two cores each stage is bound by processor time, and on eight cores by
its longest single task. ``make profile`` prints, from the build folder of
the last CI run, each step with its wall and processor time and the core
count, each check of each ``signoff run`` with its wall time (signoff keeps
no processor time of its checks), each bench run, and each characterisation
task summed by cell, kind and corner. Every ngspice run leaves its wall and
processor seconds in ``times.json`` beside its deck, and every bench of ours
leaves its own in ``quflat_times.json`` in its signoff run folder.

The table gives the wall time of ``.ci/run`` on clean clones with an empty
HOME, pinned with ``taskset -c 0,1`` for two cores. The first cuts went in
between commit fe12ac2, which shared the XOR2 rail function, and commit
6d11082, which put the rows of the later cells first in the whole run. The
last one, an arc's table in one ngspice process, came with commit b8aa8af,
which also runs the demonstrator's four flows, their sign-off and the rail
pairs after the library's stages. The eight-core runs after 6d11082 are those
of commit f2b7849, which changed only tests and documents since, and of commit
d52ca28, which has the batches and the block study's unit tests. Commit
995ce13 takes every SABL arc after a whole precharge (SABL start, above) and
adds the cycle_arcs benches, and its next commit, 8f20c4c, changed documents
only.

==========================  =======  =======  =======  =======  =======  =======  =======  =======
Step                        2 cores                             8 cores
--------------------------  ----------------------------------  ----------------------------------
Commit                      fe12ac2  6d11082  b8aa8af  8f20c4c  fe12ac2  f2b7849  d52ca28  995ce13
==========================  =======  =======  =======  =======  =======  =======  =======  =======
install and unit tests      120 s    210 s    184 s    169 s    131 s    154 s    224 s    154 s
central stage               848 s    541 s    359 s    424 s    349 s    170 s    160 s    148 s
next stage                  974 s    629 s    375 s    575 s    347 s    198 s    139 s    194 s
whole library sign-off      1744 s   1429 s   1121 s   958 s    621 s    376 s    329 s    305 s
the three stages together   3566 s   2599 s   1855 s   1957 s   1317 s   744 s    628 s    647 s
demonstrator's steps                          447 s    292 s                      249 s    165 s
all of CI                   3691 s   2814 s   2487 s   2418 s   1453 s   902 s    1101 s   966 s
==========================  =======  =======  =======  =======  =======  =======  =======  =======

In the eight-core run of 995ce13 the SABL arc tables took 1484 s of
processor time (sabl_xor3 996 s in its 64 arcs), and the cycle_arcs benches
340 s. The two-core run of 8f20c4c had the host to itself.

On two cores the runs of fe12ac2 and b8aa8af shared the host with other work
on its other cores (for b8aa8af two builds of ``make lib`` and then block
study runs), which slows a pinned run as well. The cell study's benches,
whose code did not change between 6d11082 and b8aa8af, took 1624 s and 1277 s
of processor time in the two runs, so processor times compare between runs
only to about 20%.

In the two-core run of b8aa8af the whole sign-off spent 1097 s in its spec
check, which runs the benches, with logic (221 s), arcs (282 s), abutment
(83 s), routed (74 s) and drc (58 s) beside it, and 22 s in the faults that
follow. The benches took 1927 s of processor time: the cell study 1277 s, the
mismatch samples 288 s, the constraints benches 194 s and the other benches
168 s. Characterisation took 1023 s of processor time in both stages: 798 s
in the arc tables (sabl_xor3 288 s in its 64 arcs), 186 s in the setup and
hold of the adiabatic cells and saff, and 39 s in the pin capacitances. In
the run of 6d11082 the arc tables alone took 1385 s.

What was cut
~~~~~~~~~~~~

No check, corner, transition, state, sample or table point was dropped, and
every search keeps its grid. The cuts are these.

=========================================  ===========================================================
Cut                                        Effect
=========================================  ===========================================================
Setup and hold from the committed value    two runs for each state and kind where the value still
                                           brackets the boundary, against ten (twelve for saff); the
                                           searches took 278 s of processor time after, against
                                           1140 s of ngspice time before
Second corner near the first, and states   seven runs instead of ten, and one run for a state that
that cannot raise the value                cannot raise the value; these serve only where a committed
                                           value misses
saff's D_N from D's searches               half the saff searches, whose decks are equal
Shorter arc runs                           clock arcs end 1.5 ns after the falling CLK edge (4 ns
                                           before), data arcs 2 ns after the data edge (4 ns), PC arcs
                                           1 ns after the ramp (5 ns), and the data_arcs and pc_arcs
                                           benches likewise
Balance from the study's normal run        the 18 balance runs, each a repeat of a study run
Study runs side by side                    the normal, floor and in-context runs of one bench share
                                           the cores, so the longest bench no longer runs on alone
Later cells' rows first                    the study of sabl_xor3 starts early in the whole run
Library block routed beside                the flow reads only the committed views and the new GDS
characterisation
A/B swap fault on sabl_and2 alone          its build rebuilds one cell and its arcs check judges one
                                           cell, so the faults took 32 s against 180 s
Next stage extracts its own cells          the central cells' netlists are already there
An arc's table in one ngspice process      ngspice reads the kit's models once for the nine points of
                                           an arc, not once a point (below)
=========================================  ===========================================================

An arc run stops at least 0.7 ns after the last crossing that any of its
table points measures (the smallest margin is a data arc of sabl_xor3 at the
slow corner), and ngspice's points up to a moment do not depend on where the
run stops: the points of a clock arc of sabl_xor3 stopped at 7 ns equal,
digit for digit, those of the same run to 9.27 ns, all but the last three
before the earlier stop. A crossing past the stop fails the run.


ngspice reads the kit's models and the cell in about 0.33 s, against 0.75 to
0.9 s for a whole arc run (sabl_xor3, B_N to Y_N at the typical corner, one
core). So the characteriser writes one deck for every table point of an arc
(``characterise.batch_deck``). The circuit is read once, and before each
transient ``alter`` sets the PWL sources and the load that differ from the
run before, and ``wrdata`` writes that run's wave. A batch may not change a
DC level or which outputs carry a load, and fails if asked to. On the nine
points of that arc the batch took 2.9 s against 5.2 s for nine decks of their
own, and every wave equals that of its own deck digit for digit. The unit
tests compare a batch with decks of their own on a stand-in of kit
transistors (``tests/test_batch.py``). In ``make lib`` of every cell, each
build on three cores of its own with the other beside it, the arc tables took
789 s of processor time in 164 batches, against 1070 s in 1476 runs at commit
0bb5cec.

The figures did not move. The Liberty files that the characterisation of the
run of 6d11082 wrote equal the committed ones in all 4908 lines of their
cells, and so did those of the run of commit b0ec1db, which had every cut but
the committed values and the bench order. Between the whole sign-off before
and after those cuts, every one of the 174 figures in ``report.json`` and
every item's verdict of every check are the same (the lock check aside, which
the run before could not make from where its clone lay), all 534 figures of
the study benches (floors included) are equal to the last bit, and the 240
balance figures equal the printed digits of the former balance bench. For the
batches, ``make lib`` at 0bb5cec and at b8aa8af wrote the four Liberty files
byte for byte alike, equal to the committed ones, and the whole sign-off of
the two-core CI run of b8aa8af and that of the eight-core CI run of 0bb5cec
agree in the status and text of all 696 items of their checks and in all 174
figures.

On two cores the three stages now take 1957 s (8f20c4c), inside their 40
minutes (2400 s), and all of CI 2418 s, inside the 60-minute goal. On eight
cores they take 647 s (995ce13) against 15 minutes.
