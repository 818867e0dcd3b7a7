Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and got only the requirements and the plan. They worked concrete cases
through it and reported only faults they could show, each with its failing
case. Every fix below is now in the plan, and none of them eases a
requirement.

At this stage the project holds the cell generator and the sign-off of
spgal_and2 and sabl_and2 for DRC, LVS, abutment and LEF, and a sizing run on
their plain schematics. Where a row's test or run does not exist yet, the row
names the part of the project that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The rewrite maps each xor2 to one XOR cell, so sabl_xor3 is never
       placed and the routed block cannot use every row cell. At the first
       stage the adiabatic multiplier also needs spgal_xor2, cpo_spgal_xor2
       and dr_buf, which are drawn later.
     - high
     - A library block chains every row cell and is the routed block for
       sign-off, with the five central cells at first and all nine later. The
       SABL rewrite merges two cascaded XOR2 gates into one sabl_xor3 where
       the inner gate has a single fan-out.
     - The routed item of ``signoff run`` on the library block passes (DRC
       and LVS of the routed GDS with all five central cells). The rewrite
       test that counts the sabl_xor3 cells comes with the demonstrator.
   * - R2
     - A CLK arc without a ``when`` condition carries the slowest input
       state. Swapping A and B exchanges the states 01 and 10 but leaves the
       slowest delay unchanged, and pin capacitance is only compared within a
       ratio of 1.35, so no check fails.
     - high
     - SABL arcs are split by ``when`` per input state. A bench first shows
       that the 01 and 10 delays of sabl_and2 differ by more than 5% and 2 ps
       at both corners. The fault patch keeps the pin shapes, and its build
       regenerates only sabl_and2.
     - The asymmetry bench of ``signoff/quflat.toml`` holds the difference
       above 5% and 2 ps at both corners (17% and 61 ps typical, 18% and
       106 ps slow, doc/characterisation.rst), and the fault entry for the A/B
       swap is caught by the arcs check.
   * - R3
     - With AB = 11, Y follows PC down only to the PMOS threshold, about 0.4
       to 0.5 V with body effect. It never crosses the 20% slew threshold
       (0.24 V, or 0.22 V at the slow corner), so a falling arc from PC cannot
       be measured.
     - high
     - PC carries only the rising arcs, and DIS returns the outputs to zero.
       The logic model is ``PC & !DIS & A & B`` with a ``vectors`` sequence
       whose recovery step is left unjudged, with the reason written beside
       it. In a planning prototype this passed logic and liberty, while a
       precharge model and a three-state model both failed on the residual.
       Because ``signoff`` does not simulate the falling arcs from PC and DIS,
       our own bench holds the DIS fall time and the residual.
     - The logic, liberty and arcs items of spgal_and2 in ``signoff run``,
       and the discharge bench, which holds the residual below 50% of VDD and
       the DIS fall within 1 ns at both corners. The Liberty describes each
       output as a set-only flip-flop on PC cleared by DIS, which the plan did
       not foresee (doc/characterisation.rst). Each later adiabatic cell
       brings its own arcs item.
   * - R4
     - The 1 ns DIS edge draws about 0.7 to 1.2 uA against 0.3 uA from PC,
       so it sets the peak current of every cycle. Its constant 0.9 to 1.4 fJ
       halves NED and NSD_E, so the goal could be met by constant overhead.
     - medium
     - The four figures are taken from the PC phases (adiabatic cells) or VDD
       (SABL and the baseline) only. DIS and CLK energy is printed in a column
       of its own, and NED and NSD_E are also printed with it included.
     - A test that moves the DIS edge from 1 ns to 2 ns and finds NCD
       unchanged. Not built yet, it comes with the cell study.
   * - R5
     - On the inverted block clock, the inverter into a dozen clock pins
       takes 140 to 240 ps at the slow corner, while the SABL output starts to
       fall 50 to 150 ps after CLK falls. That leaves a margin of +10 to
       -90 ps before the hold time of saff itself is counted.
     - high
     - Capture registers take their own clock SCLK, which rises 5 ns before
       CLK falls. Operand registers stay on the inverted clock. The hold
       margin is checked from one reference edge, clock path included, on the
       routed netlist at the slow corner.
     - The setup and hold arcs of saff, which ``signoff`` simulates, and the
       margins of doc/clocking.rst from the cell tables: the SCLK scheme holds
       by 4.9 ns at both corners, and the inverted clock would miss hold by
       0.15 ns (typical) and 0.19 ns (slow). The hold check on the routed
       demonstrator, clock tree included, comes with the demonstrator.
   * - R6
     - ngspice is deterministic, so a repeated run differs only by rounding
       (about 1e-9) and says nothing about accuracy. The net adiabatic energy
       is the difference of two flows that together are about 14 times
       larger, so an error of 0.1% in each flow is about 0.7% of the net,
       which is the size of the spreads to be resolved.
     - medium
     - The floor is the largest change in energy when a run is repeated with
       reltol ten times tighter, a capped time step and the stimulus shifted
       by a fraction of a step. A reference case with zero spread (two
       identical capacitors) must report NED below that floor.
     - The floor run in the cell study and the reference-case test. Not built
       yet, both come with the cell study.
   * - R7
     - About 1,820 PSP devices over 66 cycles at two corners need about 7,000
       time points a cycle at reltol 1e-5. That takes 35 to 70 minutes on two
       cores against a budget of 15.
     - high
     - The block study runs at the default tolerance and prints its floor.
       The baseline's spread is expected in the tens of percent, so the
       comparison is still decided. The cell study keeps reltol 1e-5.
     - The floor and run time that the block study prints in CI. Not built
       yet, it comes with the demonstrator.
   * - R8
     - With the benches listed in the configuration, ``signoff run`` ran both
       studies at both corners and a separate CI stage ran them again. By the
       plan's own figures CI took about 66 minutes against the specification's
       60.
     - high
     - Each study is a signoff bench and runs once, inside ``signoff run``.
       The A/B fault rebuilds only sabl_and2. The budget holds two signoff
       runs of 15 minutes each.
     - The time that CI prints for each step. Not built yet. The two timed
       signoff runs come with the cell study and the demonstrator.
   * - R9
     - A 7 by 7 grid for every side state and bisected scalar constraints
       make about 7,000 runs over both corners. That is about 12 minutes on
       two cores against a budget of 8.
     - medium
     - The PC index spans a narrow band around the fixed 20 ns ramp, PC
       constraints are scalars, and each bisection runs inside one ngspice
       process with one corner per core. The budget is now 10 minutes.
     - The time that CI prints for characterisation, with the core count.
       Two cells take about 55 s on 8 cores. The full budget is only tested
       once all nine cells are characterised.

The review also corrected the count of the cell study from 288 to 336
transitions (168 a corner), because sabl_xor3 has 64 transitions and saff and
dr_buf have 4 each.

Second review
-------------

A second reading of the plan found four more cases by reasoning through it.
Only S1 has been simulated so far, and its fix is in the Verilog model and the
sign-off vectors. The other fixes are planned but not built, and each case
stands as a row of the pending list until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 33 7 30 26

   * - No.
     - Case
     - Severity
     - Planned fix
     - Status and the test or run that will cover it
   * - S1
     - The SPGAL logic model ``PC & !DIS & A & B`` drops Y when the inputs
       fall during the hold quarter, which is when the phase before recovers.
       A two-stage Verilog chain therefore fails, while the sign-off vectors
       never remove the inputs during hold and do not show it.
     - high
     - Model the outputs as state that is held while PC is high, let
       ``legal`` accept both input rails low during hold, and add vectors that
       remove the inputs there.
     - The case held for the model. A two-stage chain of the plain
       schematic (doc/sizing.rst, "Hold after the inputs fall") shows the
       real cell keeping Y within 1.6 mV of VDD through hold after its inputs
       fall. The sign-off vectors of spgal_and2 now remove the inputs while PC
       is high, and with the bare function model the logic check of the
       extracted cell failed there at both corners. The Verilog model now
       holds a risen output while PC is high, and the logic check passes. The
       Liberty of spgal_and2 is not built yet and must carry the same state.
   * - S2
     - Nothing checks that the rewritten dual-rail multiplier still
       multiplies. An OR2 mapped to an AND cell with only its output rails
       swapped gives a NAND, and LVS still matches because the schematic is
       written from the same netlist.
     - high
     - Check the rewritten netlist of each style against the Python product
       for all 256 input pairs, and decode the extracted outputs in the block
       study.
     - Not built yet, it comes with the demonstrator.
   * - S3
     - The adiabatic versions are not charged for driving their operand nets,
       because the bench sources drive them, while the baseline pays for its
       operand nets from VDD. The comparison is biased towards the adiabatic
       versions.
     - medium
     - Place a dr_buf per operand bit in the first phase, so the operand nets
       are driven from a measured PC supply.
     - Not built yet, it comes with the demonstrator.
   * - S4
     - One common 80 ns energy window splits the charge and the recovery of
       phases 2 and 3 into different cycles. A phase-2 gate with 6 fF on Y
       and 4 fF on Y_N stores 4.3 or 2.9 fJ at 1.2 V, so alternating data
       moves 1.4 fJ between windows, against a net energy of 1.2 to 2.8 fJ
       per cycle.
     - high
     - Integrate each phase over its own 80 ns window from its PC rise,
       follow the operand pair through the pipeline and sum the phases per
       transition. A two-stage chain tests the method.
     - Not built yet. It comes with the cell study and the block study.
