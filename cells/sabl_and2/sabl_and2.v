// sabl_and2: SABL AND2/NAND2, both outputs low while CLK is low
`timescale 1ns / 1ps
module sabl_and2 (A, A_N, B, B_N, CLK, Y, Y_N);
  input A, A_N, B, B_N, CLK;
  output Y, Y_N;

  assign Y = CLK & A & B;
  assign Y_N = CLK & (A_N | B_N);
endmodule
