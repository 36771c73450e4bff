// Two transparent-high latches in a row: what a library that holds a latch but no flip-flop maps. They are
// Yosys's own latch cells, because a latch inferred from an always block draws a warning.
module latches (
    input  wire gate,
    input  wire d,
    output wire q
);
    wire first;

    \$_DLATCH_P_ hold_first  (.E(gate), .D(d), .Q(first));
    \$_DLATCH_P_ hold_second (.E(gate), .D(first), .Q(q));
endmodule
