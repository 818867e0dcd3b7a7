SABL clocking and the flip-flop
===============================

A block of SABL gates evaluates while CLK is high and precharges while it is
low, so its outputs are valid from shortly after CLK rises until shortly after
CLK falls. The flip-flops that capture the result sample on their own clock
SCLK, which rises 5 ns before CLK falls, and the operand flip-flops that feed
the block sample on the inverted block clock, so their outputs change only
during precharge. The clock times are those of ``quflat.models.clock``.

======  =====  =====  ================
Clock   Rises  Falls  Drives
======  =====  =====  ================
CLK     0 ns   40 ns  SABL gates
CLK_N   40 ns  0 ns   operand saffs
SCLK    35 ns  55 ns  capture saffs
======  =====  =====  ================

The margins below come from ``python -m quflat margins``, which reads the
Liberty files of ``make lib`` (the commit that takes the SABL arcs after a
whole precharge) and runs one ngspice deck. The SABL tables are taken as in
this clock, each evaluation after 40 ns of precharge (Characterisation,
section SABL start). The setup and hold of
saff are the largest over D and D_N and both edges. The evaluation time is the
slowest CLK-to-output rise of sabl_and2 over its whole tables, and the first
fall is the fastest CLK-to-output fall, the moment a SABL output can start to
leave. The inverter delay is that of the kit's sg13g2_inv_4 driving twelve
saff clock pins (their Liberty capacitance) from a falling CLK, as the
rejected scheme would clock the capture flip-flops.

======================  ==============  ===============
Figure (ns)             typ_1p20V_25C   slow_1p08V_125C
======================  ==============  ===============
saff setup              0.154           0.240
saff hold               0.207           0.303
SABL evaluation         0.525           0.828
SABL first fall         0.144           0.226
inverter delay          0.085           0.114
SCLK setup margin       34.321          33.932
SCLK hold margin        4.937           4.923
inverted setup margin   39.406          39.046
inverted hold margin    -0.148          -0.191
======================  ==============  ===============

The SCLK scheme holds with about 5 ns to spare at both corners, because SCLK
samples while the block is still evaluating. Sampling on the inverted clock
would miss hold at both corners even with this fast inverter, because the
first SABL output starts to fall 0.14 to 0.23 ns after CLK falls while saff
needs its data 0.21 to 0.30 ns after its own edge. That is why the plan gives
the capture flip-flops their own clock. The margins here are taken from the
cell tables alone. The hold check on the routed demonstrator, with its clock
tree and skew, is still to come.

saff
----

saff is the sense-amplifier flip-flop of Nikolic et al. with dual-rail data.
Its sense stage is a SABL buffer whose input NMOS are driven by D and D_N
directly, and its output stage is the improved latch, in which the sense nodes
and their inversions drive Q and Q_N up and down and weak keepers hold them
while CLK is low. It stores D on the rising CLK.

========  ==========  =======================================
Pin       Direction   Function
========  ==========  =======================================
D, D_N    input       data, complementary at the sampling edge
CLK       input       clock, samples on the rising edge
Q, Q_N    output      stored D and its complement
========  ==========  =======================================

Its setup and hold are characterised by bisection in one ngspice process for
each pin and edge. A trial passes when Q and Q_N hold the stored level 2 ns
after the edge and the output that rises is no more than 10% slower than with
the data long settled. ``signoff`` simulates these constraints again and found
the cell working at each of them and disturbed 30% short of it at both
corners. saff is 10.08 um by 3.78 um (38.10 um²), against 52.6 um² for the
kit's sg13g2_dfrbp_1, which has a reset.
