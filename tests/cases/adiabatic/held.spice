* spgal_and2 stand-in: PC pushes current through a resistor into each output, which an always-on NMOS holds low
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
RY PC Y 1Meg
RYN PC Y_N 2Meg
X0 Y VDD VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 Y_N VDD VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends
