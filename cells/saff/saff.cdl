* saff schematic, sense-amplifier flip-flop with dual-rail data, sampling on the rising CLK
* The sense stage is a SABL buffer (D and D_N drive the input NMOS directly) and the output stage is the
* improved latch of Nikolic et al.: S = x_n inverted and R = x inverted drive Q and Q_N both ways, and weak
* keepers hold them while CLK is low. Sense and driver widths as sabl_and2, which the row sets; keepers
* 0.30u, the least width with one contact, so that each driver overcomes the keeper it opposes.

.SUBCKT saff D D_N Q Q_N CLK VDD VSS
*.PININFO D:I D_N:I Q:O Q_N:O CLK:I VDD:B VSS:B
M1 x CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M2 x_n CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M3 x x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M4 x_n x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M5 x x_n nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M6 x_n x nt VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M7 nt D w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M8 nf D_N w VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M9 nt VDD nf VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M10 w CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M11 s x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M12 s x_n VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M13 r x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M14 r x VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M15 Q x_n VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M16 Q r VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M17 Q_N x VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
M18 Q_N s VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
M19 Q Q_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M20 Q Q_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M21 Q_N Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M22 Q_N Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
