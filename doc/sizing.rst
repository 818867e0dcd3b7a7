Device sizing
=============

The widths in the schematic of spgal_and2 come from short ngspice runs on the
schematic itself. We started every device at 0.50u and changed a width only
where a bench showed a reason. The widths of sabl_and2 are set by its layout
row, and the runs here check that the cell works at those widths. Every device
has L = 0.13u and one finger. The header of each CDL file repeats the widths
and the reason for them.

Note that these runs simulate the hand-written CDL as a plain schematic netlist
with the kit's PSP models. There are no layout parasitics and no mismatch, and
the inputs are ideal sources except in the chain bench. Characterisation on the
netlist that ``signoff extract`` writes comes later and will move these
numbers.

Running the benches
-------------------

Each deck in ``benches/sizing/`` runs at one corner through
``benches/sizing/run.py``, for example::

    python3 benches/sizing/run.py spgal_and2 slow_1p08V_125C

The script makes a fresh run folder ``build/sizing/DECK/CORNER``, copies the
deck and the kit's ``.spiceinit`` into it, writes ``corner.inc`` with the
corner's model section, supply and temperature, and runs ``ngspice -b`` there
with ``PDK=ihp-sg13g2``. Each deck sets ``num_threads=1``. The script prints
the ``.meas`` results and fails when ngspice reports an error or a failed
measurement. The corners are read from ``signoff/quflat.limits.toml``.

=================  ======  ======  ===========
Corner             Models  VDD     Temperature
=================  ======  ======  ===========
slow_1p08V_125C    mos_ss  1.08 V  125 °C
typ_1p20V_25C      mos_tt  1.20 V  25 °C
=================  ======  ======  ===========

The kit's MOS models are subcircuits, and ngspice binds an M card only to a
built-in model. The script therefore copies each CDL into the run folder with
its M cards renamed to X cards and nothing else changed. A trial width is given
with ``--width`` together with a run folder suffix, for example
``--tag hold0.15 --width M1=0.15u --width M2=0.15u``, and the trials below are
named by that suffix. The decks state the clock times themselves rather than reading them
from quflat's clock module.

spgal_and2
----------

The network is our reconstruction from the text of "Current Pass Optimized
Symmetric Pass Gate Adiabatic Logic for Cryptographic Circuits" (Sections 3
and 4), because the paper's schematic figure was not available to us. M1 and
M2 hold the data from PC, M3 to M10 form two fully connected AND/NAND networks
with A and B exchanged, and M11 and M12 empty both outputs while DIS is high.

===========  ==============  =====  ==============================================
Devices      Role            W      Reason
===========  ==============  =====  ==============================================
M1 M2        data hold PMOS  0.50u  At 0.15u the residual after recovery grows
                                    from 0.25 V to 0.37 V.
M3 to M10    network NMOS    0.50u  The low output stays below 1 mV. 0.15u passes
                                    as well, and we kept the layout's width.
M11 M12      discharge NMOS  0.50u  DIS empties the high output within 0.14 ns of
                                    its 14 ns pulse. 0.15u passes as well.
===========  ==============  =====  ==============================================

The bench ``benches/sizing/spgal_and2.cir`` drives PC with the 80 ns trapezoid
(20 ns each of rise, high, fall and low) and DIS with a pulse from 62 to 77 ns
with 1 ns edges. The inputs arrive as from a gate on the preceding phase. The
active rail rises from -20 to 0 ns, stays high while the cell evaluates and
falls during the cell's hold quarter, from 20 to 40 ns. Each output carries
2 fF. The first of five cycles only settles the cell, and the next four apply
AB = 00, 01, 10 and 11. The high level is read at the end of the hold quarter
(40 ns) and the residual at the end of recovery (60 ns). The discharge time
runs from the middle of the DIS edge (62.5 ns) until the high output is below
10% of VDD. The low output peak is the highest value of the other output during
evaluation and hold.

Results at the slow corner (``benches/sizing/run.py spgal_and2 slow_1p08V_125C``):

=====  ===========  ==========  ===========  ==============  ===============
State  High output  High level  Residual     DIS to 10%      Low output peak
=====  ===========  ==========  ===========  ==============  ===============
00     Y_N          1.0800 V    0.234 V      0.128 ns        0.22 mV
01     Y_N          1.0799 V    0.251 V      0.134 ns        0.28 mV
10     Y_N          1.0799 V    0.251 V      0.137 ns        0.28 mV
11     Y            1.0800 V    0.229 V      0.135 ns        0.51 mV
=====  ===========  ==========  ===========  ==============  ===============

Results at the typical corner (``benches/sizing/run.py spgal_and2 typ_1p20V_25C``):

=====  ===========  ==========  ===========  ==============  ===============
State  High output  High level  Residual     DIS to 10%      Low output peak
=====  ===========  ==========  ===========  ==============  ===============
00     Y_N          1.2000 V    0.231 V      0.057 ns        0.17 mV
01     Y_N          1.1999 V    0.251 V      0.063 ns        0.22 mV
10     Y_N          1.1999 V    0.251 V      0.066 ns        0.22 mV
11     Y            1.2000 V    0.224 V      0.060 ns        0.37 mV
=====  ===========  ==========  ===========  ==============  ===============

The high output follows PC to VDD, and the residual that the PMOS leaves when
PC has fallen is 0.22 to 0.25 V and depends on the state. DIS clears it long
before the end of the pulse at both corners.

Narrower devices were tried at the slow corner. The table gives the worst of
the four states.

==================  ===========  ========  ==========  ===============
Run                 Devices      Residual  DIS to 10%  Low output peak
==================  ===========  ========  ==========  ===============
(none)              all 0.50u    0.251 V   0.137 ns    0.51 mV
``hold0.15``        M1 M2        0.369 V   0.167 ns    0.52 mV
``network0.15``     M3 to M10    0.228 V   0.113 ns    0.85 mV
``discharge0.15``   M11 M12      0.241 V   0.181 ns    0.41 mV
==================  ===========  ========  ==========  ===============

sabl_and2
---------

The sense amplifier nodes are x and x_n. While CLK is high, x_n falls when
A·B is true and x falls otherwise, and the output inverters turn the falling
node into a rising Y or Y_N. The network's true and false top nodes are nt and
nf, m lies between A and B, and w is the common node above the footer.

======  =====  =====  ======  ====  =====================  =====
Device  Drain  Gate   Source  Bulk  Role                   W
======  =====  =====  ======  ====  =====================  =====
M1      x      CLK    VDD     VDD   precharge              0.42u
M2      x_n    CLK    VDD     VDD   precharge              0.42u
M3      x      x_n    VDD     VDD   sense amplifier PMOS   0.42u
M4      x_n    x      VDD     VDD   sense amplifier PMOS   0.42u
M5      x      x_n    nf      VSS   sense amplifier NMOS   0.40u
M6      x_n    x      nt      VSS   sense amplifier NMOS   0.40u
M7      nt     A      m       VSS   network                0.40u
M8      m      B      w       VSS   network                0.40u
M9      nf     A_N    m       VSS   network                0.40u
M10     nf     B_N    w       VSS   network                0.40u
M11     nt     VDD    nf      VSS   bridge, always on      0.40u
M12     w      CLK    VSS     VSS   footer                 0.40u
M13     Y      x_n    VDD     VDD   output PMOS            0.42u
M14     Y      x_n    VSS     VSS   output NMOS            0.40u
M15     Y_N    x      VDD     VDD   output PMOS            0.42u
M16     Y_N    x      VSS     VSS   output NMOS            0.40u
======  =====  =====  ======  ====  =====================  =====

The widths are set by the 3.78 µm row of the layout
(``cells/sabl_and2/sabl_and2.py``). The NMOS row, the PMOS row and the five
Metal1 tracks that the sense amplifier needs between them fit only with NMOS of
at most 0.40u and PMOS of at most 0.42u, because a 0.50u PMOS row leaves four
tracks. The table gives the margin of each group in the slow-corner run below,
against evaluation and precharge phases of 40 ns each.

===============  ==============================================================
Devices          Margin at slow_1p08V_125C
===============  ==============================================================
M1 M2, M14 M16   Both outputs are below 10% of VDD at most 345 ps after CLK
                 falls.
M3 to M6         The losing output stays below 2.2 mV.
M7 to M10, M12   Every CLK-to-output delay is at most 464 ps.
M11              Every internal node is below 4 µV at the end of each
                 evaluation.
M13 M15          The output rises from 10 to 90% within 304 ps into 10 fF.
===============  ==============================================================

The bench ``benches/sizing/sabl_and2.cir`` drives CLK at 12.5 MHz with a 50%
duty cycle and 100 ps edges, rising at 0 ns. The inputs change in the middle of
precharge (60 ns) and hold through the next evaluation, as the operand
registers deliver them. Each output carries 10 fF. The first of five cycles
only settles the cell, and the next four apply AB = 00, 01, 10 and 11. The
delay runs from CLK at 50% to the rising output at 50%. The losing output peak
is the highest value of the other output during evaluation. The return time
runs from CLK falling through 50% until the risen output is below 10% of VDD,
and the precharge level is the highest value of either output from 2 ns after
CLK falls to the next rising edge.

Results at the slow corner (``benches/sizing/run.py sabl_and2 slow_1p08V_125C``):

=====  ======  ===========  ===========  ==============  =========  ===============
State  Rising  CLK to       Output rise  Losing output   Return to  Precharge level
       output  output       10 to 90%    peak            10%
=====  ======  ===========  ===========  ==============  =========  ===============
00     Y_N     402 ps       289 ps       2.2 mV          345 ps     0.06 mV
01     Y_N     464 ps       304 ps       2.0 mV          343 ps     0.07 mV
10     Y_N     396 ps       290 ps       1.9 mV          342 ps     0.06 mV
11     Y       463 ps       304 ps       1.9 mV          342 ps     0.00 mV
=====  ======  ===========  ===========  ==============  =========  ===============

Results at the typical corner (``benches/sizing/run.py sabl_and2 typ_1p20V_25C``):

=====  ======  ===========  ===========  ==============  =========  ===============
State  Rising  CLK to       Output rise  Losing output   Return to  Precharge level
       output  output       10 to 90%    peak            10%
=====  ======  ===========  ===========  ==============  =========  ===============
00     Y_N     252 ps       185 ps       2.6 mV          224 ps     0.06 mV
01     Y_N     288 ps       194 ps       2.4 mV          222 ps     0.06 mV
10     Y_N     248 ps       186 ps       2.4 mV          222 ps     0.06 mV
11     Y       288 ps       194 ps       2.3 mV          221 ps     0.00 mV
=====  ======  ===========  ===========  ==============  =========  ===============

Both outputs return low in every precharge, and at the end of every evaluation
the internal nodes nt, nf, m and w are below 4 µV at both corners.

The state 01 discharges x through A_N and B in series and the state 10 through
B_N alone. At the slow corner the 01 delay is therefore 68 ps or 17% longer
than the 10 delay (464 against 396 ps), and at the typical corner it is 40 ps
or 16% longer (288 against 248 ps). The difference exceeds both 5% and 2 ps at
both corners.

With the footer at 0.70u, the output PMOS at 0.80u and every other device at
0.50u, as in the earlier sizing, the slowest delay at the slow corner is 371 ps
instead of 464 ps. This is the run ``earlier``, which sets those widths with
``--width``.

sabl_xor3
---------

sabl_xor3 keeps the sense amplifier, bridge, footer and output inverters of
sabl_and2 with their widths, and its network extends the XOR2 network of
sabl_xor2 by one level: A steers nt and nf onto m1 and m2 (M7 to M10), B steers
those onto p1 and p2 (M17 to M20), and C closes p1 or p2 to w (M21, M22).
Every inner node joins nt or nf in every state, and every state discharges its
node through three network devices in series, five with M6 (or M5) and the
footer. The network is our reconstruction of the XOR3D1 gate, whose paper
gives a figure and a transistor count (26, which counts its own frame), and
the CDL says so.

The row sets the widths, as for sabl_and2, so the bench checks that the
deeper stack still evaluates with margin at the slow corner. The bench
``benches/sizing/sabl_xor3.cir`` applies the eight states in turn with the
stimulus of the sabl_and2 bench and 10 fF on each output
(``benches/sizing/run.py sabl_xor3 slow_1p08V_125C``, and ``typ_1p20V_25C``).

==========================  ===============  =============
Quantity, worst state       slow_1p08V_125C  typ_1p20V_25C
==========================  ===============  =============
CLK to output               637 ps           389 ps
Output rise 10 to 90%       361 ps           227 ps
Losing output peak          1.26 mV          1.48 mV
Return to 10% after CLK     377 ps           246 ps
Inner nodes at the end      4.5 µV           0.9 µV
==========================  ===============  =============

The eight states agree within 0.3 ps, because every state discharges through
the same depth. The delay stays far inside the 40 ns evaluation phase. With
every network device and the footer at 0.80u (``--width M7=0.8u`` and so on
for M7 to M10, M12 and M17 to M22, with ``--tag wide``) the slow
corner's delay falls to 506 ps, which does not pay for the doubled input
capacitance, so the cell keeps 0.40u.

Hold after the inputs fall
--------------------------

In a pipeline a gate's inputs come from the phase before, which recovers
during the gate's hold quarter, so the gate must keep its output while its
inputs fall. The bench ``benches/sizing/spgal_and2_chain.cir`` chains two
spgal_and2 cells. Stage 0 runs on PC0 and stage 1 on PC1, 20 ns later, each
with its own DIS. Stage 0's Y and Y_N drive stage 1's A and A_N, and stage 1's
B is held at 1. Stage 0 gets A = B = 1 from the phase before, so its inputs
fall from VDD to 0 between 100 and 120 ns, in stage 0's hold quarter, while
stage 1 evaluates from Y0. Every output carries 2 fF of wire. The second cycle
is measured.

The case is judged at the typical corner, and the same deck was also run at the
slow corner.

======================================================  =============  ===============
Quantity                                                typ_1p20V_25C  slow_1p08V_125C
======================================================  =============  ===============
Lowest Y0 in stage 0's hold quarter (100 to 120 ns)     1.1985 V       1.0779 V
Y0 at the end of the hold quarter (120 ns)              1.2000 V       1.0800 V
Stage 0 inputs A and B at 120 ns                        0.000 V        0.000 V
Highest Y0_N from 80 to 120 ns                          2.1 mV         6.5 mV
Y1 at the end of stage 1's hold quarter (140 ns)        1.2000 V       1.0800 V
Highest Y1_N from 100 to 140 ns                         0.37 mV        0.51 mV
Lowest Y0_N while stage 0 recovers (120 to 140 ns)      -0.174 V       -0.141 V
======================================================  =============  ===============

At the typical corner stage 0's Y stays within 1.6 mV of VDD through its hold
quarter after its inputs have fallen, because M1 keeps it on PC while Y0_N
floats at ground. Stage 1 therefore evaluates correctly, and its Y reaches VDD
with Y1_N below 0.4 mV. The slow corner gives the same result. Note that the
floating Y0_N is pulled below ground, to -0.17 V, when Y0 follows PC down
during recovery. This only holds stage 1's A_N devices harder off.

What was not simulated
----------------------

These runs do not cover layout parasitics, mismatch, the ff, sf and fs corners,
or the energy of a cycle and its dependence on the data. The SABL bench applies
its inputs before CLK rises, so the data-input arcs of gates cascaded inside
one evaluation were not simulated. Apart from the chain bench, the spgal_and2
inputs are ideal trapezoids rather than the outputs of a real preceding gate.
