// the twisted ring of synth/twisted_ring.v as Yosys maps it on the flip-flop and the inverter
module twisted_ring(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [3:0] q;
  wire [3:0] q;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(q[3]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_2 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_2 _3_ (
    .CLK(clk),
    .D(q[0]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_2 _4_ (
    .CLK(clk),
    .D(q[1]),
    .Q(q[2]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_2 _5_ (
    .CLK(clk),
    .D(q[2]),
    .Q(q[3]),
    .RESET_B(rst_n)
  );
endmodule
