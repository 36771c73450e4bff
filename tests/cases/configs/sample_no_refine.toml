# A sample whose every arc takes its grid from the committed library
kit = "sky130hd"
view = "extracted"
process = "tt"
cells = ["dlxtp_1", "dlclkp_1"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.80]
temps = [25]

[tables]
refine = []
grids = "liberty/extracted/tt_025C_1v80.lib"
