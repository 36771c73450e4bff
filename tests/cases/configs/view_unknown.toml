# A view that odring does not know
kit = "sky130hd"
view = "layout"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.60, 1.80, 1.95]
temps = [25]
