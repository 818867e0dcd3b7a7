* spgal_and2 schematic, SPGAL AND2/NAND2
* The network is our reconstruction from the text of "Current Pass Optimized Symmetric Pass Gate
* Adiabatic Logic for Cryptographic Circuits" (Sections 3 and 4), because its schematic figure was not available.
* Sizes come from the slow-corner sizing run in doc/sizing.rst, every device at L 0.13u with one finger.
* Data hold M1 M2 0.50u, because at 0.15u the residual after recovery grows from 0.25 V to 0.37 V.
* Network M3 to M10 0.50u, the layout's size, which keeps the low output below 1 mV (0.15u would pass too).
* Discharge M11 M12 0.50u, the layout's size, which clears the high output in 0.14 ns of the 14 ns DIS pulse.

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
