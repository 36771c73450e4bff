# dfrtp_2 with no clocked bench point at the nominal supply
kit = "sky130hd"
view = "plain"
process = "tt"
cells = ["dfrtp_2"]
use_cases = ["tt_025C_1v80"]

[loops]
supplies = [1.60, 1.95]
temps = [25]
