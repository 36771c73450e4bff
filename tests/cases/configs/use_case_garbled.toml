# A use case name of another form
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["typical"]

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]
