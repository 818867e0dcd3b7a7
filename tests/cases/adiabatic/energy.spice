* spgal_and2 stand-in: the selected output is an RC load on PC, latched from the inputs until DIS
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

* loads: 6 fF and 16 fF here, 4 fF more from the testbench
SY PC drive_y chosen_y VSS path
SYN PC drive_n chosen_n VSS path
RY drive_y Y 50k
RYN drive_n Y_N 50k
CY Y VSS 6f
CYN Y_N VSS 16f

* an idle NMOS, which the paths study needs to find
X0 DIS VSS VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.model latch sw vt=0.6 vh=0 ron=1k roff=1e12
.model path sw vt=0.6 vh=0 ron=1 roff=1e12
.ends
