Cell study
==========

The cell study measures how much each cell's supply energy and current depend
on its data. Every cell runs through all ordered pairs of its input states
(16 transitions for a two-input cell, 4 for saff) in a de Bruijn order, at
12.5 MHz, on the netlist that ``signoff extract`` writes, at both locked
corners. The kit's sg13g2_and2_1 with sg13g2_nand2_1 on the same inputs, and
sg13g2_xor2_1, run through the same order on their extracted netlists as the
plain-CMOS answer. ``python -m quflat study cells`` (``make study``) runs every
cell at both corners and prints the table below, and ``signoff run`` runs the
same code as one bench per cell and corner (``study_CELL``).

Stimulus and windows
--------------------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Cell
     - Supplies and inputs
     - Window of a transition (80 ns)
   * - spgal_and2, cpo_spgal_and2
     - PC of phase 1 from ``quflat.models.clock``, inputs as phase-0 trapezoids, DIS
       in the idle quarter of phase 1
     - from the PC rise
   * - sabl_and2, sabl_xor2
     - VDD and CLK (high from 20 to 60 ns of each period), inputs changing
       10 ns after CLK falls, 0.1 ns edges
     - from the CLK fall that launches the inputs, so precharge then evaluate
   * - saff
     - as the SABL cells, with D and D_N as the inputs
     - as the SABL cells
   * - kit cells
     - VDD, inputs A and B launched as above
     - as the SABL cells

Each output carries 4 fF in every row that compares cells. The in-context row
instead drives the A pair of a second copy of the same cell with Y and Y_N, and
holds the receiver's B pair (and C pair) at 1 (a phase-1 trapezoid for the
adiabatic cells, a static level for SABL). The receiver runs on its own PC2
and DIS2, or on its own VDD, so only the driver's supply is counted. A
receiver whose rail pins load Y and Y_N unequally shows up there as the
driver's data-dependent energy. The in-context run costs as much as the floor
run, so it is made at the typical corner only, which keeps CI within its
hour. A study bench makes its normal, floor and in-context runs side by side,
each in its own ngspice process.

Definitions
-----------

The energy of a transition is the integral of v·i over the window for every
supply that evaluates the cell: PC1 for the adiabatic cells and VDD for the
others. Energy that returns to PC during recovery counts as negative. DIS and
CLK are left out of the four figures and printed in a column of their own.
The current figure is the largest sum of the supplies' current magnitudes in
the window (the peak supply current), because the short paper does not define
its own.

The four figures follow "Current Pass Optimized Symmetric Pass Gate Adiabatic
Logic for Cryptographic Circuits" (Section 4):

==========  ================================================
NED         (E_max - E_min) / E_max × 100%
NCD         (I_max - I_min) / I_max × 100%
NSD_E       σ_E / mean × 100%, with σ over n
NSD_I       σ_I / mean × 100%, with σ over n
Memory      largest difference between transitions into the same state from
            different states before, in % of the mean over all transitions
            (energy, peak current, and PC or CLK to output delay)
==========  ================================================

``quflat.study.spread`` computes the figures from the raw waveforms that ngspice
writes with ``wrdata``. It shares no code with the deck writer or with
``quflat.models.measure``. The study measures each energy a second way, with a 1 pF
integrator that the supplies' power charges, read at every window edge by
``.meas``. The two must agree within 0.1% of the run's largest transition
energy, or the run stops. A share of a transition's own energy is not used,
because a kit cell held in one state draws next to nothing.

Noise floor
-----------

ngspice is deterministic, so each run is repeated with reltol ten times
tighter (1e-7) and a shorter largest time step. The normal run of our cells
takes steps of at most 100 ps and its repeat at most 20 ps. The kit cells run
at 20 ps and 10 ps, because with longer steps the trapezoid of
``quflat.study.spread`` stands more than 0.1% from the integrator on their sharp
supply spikes. The floor of a figure comes
from the largest change of one transition's value between the two runs: twice
that change over the largest value for NED and NCD, once over the mean for
NSD_E and NSD_I, and twice over the mean for the memory figures. A figure
below ten times its floor is printed as "not resolved" (or "below floor" for
memory) and left out of the bench's printout, so no number stands for it.

The study runs at reltol 1e-6, not the 1e-5 of the plan. At 1e-5 the tight
run moved the SABL energies by about 0.3%, which left their 4% NED below ten
times its floor, and ngspice's own ``.meas`` integral stood 0.4% from the
trapezoid of ``quflat.study.spread`` on their sharp VDD current. At 1e-6 the tight
run moves them by at most 0.03% of their mean.

Before the commit that set these steps, our cells also ran at 20 ps and 10 ps,
which took about three times as long and kept CI past its hour on two cores.
We ran both step pairs on the same extracted netlists of the eight cells at
both corners. With the longer steps NED moved by at most 0.03 points, NED in
context by at most 0.12 and NCD by at most 0.75 (sabl_xor2 at the slow
corner, where NCD is not resolved in either run). The floors of the adiabatic
cells grew from thousandths of a percent to tenths, so the NCD (1.5%) and
NSD_I (0.6%) of cpo_spgal_xor2 are no longer resolved.

Results
-------

Every row comes from the ``signoff run`` of the commit that drew sabl_xor3,
with the steps given under Noise floor (``python -m quflat study table`` reads
them from its bench folders). ``signoff run`` prints the same figures as
stretch rows, and CI prints this table after its run. The earlier runs with
20 ps and 10 ps steps gave the same figures within the shifts given there.

::

   | Cell | Corner | NED % | NCD % | NSD_E % | NSD_I % | Mean energy fJ | with DIS or CLK fJ | NED in context % | Memory E / I / delay % | Paper (Table 1) NED / NCD / NSD_E / NSD_I % |
   |---|---|---|---|---|---|---|---|---|---|---|
   | spgal_and2 | typ_1p20V_25C | 34.55 | 12.46 | 16.38 | 6.15 | 4.520 | 4.609 | 49.53 | below floor (0.187) / below floor (0.540) / below floor (0.213) | SPGAL: 10.7 / 3.12 / 2.99 / 0.89 |
   | spgal_and2 | slow_1p08V_125C | 31.42 | 12.45 | 14.78 | 6.15 | 4.225 | 4.328 | n/a | below floor (0.119) / below floor (0.379) / below floor (0.056) | SPGAL: 10.7 / 3.12 / 2.99 / 0.89 |
   | cpo_spgal_and2 | typ_1p20V_25C | 3.86 | 6.12 | 1.68 | 2.42 | 10.676 | 10.973 | 6.09 | below floor (0.113) / below floor (0.385) / below floor (0.102) | CPO-SPGAL: 2.5 / 0.49 / 0.59 / 0.14 |
   | cpo_spgal_and2 | slow_1p08V_125C | 3.72 | 5.90 | 1.47 | 2.34 | 9.683 | 9.976 | n/a | below floor (0.085) / below floor (0.401) / below floor (0.012) | CPO-SPGAL: 2.5 / 0.49 / 0.59 / 0.14 |
   | spgal_xor2 | typ_1p20V_25C | 22.65 | 8.41 | 10.78 | 3.83 | 8.137 | 8.167 | 38.98 | below floor (0.033) / below floor (0.475) / below floor (0.129) | n/a |
   | spgal_xor2 | slow_1p08V_125C | 21.69 | 8.80 | 10.31 | 4.06 | 7.419 | 7.456 | n/a | below floor (0.014) / below floor (0.264) / below floor (0.008) | n/a |
   | cpo_spgal_xor2 | typ_1p20V_25C | 2.57 | not resolved (floor 0.339) | 0.93 | not resolved (floor 0.171) | 11.795 | 11.975 | 18.92 | below floor (0.067) / below floor (0.342) / below floor (0.068) | n/a |
   | cpo_spgal_xor2 | slow_1p08V_125C | 2.14 | not resolved (floor 0.282) | 0.78 | not resolved (floor 0.142) | 10.718 | 10.901 | n/a | below floor (0.044) / below floor (0.284) / below floor (0.013) | n/a |
   | dr_buf | typ_1p20V_25C | 15.79 | 7.52 | 8.56 | 3.90 | 2.705 | 2.792 | 30.54 | below floor (0.314) / below floor (0.265) / below floor (0.327) | n/a |
   | dr_buf | slow_1p08V_125C | 15.59 | 7.92 | 8.45 | 4.11 | 2.580 | 2.679 | n/a | below floor (0.188) / below floor (0.089) / below floor (0.088) | n/a |
   | sabl_and2 | typ_1p20V_25C | 4.17 | not resolved (floor 1.922) | 1.21 | not resolved (floor 0.974) | 26.317 | 28.671 | 4.19 | 2.10 / below floor (1.948) / below floor (0.094) | n/a |
   | sabl_and2 | slow_1p08V_125C | 4.09 | not resolved (floor 1.758) | 1.19 | not resolved (floor 0.899) | 21.480 | 23.447 | n/a | 2.02 / below floor (1.797) / below floor (0.098) | n/a |
   | sabl_xor2 | typ_1p20V_25C | 3.71 | not resolved (floor 1.494) | 1.14 | not resolved (floor 0.762) | 26.730 | 28.098 | 4.02 | 2.20 / below floor (1.524) / 1.49 | n/a |
   | sabl_xor2 | slow_1p08V_125C | 3.67 | not resolved (floor 2.071) | 1.14 | not resolved (floor 1.052) | 21.749 | 22.904 | n/a | 2.21 / below floor (2.103) / 1.42 | n/a |
   | sabl_xor3 | typ_1p20V_25C | 4.34 | not resolved (floor 1.641) | 1.05 | not resolved (floor 0.843) | 31.287 | 33.421 | 6.34 | 2.94 / below floor (1.685) / 2.00 | n/a |
   | sabl_xor3 | slow_1p08V_125C | 4.26 | not resolved (floor 2.035) | 1.04 | not resolved (floor 1.061) | 25.373 | 27.131 | n/a | 2.83 / below floor (2.123) / 1.88 | n/a |
   | saff | typ_1p20V_25C | 55.71 | 44.19 | 33.49 | 26.93 | 34.696 | 36.805 | n/a | 70.94 / 54.79 / n/a | n/a |
   | saff | slow_1p08V_125C | 55.26 | 27.24 | 33.04 | 14.30 | 28.071 | 29.846 | n/a | 70.10 / 29.07 / n/a | n/a |
   | kit_and2 | typ_1p20V_25C | 115.14 | 100.00 | 141.28 | 121.00 | 5.622 | 5.622 | n/a | 419.73 / 397.94 / n/a | n/a |
   | kit_and2 | slow_1p08V_125C | 114.18 | 100.00 | 137.48 | 125.80 | 4.696 | 4.696 | n/a | 404.54 / 459.56 / n/a | n/a |
   | kit_xor2 | typ_1p20V_25C | 118.53 | 100.00 | 120.71 | 91.53 | 5.239 | 5.239 | n/a | 297.31 / 314.87 / n/a | n/a |
   | kit_xor2 | slow_1p08V_125C | 114.68 | 100.00 | 114.98 | 92.81 | 4.350 | 4.350 | n/a | 280.08 / 350.34 / n/a | n/a |

The noise floors, and the mean energy into each evaluated state, come from the
same ``signoff run``.

::

   | Cell | Corner | NED floor % | NCD floor % | NSD_E floor % | NSD_I floor % | Memory floors E / I / delay % |
   |---|---|---|---|---|---|---|
   | spgal_and2 | typ_1p20V_25C | 0.1564 | 0.5037 | 0.0934 | 0.2699 | 0.187 / 0.540 / 0.213 |
   | spgal_and2 | slow_1p08V_125C | 0.1014 | 0.3540 | 0.0596 | 0.1894 | 0.119 / 0.379 / 0.056 |
   | cpo_spgal_and2 | typ_1p20V_25C | 0.1107 | 0.3754 | 0.0565 | 0.1923 | 0.113 / 0.385 / 0.102 |
   | cpo_spgal_and2 | slow_1p08V_125C | 0.0828 | 0.3913 | 0.0424 | 0.2003 | 0.085 / 0.401 / 0.012 |
   | spgal_xor2 | typ_1p20V_25C | 0.0281 | 0.4539 | 0.0164 | 0.2374 | 0.033 / 0.475 / 0.129 |
   | spgal_xor2 | slow_1p08V_125C | 0.0119 | 0.2514 | 0.0069 | 0.1318 | 0.014 / 0.264 / 0.008 |
   | cpo_spgal_xor2 | typ_1p20V_25C | 0.0667 | 0.3395 | 0.0337 | 0.1711 | 0.067 / 0.342 / 0.068 |
   | cpo_spgal_xor2 | slow_1p08V_125C | 0.0432 | 0.2822 | 0.0218 | 0.1422 | 0.044 / 0.284 / 0.013 |
   | dr_buf | typ_1p20V_25C | 0.2893 | 0.2547 | 0.1571 | 0.1323 | 0.314 / 0.265 / 0.327 |
   | dr_buf | slow_1p08V_125C | 0.1733 | 0.0859 | 0.0940 | 0.0447 | 0.188 / 0.089 / 0.088 |
   | sabl_and2 | typ_1p20V_25C | 0.0583 | 1.9216 | 0.0295 | 0.9740 | 0.059 / 1.948 / 0.094 |
   | sabl_and2 | slow_1p08V_125C | 0.0470 | 1.7577 | 0.0238 | 0.8986 | 0.048 / 1.797 / 0.098 |
   | sabl_xor2 | typ_1p20V_25C | 0.0469 | 1.4941 | 0.0238 | 0.7620 | 0.048 / 1.524 / 0.052 |
   | sabl_xor2 | slow_1p08V_125C | 0.0485 | 2.0709 | 0.0247 | 1.0517 | 0.049 / 2.103 / 0.054 |
   | sabl_xor3 | typ_1p20V_25C | 0.0485 | 1.6409 | 0.0248 | 0.8426 | 0.050 / 1.685 / 0.078 |
   | sabl_xor3 | slow_1p08V_125C | 0.0378 | 2.0354 | 0.0193 | 1.0614 | 0.039 / 2.123 / 0.108 |
   | saff | typ_1p20V_25C | 0.0693 | 0.8888 | 0.0469 | 0.5734 | 0.094 / 1.147 / n/a |
   | saff | slow_1p08V_125C | 0.0652 | 1.0946 | 0.0440 | 0.6357 | 0.088 / 1.271 / n/a |
   | kit_and2 | typ_1p20V_25C | 0.0560 | 0.6802 | 0.1106 | 1.3534 | 0.221 / 2.707 / n/a |
   | kit_and2 | slow_1p08V_125C | 0.0540 | 0.5579 | 0.1040 | 1.2820 | 0.208 / 2.564 / n/a |
   | kit_xor2 | typ_1p20V_25C | 0.1176 | 0.8988 | 0.1750 | 1.4151 | 0.350 / 2.830 / n/a |
   | kit_xor2 | slow_1p08V_125C | 0.1080 | 1.9277 | 0.1522 | 3.3767 | 0.304 / 6.753 / n/a |

::

   | Cell | Corner | Energy into each state, fJ |
   |---|---|---|
   | spgal_and2 | typ_1p20V_25C | 00: 4.105, 01: 5.395, 10: 5.047, 11: 3.531 |
   | spgal_and2 | slow_1p08V_125C | 00: 3.855, 01: 4.963, 10: 4.677, 11: 3.404 |
   | cpo_spgal_and2 | typ_1p20V_25C | 00: 10.479, 01: 10.521, 10: 10.898, 11: 10.805 |
   | cpo_spgal_and2 | slow_1p08V_125C | 00: 9.540, 01: 9.585, 10: 9.908, 11: 9.700 |
   | spgal_xor2 | typ_1p20V_25C | 00: 7.364, 01: 8.266, 10: 9.520, 11: 7.396 |
   | spgal_xor2 | slow_1p08V_125C | 00: 6.732, 01: 7.601, 10: 8.596, 11: 6.746 |
   | cpo_spgal_xor2 | typ_1p20V_25C | 00: 11.785, 01: 11.821, 10: 11.633, 11: 11.939 |
   | cpo_spgal_xor2 | slow_1p08V_125C | 00: 10.727, 01: 10.741, 10: 10.586, 11: 10.816 |
   | dr_buf | typ_1p20V_25C | 0: 2.473, 1: 2.937 |
   | dr_buf | slow_1p08V_125C | 0: 2.362, 1: 2.798 |
   | sabl_and2 | typ_1p20V_25C | 00: 26.458, 01: 26.446, 10: 26.492, 11: 25.871 |
   | sabl_and2 | slow_1p08V_125C | 00: 21.598, 01: 21.572, 10: 21.626, 11: 21.124 |
   | sabl_xor2 | typ_1p20V_25C | 00: 26.876, 01: 26.480, 10: 26.627, 11: 26.938 |
   | sabl_xor2 | slow_1p08V_125C | 00: 21.859, 01: 21.556, 10: 21.669, 11: 21.910 |
   | sabl_xor3 | typ_1p20V_25C | 000: 31.427, 001: 31.516, 010: 31.465, 011: 31.190, 100: 31.459, 101: 31.050, 110: 30.941, 111: 31.246 |
   | sabl_xor3 | slow_1p08V_125C | 000: 25.490, 001: 25.562, 010: 25.517, 011: 25.296, 100: 25.507, 101: 25.180, 110: 25.098, 111: 25.332 |
   | saff | typ_1p20V_25C | 0: 36.292, 1: 33.100 |
   | saff | slow_1p08V_125C | 0: 29.369, 1: 26.772 |
   | kit_and2 | typ_1p20V_25C | 00: 7.506, 01: 3.916, 10: 4.893, 11: 6.172 |
   | kit_and2 | slow_1p08V_125C | 00: 6.095, 01: 3.254, 10: 4.051, 11: 5.386 |
   | kit_xor2 | typ_1p20V_25C | 00: 9.309, 01: 6.891, 10: 5.621, 11: -0.865 |
   | kit_xor2 | slow_1p08V_125C | 00: 7.419, 01: 5.661, 10: 4.673, 11: -0.353 |

The short paper's figures are for a whole GF(2^4) multiplier at 0.18 um and
1.8 V, so they are a comparison, never a pass mark.

spgal_and2 does far worse than the paper's SPGAL multiplier, with an NED of
35% at the typical corner against 10.7%. cpo_spgal_and2, with the
input-gated dummy section in its balanced layout (doc/paths.rst), spreads its
energy by 3.9% at the typical corner and 3.7% at the slow one, a ninth and an
eighth of spgal_and2's, against 2.5% for the paper's CPO-SPGAL multiplier; its
NSD_E of 1.5 to 1.7% is ten times smaller than spgal_and2's. It pays with
2.4 times the mean energy. Under the first drawn section the cell spread its
energy by 52%, more than spgal_and2. In context both get worse (spgal_and2 49.5%,
cpo_spgal_and2 6.1%, at the typical corner): a spgal_and2 receiver loads Y_N through A_N more than Y through
A, and a cpo_spgal_and2 receiver's A and A_N pins differ by 16% at the
operating point (rail-pair balance below). The SABL cells spread their energy by about 4% (NED) and 1.2%
(NSD_E), far less than the adiabatic cells, and their peak current is not
resolved against its floor. The kit cells are the plain-CMOS answer. Their NED lies
above 100%, because a transition whose inputs rise without switching an output
gives charge back to VDD (−3.4 fJ for 00 to 01 of sg13g2_and2_1 with
sg13g2_nand2_1 at the typical corner), energy that the input sources
supplied. Their NCD is 100%, because a transition that holds its state draws
no current at all.
Every dual-rail cell spreads its energy far less than the kit cells, and the
SABL cells far less than the adiabatic ones.

spgal_xor2 spreads its energy by 22.7% at the typical corner and dr_buf by
15.8%, although neither topology favours a state: every state of spgal_xor2
holds its low output through two paths of two devices and raises one inner
node of each of its two networks with its high output, and both rails of
each input of either cell draw the same charge when the wiring capacitors
are taken out (``benches/balance_devices.py``). Their spread is the wiring's,
as that of cpo_spgal_and2 was before its layout was balanced (doc/paths.rst).

cpo_spgal_xor2 keeps the network of spgal_xor2 and balances its wiring
instead: its input tracks are ordered so that every rail that can kick a
floating-low output sees the same coupling, and a second discharge pair holds
the outputs while the inputs of the next cycle rise (doc/paths.rst). It
spreads its energy by 2.57% at the typical corner and 2.14% at the slow one,
0.114 and 0.098 of spgal_xor2's, inside the quarter that the specification
asks of a CPO-SPGAL cell, for 1.45 times the mean energy and 1.16 times the
area. No state draws more than 1.6% from the mean, and its NSD_E is 0.93% and
0.78%. Its energy, current and delay memory stay below their floors at both
corners, so no inner node carries charge from one cycle into the next. In
context its NED rises to 18.9% at the typical corner, because a cpo_spgal_xor2 receiver
loads the A pair of its driver unequally (18.5%, rail-pair balance below).

sabl_xor3 runs through all 64 ordered pairs of its eight states. It spreads
its energy by 4.3% at both corners (NSD_E 1.0%), close to sabl_xor2's 3.7%,
for 31.3 fJ a transition at the typical corner against 26.7 fJ. Its first
layout, with x on the track above x_n, spread 11.2% (``python -m quflat study
cells`` with the earlier 20 ps steps): every state that raises Y_N drew about
1.5 fJ more than one that raises Y. With x below x_n the same run of the
normal deck gave 4.3%, and the cell keeps that order. It moves the delay
instead: in Liberty at 0.08 ns and 4 fF, CLK to Y takes 565 ps at the typical
corner against 464 ps to Y_N, so the evaluation time shows the output value,
where the first order had Y_N slower by a similar amount (550 against 440 ps).
Like the other SABL cells it keeps some memory, 2.9% in energy and 2.0% in
the CLK to output delay.

Until the pair was separated, the B and B_N trunks lay on adjacent tracks and
their pins in adjacent columns. The pair coupled 0.69 fF, which counts twice
when both rails switch together, so the arcs check found the B pin 35% above
Liberty. B now runs below CLK and B_N above it, with their pins three columns
apart, and C and C_N share B's track. The pair couples 0.16 fF, and the check
finds B 13.7% above Liberty at the typical corner and 13.4% at the slow one.
The order was chosen with the study's own deck, because each rail's coupling
to VDD and to the inner nodes shifts the energy of every transition that
switches the rail. With 0.3 fF added between B and VDD in the extracted
netlist, for example, each B fall drew 0.43 fJ more and each B rise 0.43 fJ
less, and NED rose from 4.3% to 6.9%. Of the 15 other orders that we ran
through the normal and in-context decks at the typical corner, 13 spread the
energy by 4.7 to 6.7%, and the other two left the B pair at 12.2% or NED in
context at 6.37%. The study bench of the commit that separated the pair
(``signoff sim signoff/quflat.toml study_sabl_xor3``) gives the figures below,
against those of the same bench on the layout before.

===============================  ===============  ===============
Figure                           Before           After
===============================  ===============  ===============
NED, typical and slow            4.34%, 4.26%     4.14%, 4.07%
NED in context                   6.34%            6.23%
A, B and C pair                  9.2, 8.9, 12.1%  9.1, 8.5, 9.5%
Output wiring                    32.7%            32.7%
Mean energy, typical             31.29 fJ         31.61 fJ
Memory of the delay, typical     2.0%             2.4%
===============================  ===============  ===============

The C pins gain 0.28 fF and 0.16 fF and the CLK pin 0.58 fF, because B, B_N
and C now run beside CLK. At the slow corner the A_N to Y arc with B high and C
low takes 991 ps at the middle table point against 871 ps before, and up to
19% longer elsewhere in its table. Every other delay and transition table of
the cell moves by at most 4.5% at the slow corner and 2.5% at the typical one.

NSD_E over mismatch (``mismatch_CELL``, 8 samples at the typical corner in the
``signoff run`` of the commit that drew sabl_xor3, with the seed and header that ``signoff``
gives each sample) ranges from 11.9 to 18.8% for spgal_and2, 1.5 to 3.5%
for cpo_spgal_and2, 1.02 to 1.32% for sabl_and2 and 1.02 to 1.33% for
sabl_xor2, against 16.4%, 1.7%, 1.21% and 1.14% without mismatch (the
``signoff run`` of the balanced cpo_spgal_and2 for the two adiabatic cells).
The balance of the SABL cells holds with real devices. Mismatch spreads
cpo_spgal_and2 over 1.5 to 3.5%, at worst twice its nominal figure, and it
stays far below spgal_and2. ``make mismatch`` runs 30 samples of each.

cpo_spgal_and2 must keep its PC-to-output delay memory within 5%, so that
one Liberty table fits every history. A memory below its floor prints no
figure, so the binding row takes the figure where it is resolved and ten
times its floor where it is not (``memory_delay_bound_pct``).

The adiabatic cells show no memory at all in this sequence. The energy, the
peak current and the PC-to-output delay of a transition into a state are the
same, within the floor, whatever the state before. DIS falls while the inputs
of the next cycle are already rising, so it empties the outputs and every
inner node that those inputs join to them. The 14% delay memory that
``benches/pc_history.py`` finds for spgal_and2 needs DIS to fall before the
new inputs rise, which the four-phase clock never does. The SABL cells keep about 2% of energy
memory and up to 1.5% of delay memory (sabl_and2 at the slow corner stays
below its floor). saff and the kit cells have large
memory figures by construction, because a static cell spends energy on a
change of state, not on the state.

Rail-pair balance
-----------------

A driver whose two rails see unequal pins pays for the heavier one only when
it carries the data, so an unbalanced pair becomes the driver's
data-dependent energy. The study bench ``study_CELL`` of ``signoff run``
measures it in the normal run of each dual-rail cell and saff, whose deck
also writes the current of each input rail's source. The bench integrates
that current while the rail rises and holds: for the adiabatic cells from the
start of its phase-0 rise to the end of PC1's rise, for the others from the
launch of a rising rail to the end of the window. It takes the mean over the
transitions in which the rail rises, for each level of the other pair, and
the worst difference of the two rails of a pair, in % of the larger. The
outputs are compared by the sum of the capacitors on Y and on Y_N (Q and Q_N)
in the extracted netlist. The specification holds both within 5% at the
typical corner, and the slow corner is printed. ``python -m quflat balance
CELL`` makes the same measurement on a run of its own. The extra columns
leave ngspice's solution as it was. Between the whole ``signoff run`` of the
commit before this change and that of the change, on two cores, all 534
figures of the study benches (floors included) are equal to the last bit,
and all 240 balance figures equal the printed digits of the former balance
bench.

The figures below are at the typical corner. Those of spgal_xor2, dr_buf and
cpo_spgal_xor2 come from the ``signoff run`` of the commit that drew
cpo_spgal_xor2 (spgal_xor2 and dr_buf as in the commit that brought them), those of
spgal_and2 and cpo_spgal_and2 from the ``signoff run`` of the commit that drew
the balanced cpo_spgal_and2, the others from ``signoff run --only spec,goals`` of
the commit that brought the balance bench, and those of sabl_xor3 from the study
bench of the commit that separated its B pair. The C pair of sabl_xor3 differs by 9.5%
(C 1.89 fC against 1.71 fC for C_N). Only the two rail pairs of sabl_xor2, the
rail pair of dr_buf and the outputs of cpo_spgal_and2 meet 5%. The pair of saff is D and D_N, given in the A pair column.
Every miss stands in ``signoff/pending`` with its figures.

==============  ========  ========  ====================
Cell            A pair    B pair    Outputs (wiring)
==============  ========  ========  ====================
spgal_and2      35.0%     16.4%     12.0% (4.03/3.54 fF)
cpo_spgal_and2  16.4%     36.5%     3.0% (7.21/7.44 fF)
spgal_xor2      31.9%     18.1%     20.0% (5.20/6.50 fF)
cpo_spgal_xor2  18.5%     25.0%     9.1% (8.15/8.97 fF)
dr_buf          4.2%      none      18.6% (1.99/2.44 fF)
sabl_and2       8.8%      10.0%     31.5% (1.05/0.72 fF)
sabl_xor2       0.7%      3.8%      20.2% (1.07/0.86 fF)
sabl_xor3       9.1%      8.5%      32.7% (0.72/1.07 fF)
saff            27.6%     none      25.8% (3.26/2.42 fF)
==============  ========  ========  ====================

``benches/balance_devices.py`` makes the same measurement on the extracted
netlist with every capacitor taken out, so that only the devices as drawn
remain. At the typical corner the devices of spgal_and2 alone differ by 37.3% on both
pairs, so its topology sets its imbalance, and spgal_and2 keeps that
topology as the paper's reference. Those of cpo_spgal_and2 differ by 0.7%,
so its misses come from the wiring: the track order that flattens its energy
runs B between Y and Y_N, which DIS holds at VSS while B rises, and B_N
between Y_N and A_N. The devices of spgal_xor2, cpo_spgal_xor2 and dr_buf alone are
balanced to 0.0%, so theirs come from the wiring too. In cpo_spgal_xor2 the
track order that flattens the energy leaves A 4.03 fC against 3.29 fC for
A_N with B low, and B 5.33 fC against 4.00 fC for B_N with A low. The
channel's tracks run A, Y, B, Y_N, A_N, B_N from the bottom up, so B lies
between Y and Y_N, which DIS holds at VSS while B rises, and B_N on the top
track beside A_N only.
