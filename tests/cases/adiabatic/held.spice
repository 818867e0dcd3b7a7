* spgal_and2 stand-in: PC pushes current through a resistor into the output that the state holds low, and an always-on NMOS holds each output low
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
* selection latches, set by the inputs once DIS is low and cleared by DIS
BSETY set_y VSS V = min(v(A, VSS), v(B, VSS))
BSETN set_n VSS V = max(v(A_N, VSS), v(B_N, VSS))
SSY VDD chosen_y set_y VSS latch
SSN VDD chosen_n set_n VSS latch
SCY chosen_y VSS DIS VSS latch
SCN chosen_n VSS DIS VSS latch
CCY chosen_y VSS 10f
CCN chosen_n VSS 10f

* state 11 feeds Y_N, every other state feeds Y
SY PC feed_y chosen_n VSS path
SYN PC feed_n chosen_y VSS path
RY feed_y Y 1Meg
RYN feed_n Y_N 2Meg
X0 Y VDD VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 Y_N VDD VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.model latch sw vt=0.6 vh=0 ron=1k roff=1e12
.model path sw vt=0.6 vh=0 ron=1 roff=1e12
.ends
