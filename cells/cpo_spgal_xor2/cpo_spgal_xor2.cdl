* cpo_spgal_xor2 schematic, CPO-SPGAL XOR2/XNOR2
* The network of spgal_xor2, which is our reconstruction of an SPGAL XOR2 from the SPGAL frame of spgal_and2
* and the fully connected XOR/XNOR network of "A Full-custom Design of AES SubByte Module with Signal
* Independent Power Consumption" (Section II). The network needs no dummy section: every state holds its low
* output through two paths of two devices and raises one inner node of each network with its high output,
* and the devices alone draw the same charge on both rails of each input (benches/balance_devices.py). What
* makes this cell the CPO-SPGAL one is its layout, which balances the wiring (doc/paths.rst), and a second
* discharge pair M17 and M18: in the balanced layout each output runs beside two input rails, and without the
* pair's capacitance a rail that rises while the output floats low lifted it above 10% of VDD in the setup
* search at the slow corner. Every device 0.50u at L 0.13u with one finger, as in spgal_xor2.

.SUBCKT cpo_spgal_xor2 A A_N B B_N Y Y_N PC DIS VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I DIS:I VDD:B VSS:B
M1 Y Y_N PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M2 Y_N Y PC VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M3 Y A m1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M4 Y_N A_N m1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M5 m1 B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M6 Y A_N m2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M7 Y_N A m2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M8 m2 B_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M9 Y DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M10 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M11 Y B m3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M12 Y_N B_N m3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M13 m3 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M14 Y B_N m4 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M15 Y_N B m4 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M16 m4 A_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M17 Y DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M18 Y_N DIS VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
