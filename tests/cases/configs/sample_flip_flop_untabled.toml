# A sample that leaves out the flip-flop's tables, which its clocked bench needs
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1", "dlxtn_2", "dfrtp_2"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.80]
temps = [25]

[tables]
cells = ["dlxtp_1", "dlclkp_1"]
refine = ["dlxtp_1/D->Q"]
grids = "liberty/plain/tt_025C_1v80.lib"
