* stand-in block: two buffers in a chain
.SUBCKT tiny a a_N y y_N PC0 DIS0 PC1 DIS1 VDD VSS
Xu0 a a_N n0 n0_N PC0 DIS0 VDD VSS dr_buf
Xu1 n0 n0_N y y_N PC1 DIS1 VDD VSS dr_buf
.ENDS
