# A sample whose step check names an arc of a cell without tables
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
steps = ["dlclkp_1/CLK->GCLK"]
