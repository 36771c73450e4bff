# A sample that makes the tables of some cells and rings the others, read as a case
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1", "dlxtn_2", "dfrtp_2"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.80]
temps = [25]

[tables]
cells = ["dlxtp_1", "dfrtp_2"]
refine = ["dlxtp_1/D->Q"]
grids = "liberty/plain/tt_025C_1v80.lib"
steps = ["dlxtp_1/GATE->Q", "dfrtp_2/CLK->Q"]
