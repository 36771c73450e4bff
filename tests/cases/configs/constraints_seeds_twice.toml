# constraints_good, read as a case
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
index_1 = [4, 5, 6]
index_2 = [0, 1, 2]
supplies = [1.60, 1.80, 1.95]
temps = [20, 30, 45, 60, 70]
unseen_supplies = [1.60, 1.875, 1.95]
unseen_temps = [-40, 125]
added_temps = [65, 25]
noise_arcs = ["dlxtp_1/D->Q"]

[constraints]
tables = ["dlxtp_1/D/hold_falling/rise_constraint", "dlclkp_1/CLK/min_pulse_width/fall_constraint"]
seeds = ["liberty/plain/sample/tt_025C_1v80.lib", "liberty/plain/sample/tt_025C_1v80.lib"]
index_1 = [0, 2]
index_2 = [1]
supplies = [1.60, 1.95]
unseen_supplies = [1.95]
