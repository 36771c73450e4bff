// A 4-bit shift register with an active-low asynchronous reset: what a library that lacks the counter's gates
// maps instead, because it needs flip-flops only.
module register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       d,
    output reg  [3:0] q
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'd0;
        else
            q <= {q[2:0], d};
endmodule
