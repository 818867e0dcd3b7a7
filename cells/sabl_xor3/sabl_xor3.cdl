* sabl_xor3 schematic, SABL XOR3/XNOR3
* The sabl_and2 frame with a fully connected XOR3/XNOR3 network of ten NMOS. The network is our
* reconstruction after the XOR3D1 gate of "A Full-custom Design of AES SubByte Module with Signal Independent
* Power Consumption" (Section II), which gives a figure and a transistor count (26) but no netlist here: the
* XOR2 network of sabl_xor2 with a second level of four devices for B and a pair for C above the footer, so
* that every inner node joins nt or nf in every input state and every state discharges its node through
* three devices in series. Widths as sabl_and2, which the row sets, checked at the slow corner
* (doc/sizing.rst).

.SUBCKT sabl_xor3 A A_N B B_N C C_N Y Y_N CLK VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O CLK:I VDD:B VSS:B
M1 x CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M2 x_n CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M3 x x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M4 x_n x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M5 x x_n nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M6 x_n x nt VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M7 nt A m1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M8 nt A_N m2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M9 nf A_N m1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M10 nf A m2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M11 nt VDD nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M12 w CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M13 Y x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M14 Y x_n VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M15 Y_N x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M16 Y_N x VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M17 m1 B_N p1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M18 m2 B p1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M19 m1 B p2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M20 m2 B_N p2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M21 p1 C_N w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M22 p2 C w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
