* sabl_xor2 schematic, SABL XOR2/XNOR2
* The sabl_and2 frame with a fully connected XOR/XNOR network of six NMOS, after "A Full-custom Design of
* AES SubByte Module with Signal Independent Power Consumption" (Section II). Every input state discharges
* its node through two devices in series. Widths as sabl_and2, which the row sets (doc/sizing.rst).

.SUBCKT sabl_xor2 A A_N B B_N Y Y_N CLK VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O CLK:I VDD:B VSS:B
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
M17 m1 B_N w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M18 m2 B w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
