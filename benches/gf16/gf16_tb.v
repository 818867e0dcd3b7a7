// Testbench of gf16_mul: every operand pair once, one product line each
`timescale 1ns / 1ps

module gf16_tb;

    // rising edges from an operand pair to its product
    localparam LATENCY = 2;

    reg        clk = 1'b0;
    reg  [3:0] a = 4'h0;
    reg  [3:0] b = 4'h0;
    wire [3:0] p;
    integer    step;
    integer    pair;

    gf16_mul dut (.clk(clk), .a(a), .b(b), .p(p));

    always #5 clk = ~clk;

    // Inputs change and the product is read on the falling edge, half a period clear of the
    // rising edge that samples them. A new pair enters every cycle, so p holds the product of
    // the pair driven LATENCY falling edges earlier.
    initial begin
        for (step = 0; step < 256 + LATENCY; step = step + 1) begin
            @(negedge clk);
            if (step >= LATENCY) begin
                pair = step - LATENCY;
                $display("%h %h %h", pair[7:4], pair[3:0], p);
            end
            if (step < 256)
                {a, b} = step[7:0];
        end
        $finish(0);
    end

endmodule
