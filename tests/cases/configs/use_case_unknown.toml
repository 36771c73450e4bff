# A use case that is not characterised yet
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["tt_025C_1v80", "tt_150C_1v80"]

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]
