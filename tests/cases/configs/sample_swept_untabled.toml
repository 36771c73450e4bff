# A sample that sweeps an arc of a cell without tables
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1", "dlxtn_2", "dfrtp_2"]
use_cases = ["tt_025C_1v80", "tt_125C_1v95"]

[loops]
supplies = [1.80]
temps = [25]

[tables]
cells = ["dlxtp_1", "dfrtp_2"]
refine = ["dlxtp_1/D->Q"]
grids = "liberty/plain/tt_025C_1v80.lib"

[sweep]
arcs = ["dlxtp_1/D->Q", "dlclkp_1/CLK->GCLK"]
supplies = [1.60, 1.80, 1.95]
temps = [20, 30, 45, 60, 70]
unseen_supplies = [1.60, 1.95]
unseen_temps = [-40, 125]
