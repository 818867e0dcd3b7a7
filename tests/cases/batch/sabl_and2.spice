* sabl_and2 stand-in for the batch tests: each output is two kit inverters behind its true input rail
* (Y behind A, Y_N behind A_N); B, B_N and CLK drive only gate loads
.subckt sabl_and2 A A_N B B_N Y Y_N CLK VDD VSS
XPA a_mid A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNA a_mid A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPY Y a_mid VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNY Y a_mid VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPAN an_mid A_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNAN an_mid A_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPYN Y_N an_mid VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNYN Y_N an_mid VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB VSS B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNBN VSS B_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNCLK VSS CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
