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
     - The 1 ns DIS edge draws more current than PC (4.9 to 5.4 uA against
       3.7 to 4.2 uA on the extracted spgal_and2, corrected after R14), so it
       sets the peak current of every cycle. Its constant 0.9 to 1.4 fJ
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
       reltol ten times tighter and a capped time step. The plan first also
       shifted the stimulus by a fraction of a step, which probes nothing
       (see the note after R14). A reference case with zero spread (two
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
     - ``make gf16`` (a CI step) checks the RTL, the baseline and the three
       rewritten netlists for all 256 pairs, decoding both rails and failing
       an illegal pair, and ``tests/test_dualrail.py`` plants that OR2 in a
       copy of each rewritten multiplier and sees the check fail. The block
       study's decoding is not built yet.
   * - S3
     - The adiabatic versions are not charged for driving their operand nets,
       because the bench sources drive them, while the baseline pays for its
       operand nets from VDD. The comparison is biased towards the adiabatic
       versions.
     - medium
     - Place a dr_buf per operand bit in the first phase, so the operand nets
       are driven from a measured PC supply.
     - ``quflat.block.dualrail`` puts a dr_buf on PC0 before every operand bit of
       both adiabatic versions (``make gf16``); the block study will measure
       PC0 with the other phases.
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

Review of the changes after the first cells
-------------------------------------------

Once the five central cells existed, the plan changed in four places.
cpo_spgal_and2 is now held to an energy figure rather than to a device list,
a cell must not carry charge from one cycle into the next, every rail pair
must be balanced, and the cell study drives same-style receivers and adds
the kit's cells, a memory figure and mismatch. A reviewer who had no part in
the change worked cases through the changed parts of the plan, and each fix
below is now in it. None eases a requirement. The last column names the
part that brings each test where it is not built yet, and each such part
stands in ``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 33 7 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that will cover it
   * - R10
     - Every per-cell figure is a stretch row, so the drawn cpo_spgal_and2
       passes CI with an NED of 51.9% against a target of a quarter of
       spgal_and2's 34.4% (8.6%). A memory figure taken on energy alone
       cannot see the memory either: the energy per cycle of spgal_and2
       follows the evaluated state to the fourth digit, while its PC-to-Y_N
       delay in state 01 moves by 14% with the state before.
     - high
     - The quarter is a binding ``[[goal]]`` for each corner in the
       library's configuration, a formula of both cells' NED from the same
       run, and stays pending until met. A spread that is not resolved above
       ten times its noise floor fails the goal unless the floor itself lies
       below the bar. The memory figure is taken on energy, peak current and
       PC-to-output delay, and a cell that clears its inner nodes must keep
       the delay within 5% or 2 ps over every previous state, so that one
       Liberty table fits every history.
     - The goals item of ``signoff run`` and the memory rows of the cell
       study. Both are in. The input-gated dummy section in its balanced
       layout meets both goals (NED 3.8% and 3.7%, 0.111 and 0.118 of
       spgal_and2's, doc/paths.rst), and its delay memory stays below its
       floor.
   * - R11
     - A spgal_and2 receiver loads Y_N 1.09 fF more than Y (A_N 3.46 fF
       against A 2.37 fF), and Y_N rises in three of the four states. At
       0.75 to 1 fJ per fF the NED of spgal_and2 then rises from 34.4% to 43
       to 45%, which loosens the cpo bar to about 11%. Driving the receiver's
       B pair instead gives 35 to 36%, so the bar depends on which pin pair is
       wired.
     - high
     - The bar and every comparison between cells use one fixed load, 4 fF
       on each output. The same-style receiver is a separate in-context row,
       which names the pin pair it drives and the state of the receiver's
       other input.
     - The two load rows of the cell study (the fixed 4 fF and the
       in-context row).
   * - R12
     - The 5% rail balance cannot be measured from Liberty. The pin
       capacitance there is taken with the other inputs in one state (A=0
       A_N=1 B=0 B_N=1), so A and B are ramped while their own complement is
       high, which never happens in operation, and ``signoff`` holds pin
       capacitance only within a factor of 1.35. On that measure spgal_and2
       differs by 46% on A, and cpo_spgal_and2 by 10% and 13%.
     - medium
     - A bench of ours measures the charge each rail draws at the operating
       point, over the driver's whole cycle, for each legal state of the
       other pair and with the receiver's PC and DIS as in a block. It judges
       the worst case against 5%, with tests just past 5% in both orders,
       and reads the wiring of Y and Y_N per net from the extracted netlist.
       Where the topology of spgal_and2 itself sets the imbalance, the miss is
       listed with its reason and the topology is left alone.
     - The spec rows of the rail-pair balance (``balance_CELL_*``), whose
       figures the study bench ``study_CELL`` measures in its normal run.
       The measurement is in, and every row that misses 5% stands in
       ``signoff/pending`` with its figures. ``benches/balance_devices.py``
       makes it on the devices alone: spgal_and2's topology sets its 37% on
       both pairs, and cpo_spgal_and2's misses come from its wiring.
   * - R13
     - A command bench runs once for each corner and sample, so 30 mismatch
       samples add about 30 CPU minutes (15 minutes on two cores) to a plan of
       55 minutes. Samples also repeat one mismatch unless the bench takes
       the seed and header that ``signoff`` hands it.
     - high
     - Mismatch runs in a bench of its own on the central dual-rail cells,
       with 8 samples at the typical corner in CI and more in a make target,
       and reads ``$SIGNOFF_SEED`` and ``$SIGNOFF_HEADER``. The budget gives it
       5 minutes, and the cell study is timed again with its receivers.
     - The step times that CI prints. With the cell study and the mismatch
       bench, the signoff run took 982 s on two cores.
   * - R14
     - The lock held only the library's limits. A configuration must include
       a locked limits file of its own name, so the binding NSD_E comparison
       of the demonstrator would have stood in a file the project can edit.
     - high
     - The lock now holds ``signoff/gf16.limits.toml`` with the two corners
       and three binding rows (each dual-rail version's NSD_E over the
       baseline's at most 1, figures of the bench gf16_study). The project
       copies it at once, and ``signoff/gf16.toml`` comes with the
       demonstrator, with a pending row for each item not built yet.
     - The lock item of both ``signoff run`` configurations. The copy is in
       the project and ``signoff lock`` passes on it. The three spec rows come
       with the routed and measured demonstrator.

A measurement written apart from the project's code corrected two figures of
the first review after the cells existed. The DIS source of the extracted
spgal_and2 peaks at 4.9 to 5.4 uA against 3.7 to 4.2 uA from PC, where R4 had
0.7 to 1.2 uA against 0.3 uA, which makes R4's fix more necessary, not less.
A shifted stimulus also moves ngspice's time grid with it, because the grid
follows the PWL breakpoints, so R6's floor rests on the tighter reltol and the
capped time step alone.

Review of the block study, the CI budget and the package grouping
-----------------------------------------------------------------

After the nine cells, the cell study and the multiplier's netlists landed, a
reviewer who had no part in the change read the requirements and the whole
plan and worked cases through the changed parts. The rows below are the ones
whose fix is built so far. R18 and R19 concern the CPO cells in context and the
attack, and each comes into this table with the part that builds its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 33 7 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R15
     - The block study did not fit its budget. From the plan's own figures a
       floor run over 16 transitions cost more than the normal run it
       checks, and the study needed 53 to 110 minutes on 2 cores against 30
       and 14 to 30 minutes on 8 against 12.
     - high
     - The floor run covers the first 8 counted transitions, and the
       sixteen runs (four versions, normal and floor, two corners) share the
       cores one thread each. The blocks' decks use KLU, without which the
       sparse solver's factoring of the coupling capacitors took over the
       run. Whatever still does not fit is listed in ``signoff/pending``.
     - The cost measured in the Demonstrator document, section Block study
       settings, and the step times of ``make block-study``. At the settings
       that meet the 0.1% integrator agreement the study does not fit CI yet,
       so it runs outside CI and its rows stay pending.
   * - R16
     - Every dual-rail NSD_E would have come out not resolved. A loose run
       reads about 1.4% low on every transition, so a floor from each
       transition's absolute change is about 1.4%, and ten times that lies
       above every dual-rail NSD_E, while the offset itself moves NSD_E by
       0.07 points.
     - high
     - The floor of a spread is the largest change of a transition's
       deviation from its own run's mean between the normal and the floor
       run. The normal settings must first meet the 0.1% integrator
       agreement and decode every product on every version at both corners,
       and an unresolved NSD_E enters its ratio as ten times its floor.
     - ``tests/test_blocks.py`` (an offset on every transition leaves no
       floor, the largest change of a deviation in either order, ratios just
       over and under 1 in both orders, an unresolved version at ten floors,
       an unresolved baseline failing every ratio). The settings table in the
       Demonstrator document, section Block study settings.
   * - R17
     - Stages 4 and 5 mixed their energy with stages 0 and 1. The rewrite set
       the phase to the depth modulo 4, so the six stages ran on PC0, PC1,
       PC2, PC3, PC0 and PC1. Following one operand pair through its six
       windows then counted the windows of stages 4 and 5 together with those
       of stages 0 and 1, which work on the next pair at the same time, about
       90 fJ of a 256 fJ transition.
     - high
     - Every stage takes a PC and a DIS net and port of its own, PC0 to PC5
       and DIS0 to DIS5, and stages 4 and 5 run on the waveforms of phases 0
       and 1. The block study applies one pair before the first counted
       transition and one after the last, and runs until the last counted
       pair has left the last stage.
     - ``tests/test_dualrail.py`` counts one PC and one DIS net per stage in
       both adiabatic versions of the multiplier and checks the waveforms of
       PC4 and PC5 against PC0 and PC1. ``make gf16`` runs all 256 operand
       pairs through both versions on these nets. ``tests/test_blocks.py``
       checks that each stage's window starts at its own PC's rise, and on a
       simulated two-stage stand-in that each stage's window holds the energy
       of its own operand pair and that the windows add up to one long window
       on every PC.
   * - R20
     - The planned grouping imported upwards. The balance bench, which
       belongs with the models, took the cell study's stimulus, deck writer
       and subject lists from the study, and the block study needs the
       GF(2^4) model, which was planned in the block stage above it.
     - low
     - The stimulus and the deck writer moved into ``quflat.models.stimulus``,
       where the cell study and the balance bench both take them. The stages
       are ordered layout, models, block and study, with study on top, and the
       command line sits above all four. The GF(2^4) command moved into the
       command line, which broke the import cycle between the model and the
       rewrite, and the profile keeps the name of the bench time file, which
       broke a cycle between the command line and the profile.
     - ``tests/test_stages.py`` walks every import of the package, including
       the ones inside functions, and fails on an import from a higher stage
       or on a cycle. It passes on the package and fails on a stand-in tree
       with one upward import and on one with a cycle.
   * - R21
     - SABL tables started from ngspice's operating point with CLK low,
       which no clock cycle reaches, and missed rising delays by up to 25%.
     - high
     - Every SABL run follows an evaluation and a 40 ns precharge.
     - The bench cycle_arcs and its rows.
