# A loop supply outside the first release
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.60, 2.50]
temps = [25]
