* sabl_and2 schematic, SABL AND2/NAND2
* Every NMOS is 0.40u and every PMOS 0.42u (L 0.13u, one finger), the widest that leave the five Metal1 tracks the sense amplifier needs in the 3.78 um row.
* The sizing run at these widths (doc/sizing.rst) shows the cell working at both corners, with a slowest CLK-to-output delay of 464 ps at slow_1p08V_125C.

.SUBCKT sabl_and2 A A_N B B_N Y Y_N CLK VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O CLK:I VDD:B VSS:B
M1 x CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M2 x_n CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M3 x x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M4 x_n x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M5 x x_n nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M6 x_n x nt VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M7 nt A m VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M8 m B w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M9 nf A_N m VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M10 nf B_N w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M11 nt VDD nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M12 w CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M13 Y x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M14 Y x_n VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M15 Y_N x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M16 Y_N x VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
