// Bit-parallel multiplier in GF(2^4) under the field polynomial p(x) = x^4 + x + 1.
// The operands a and b are registered on the rising clk, and the product of the registered
// operands is registered on the next rising clk, so p follows a and b by two edges.
// The partial products form the carry-less product c, whose terms x^4 to x^6 fold back into
// the low four bits through x^4 = x + 1. The registers have no reset.

module gf16_mul (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] p
);

    reg  [3:0] a_q;
    reg  [3:0] b_q;
    wire [6:0] c;
    wire [3:0] product;

    // operand registers
    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
    end

    // carry-less product
    assign c[0] = a_q[0] & b_q[0];
    assign c[1] = a_q[1] & b_q[0] ^ a_q[0] & b_q[1];
    assign c[2] = a_q[2] & b_q[0] ^ a_q[1] & b_q[1] ^ a_q[0] & b_q[2];
    assign c[3] = a_q[3] & b_q[0] ^ a_q[2] & b_q[1] ^ a_q[1] & b_q[2] ^ a_q[0] & b_q[3];
    assign c[4] = a_q[3] & b_q[1] ^ a_q[2] & b_q[2] ^ a_q[1] & b_q[3];
    assign c[5] = a_q[3] & b_q[2] ^ a_q[2] & b_q[3];
    assign c[6] = a_q[3] & b_q[3];

    // reduction by x^4 = x + 1, x^5 = x^2 + x, x^6 = x^3 + x^2
    assign product[0] = c[0] ^ c[4];
    assign product[1] = c[1] ^ c[4] ^ c[5];
    assign product[2] = c[2] ^ c[5] ^ c[6];
    assign product[3] = c[3] ^ c[6];

    // product register
    always @(posedge clk)
        p <= product;

endmodule
