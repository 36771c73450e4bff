# sweep noise arc unswept, read as a case
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["tt_025C_1v80", "tt_125C_1v95"]

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]

[sweep]
arcs = ["dlxtp_1/D->Q"]
supplies = [1.60, 1.80, 1.95]
temps = [20, 30, 45, 60, 70]
unseen_supplies = [1.60, 1.95]
unseen_temps = [-40, 125]
noise_arcs = ["dlclkp_1/CLK->GCLK"]
