# No use case
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = []

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]
