# nand2_1 over a 3 by 2 grid: both arcs follow their fitted law at the unseen point except B->Y's slowest
# entry at the lighter load, whose direct run is 6% slower than its fit gives
cell = "nand2_1"
index_1 = [0.05, 0.5, 1.5]
index_2 = [0.001, 0.01]
use_case = "tt_125C_1v60"

[arcs."nand2_1/A->Y"]
# nominal values (ns) at the six entries, index_1 major
nominal = [0.030, 0.080, 0.060, 0.120, 0.150, 0.210]
# the entry law d = d0 * (sc * (K / 298.15) ** m + tc * (T - 25)), the same at every entry and supply
law = { sc = 1.0, m = 1.2, tc = -1.0e-4 }
# direct runs at the use case, as a share of what the law gives there
unseen = 1.0

[arcs."nand2_1/B->Y"]
nominal = [0.028, 0.076, 0.058, 0.117, 0.140, 0.200]
law = { sc = 1.0, m = 1.3, tc = -1.5e-4 }
unseen = 1.0
slow = { point = [1.5, 0.001], unseen = 1.06 }
