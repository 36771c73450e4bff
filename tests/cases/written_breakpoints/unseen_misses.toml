# Written breakpoints of the committed fitted plain libraries that lay inside the stated range and missed 5% or
# 2 ps against a direct run at the use case's supply and temperature, in the libraries written before this case
# was added. Each row stays. A row is judged where its point lies inside its cell's max_transition and
# max_capacitance; a library that no longer states the point, or leaves the cell out, claims nothing there.

[[entry]]
use_case = "tt_n40C_1v95"
arc = "nor2_1/A->Y"
table = "cell_fall"
slew = 1.28768
load = 0.0027814

[[entry]]
use_case = "tt_125C_1v60"
arc = "nand2_1/A->Y"
table = "cell_fall"
slew = 1.28768
load = 0.0005

[[entry]]
use_case = "tt_125C_1v95"
arc = "inv_1/A->Y"
table = "cell_fall"
slew = 0.863056
load = 0.00245025

[[entry]]
use_case = "tt_125C_1v95"
arc = "nand2_1/B->Y"
table = "cell_fall"
slew = 0.863056
load = 0.000908275

[[entry]]
use_case = "tt_n40C_1v60"
arc = "inv_1/A->Y"
table = "fall_transition"
slew = 0.558635
load = 0.0005

[[entry]]
use_case = "tt_n40C_1v95"
arc = "nand2_1/A->Y"
table = "cell_fall"
slew = 0.558635
load = 0.0005

[[entry]]
use_case = "tt_n40C_1v60"
arc = "nor2_1/B->Y"
table = "rise_transition"
slew = 0.202392
load = 0.00117928

[[entry]]
use_case = "tt_n40C_1v60"
arc = "nand2_1/A->Y"
table = "rise_transition"
slew = 0.374419
load = 0.00629723

[[entry]]
use_case = "tt_n40C_1v60"
arc = "xor2_1/B->X/negative_unate"
table = "fall_transition"
slew = 1.07537
load = 0.0005

# The libraries written with every written entry fitted and judged stop the four rows above that lie past their
# range at these breakpoints, the largest that each states for the pin, at the same load and table.

[[entry]]
use_case = "tt_n40C_1v95"
arc = "nor2_1/A->Y"
table = "cell_fall"
slew = 0.650743
load = 0.0027814

[[entry]]
use_case = "tt_125C_1v60"
arc = "nand2_1/A->Y"
table = "cell_fall"
slew = 0.650743
load = 0.0005

[[entry]]
use_case = "tt_n40C_1v60"
arc = "inv_1/A->Y"
table = "fall_transition"
slew = 0.374419
load = 0.0005

[[entry]]
use_case = "tt_n40C_1v60"
arc = "nor2_1/B->Y"
table = "rise_transition"
slew = 0.162433
load = 0.00117928
