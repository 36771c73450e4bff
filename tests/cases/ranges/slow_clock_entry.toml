# The flip-flop, the inverter, nand2_1 and the buffer (the fewest cells that ABC maps the twisted ring with) at
# the nominal point, with every judged point 1% slow except one slow entry of dfrtp_2's clock-to-Q rise, 6% slow
# at a 1.5 ns CLK ramp into the lightest load. The box cuts that table's CLK axis to its breakpoint below 1.5 ns
# (0.651 ns on the kit's grid), and CLK's max_transition follows it.
use_case = "tt_025C_1v80"
cells = ["dfrtp_2", "inv_1", "nand2_1", "buf_1"]
error = 1.01

[[planted]]
table = "dfrtp_2/CLK->Q/cell_rise"
point = [1.5, 0.0005]
error = 1.06
