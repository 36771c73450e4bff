// A 4-bit synchronous up-counter with an active-low asynchronous reset: the design of the specification's
// flip-flop downstream check, mapped by synth/map.tcl on our libraries.
module counter (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] q
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'd0;
        else
            q <= q + 4'd1;
endmodule
