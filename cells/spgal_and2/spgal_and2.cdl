* spgal_and2 schematic, SPGAL AND2/NAND2
* The network is our reconstruction from the text of the CPO-SPGAL paper, whose figure we did not have.
* Sizes pending the sizing run.

.SUBCKT spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I DIS:I VDD:B VSS:B
M1 Y Y_N PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M2 Y_N Y PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M3 Y_N A p VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M4 p B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M5 Y A_N p VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M6 Y B_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M7 Y_N B q VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M8 q A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M9 Y B_N q VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M10 Y A_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M11 Y DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M12 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
