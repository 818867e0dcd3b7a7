* sabl_and2 schematic, SABL AND2/NAND2
* Sizes come from the slow-corner sizing run in doc/sizing.rst, every device at L 0.13u with one finger.
* Precharge M1 M2 0.50u, because at 0.30u the outputs take 0.44 ns instead of 0.33 ns to return low.
* Sense amplifier M3 to M6 0.50u, the starting size, with the losing output below 3 mV in every state.
* Network M7 to M10 0.50u, the starting size, with every CLK-to-output delay below 0.38 ns.
* Bridge M11 0.50u, the starting size, which lets every internal node discharge in each evaluation.
* Footer M12 0.70u, the smallest width whose slowest delay is within 5% of that at the 0.90u finger limit.
* Output PMOS M13 M15 0.80u, the smallest width whose slowest delay into 10 fF is within 5% of that at 1.20u.
* Output NMOS M14 M16 0.50u, because at 0.30u the outputs take 0.42 ns instead of 0.33 ns to return low.

.SUBCKT sabl_and2 A A_N B B_N Y Y_N CLK VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O CLK:I VDD:B VSS:B
M1 x CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M2 x_n CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M3 x x_n VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M4 x_n x VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M5 x x_n nf VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M6 x_n x nt VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M7 nt A m VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M8 m B w VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M9 nf A_N m VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M10 nf B_N w VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M11 nt VDD nf VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M12 w CLK VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
M13 Y x_n VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
M14 Y x_n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M15 Y_N x VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
M16 Y_N x VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
