# The hdll kit in a view that it has no layouts for
kit = "sky130hdll"
view = "extracted"
process = "tt"
cells = ["dlxtn_2"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.80]
temps = [25]
