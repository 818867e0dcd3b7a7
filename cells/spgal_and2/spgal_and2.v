// spgal_and2: SPGAL AND2/NAND2 on power clock PC, cleared by DIS
`timescale 1ns / 1ps
module spgal_and2 (A, A_N, B, B_N, PC, DIS, Y, Y_N);
  input A, A_N, B, B_N, PC, DIS;
  output Y, Y_N;

  assign Y = PC & ~DIS & A & B;
  assign Y_N = PC & ~DIS & (A_N | B_N);
endmodule
