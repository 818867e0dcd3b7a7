* cpo_spgal_and2 schematic, CPO-SPGAL AND2/NAND2
* The spgal_and2 network with always-on cascodes M13 M14 under its single-device paths M6 and M10, after
* "Current Pass Optimized Symmetric Pass Gate Adiabatic Logic for Cryptographic Circuits" (Section 4), and
* dummies M15 M16 on DIS that give Y_N as many NMOS drains as Y. Every device 0.50u at L 0.13u with one
* finger, as in spgal_and2 (doc/sizing.rst).

.SUBCKT cpo_spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I DIS:I VDD:B VSS:B
M1 Y Y_N PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M2 Y_N Y PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M3 Y_N A p VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M4 p B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M5 Y A_N p VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M6 Y B_N c1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M7 Y_N B q VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M8 q A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M9 Y B_N q VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M10 Y A_N c2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M11 Y DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M12 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M13 c1 VDD VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M14 c2 VDD VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M15 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M16 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
