* two-stage stand-in for the block study's window tests: stage 0 charges 20 fF from PC0 while a_0 is
* high, stage 1 charges 40 fF from PC1 while stage 0 holds its charge, and each DIS empties its stage
.model switch sw vt=0.6 vh=0.05 ron=10k roff=1e13
.subckt gf16_mul_spgal a_0 a_0_N a_1 a_1_N a_2 a_2_N a_3 a_3_N b_0 b_0_N b_1 b_1_N b_2 b_2_N b_3 b_3_N
+ p_0 p_0_N p_1 p_1_N p_2 p_2_N p_3 p_3_N PC0 PC1 PC2 PC3 PC4 PC5 DIS0 DIS1 DIS2 DIS3 DIS4 DIS5 VDD VSS
Scharge0 PC0 first a_0 VSS switch
Cfirst first VSS 20f
Sclear0 first VSS DIS0 VSS switch
Scharge1 PC1 second first VSS switch
Csecond second VSS 40f
Sclear1 second VSS DIS1 VSS switch
Rp0 p_0 VSS 1meg
Rp0n p_0_N VSS 1meg
Rp1 p_1 VSS 1meg
Rp1n p_1_N VSS 1meg
Rp2 p_2 VSS 1meg
Rp2n p_2_N VSS 1meg
Rp3 p_3 VSS 1meg
Rp3n p_3_N VSS 1meg
.ends
