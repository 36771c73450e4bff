// A 4-bit twisted ring (Johnson) counter with an active-low asynchronous reset: what a library that holds the
// flip-flop, the inverter and the buffer but not the counter's other gates maps.
module twisted_ring (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] q
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'd0;
        else
            q <= {q[2:0], ~q[3]};
endmodule
