// spgal_and2: SPGAL AND2/NAND2 on power clock PC, cleared by DIS
`timescale 1ns / 1ps
module spgal_and2 (A, A_N, B, B_N, PC, DIS, Y, Y_N);
  input A, A_N, B, B_N, PC, DIS;
  output reg Y, Y_N;

  // An output that has risen holds while PC is high, after the inputs of the phase
  // before have fallen, because the cross-coupled PMOS keep it on PC.
  always @(*) begin
    if (DIS || !PC) begin
      Y = 1'b0;
      Y_N = 1'b0;
    end else begin
      if (A && B)
        Y = 1'b1;
      if (A_N || B_N)
        Y_N = 1'b1;
    end
  end
endmodule
