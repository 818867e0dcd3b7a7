* dr_buf schematic, SPGAL buffer Y = A
* The SPGAL data-hold pair M1 M2 on PC, one NMOS from each output to VSS driven by the opposite input rail
* (M3 holds Y low while A_N is high, M4 holds Y_N low while A is high) and the discharge pair M5 M6 on DIS,
* as the plan names it for balancing path depths in the demonstrator. Every device 0.50u at L 0.13u
* with one finger, as in spgal_and2 (doc/sizing.rst).

.SUBCKT dr_buf A A_N Y Y_N PC DIS VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O PC:I DIS:I VDD:B VSS:B
M1 Y Y_N PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M2 Y_N Y PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M3 Y A_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M4 Y_N A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M5 Y DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M6 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
