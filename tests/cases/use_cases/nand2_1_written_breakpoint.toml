# nand2_1 over the kit's 0.05, 0.5 and 1.5 ns with a refined breakpoint at 1.0 ns, every written entry swept and
# run at the unseen point: both arcs follow their fitted law there except B->Y at one slow entry of the lighter
# load, whose direct run is 6% slower than its fit gives
cell = "nand2_1"
index_1 = [0.05, 0.5, 1.0, 1.5]
index_2 = [0.001, 0.01]
use_case = "tt_125C_1v60"

[arcs."nand2_1/A->Y"]
# nominal values (ns) at the eight entries, index_1 major
nominal = [0.030, 0.080, 0.060, 0.120, 0.100, 0.165, 0.150, 0.210]
law = { sc = 1.0, m = 1.2, tc = -1.0e-4 }
unseen = 1.0

[arcs."nand2_1/B->Y"]
nominal = [0.028, 0.076, 0.058, 0.117, 0.095, 0.158, 0.140, 0.200]
law = { sc = 1.0, m = 1.3, tc = -1.5e-4 }
unseen = 1.0
slow = { point = [1.0, 0.001], unseen = 1.06 }
