# A sample that refines an arc no cell has
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1", "dlxtn_2", "sdlclkp_4"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]

# The other arcs are made on the grids of the committed library, which make release refines in full.
[tables]
refine = ["dlxtn_2/GATE_N->Q", "dlxtn_2/G->Q"]
grids = "liberty/plain/tt_025C_1v80.lib"
