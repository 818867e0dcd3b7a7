* cpo_spgal_and2 schematic, CPO-SPGAL AND2/NAND2
* The spgal_and2 network with always-on cascodes M13 M14 under its single-device paths M6 and M10, after
* "Current Pass Optimized Symmetric Pass Gate Adiabatic Logic for Cryptographic Circuits" (Section 4), and an
* input-gated dummy section of our own design: the inner nodes r and t hang off Y_N through A_N and B_N and
* are emptied through A and B (M15 to M18), and u and v hang off Y through A and B and are emptied through
* A_N and B_N (M19 to M22), so that every state raises two of them with its output. M23 on DIS gives Y_N
* one more drain. Every device 0.50u at L 0.13u with one finger, as in spgal_and2 (doc/sizing.rst).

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
M15 Y_N A_N r VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M16 r A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M17 Y_N B_N t VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M18 t B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M19 Y A u VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M20 u A_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M21 Y B v VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M22 v B_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M23 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
