Results
=======

Every figure here comes from ``make run`` (``odring run --config configs/default.toml``) followed by
``signoff run signoff/hd_plain.toml``, on the commit that adds this file. CI repeats both runs on every landing,
and the decks carry no random source, so the figures repeat exactly. reports/first_cells.md and
reports/loop_vs_direct.csv hold the same run in full.

Rings against direct benches
----------------------------

Plain view, tt, 25 °C. Delays are in ps. Stage 5 is inv_2 for both cells. The stage 6 term is the q to n6 delay
of the opened test loop less the n5 to n6 delay of the opened reference loop, for the edge that leaves the SUT.

========= ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
cell      VDD    ring d bench  ring    bench   ring    bench   worst  stage 6  stage 6
                        d      rise    rise    fall    fall    error  rise     fall
========= ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
dlxtp_1   1.60   242.96 244.17 295.90  299.53  190.03  188.82  -1.21% 1.37     -0.31
dlxtp_1   1.80   189.91 190.69 228.75  231.11  151.06  150.26  -1.02% 0.94     -0.12
dlxtp_1   1.95   165.68 166.26 198.34  200.12  133.02  132.41  -0.89% 0.72     -0.07
dlclkp_1  1.60   101.69 103.18 103.90  106.50  99.48   99.86   -2.44% -0.51    -1.08
dlclkp_1  1.80   80.56  81.56  82.25   83.98   78.87   79.15   -2.06% -0.34    -0.75
dlclkp_1  1.95   70.80  71.56  72.15   73.43   69.45   69.70   -1.73% -0.29    -0.61
========= ====== ====== ====== ======= ======= ======= ======= ====== ======== ========

The worst error is -2.44% (dlclkp_1 rise at 1.60 V), inside the loop against direct limit. Every ring settled to
0.0003% or better. Halving the maximum step to 0.5 ps moved d, d_rise and d_fall of dlxtp_1 at 1.80 V by less than
0.01% (``test_halving_the_step_moves_d_by_less_than_two_per_mille``). The limits are in the table of doc/design.rst.

Stage 5 was chosen by the worst gap between the n5 and q transitions over both edges at 1.80 V and 25 °C.

========= ======= ======= ======= ======
cell      inv_1   inv_2   inv_4   chosen
========= ======= ======= ======= ======
dlxtp_1   56.1%   5.3%    33.5%   inv_2
dlclkp_1  82.5%   10.8%   31.9%   inv_2
========= ======= ======= ======= ======

dlclkp_1 misses the stage 5 limit on its falling edge (q 17.8 ps, n5 19.8 ps), so it stands on the open list as
``odring:stage5:dlclkp_1``. Its loop still agrees with the bench within 2.44%.

Nominal tables against signoff
------------------------------

signoff re-simulates each delay and slew table at a grid point and between points. All 28 arcs items pass, and the
plain kit median at tt_025C_1v80 is 18.0% over 1032 entries. At signoff's grid points our table values lie within
0.45% of its own runs (worst: dlxtp_1 GATE to Q rise slew, -0.445%), as ``odring bench-share`` prints. Our slews
run 0.3% to 0.45% below signoff's on every rising output.

Breakpoints were inserted where bilinear interpolation missed by more than the refinement limit.

================== ============ ===================================================================
arc                final grid   inserted
================== ============ ===================================================================
dlxtp_1 D to Q     7 by 7       none
dlxtp_1 GATE to Q  9 by 11      index_1 0.467 and 1.075 ns, index_2 0.90, 2.36, 6.19 and 16.2 fF
dlclkp_1 CLK to GCLK 10 by 11   index_1 0.202, 0.467 and 1.075 ns, index_2 0.90, 2.33, 6.06 and 15.7 fF
================== ============ ===================================================================

Pin capacitance by charge over swing, in fF:

========= ===== ===== =====
cell      pin   rise  fall
========= ===== ===== =====
dlxtp_1   D     1.331 1.331
dlxtp_1   GATE  1.331 1.331
dlclkp_1  CLK   2.638 2.625
dlclkp_1  GATE  1.286 1.273
========= ===== ===== =====

A constant-current run gives the same charge over swing on dlxtp_1 D and dlclkp_1 CLK within 0.1%
(``test_charge_over_swing_agrees_with_a_constant_current_run``).

Error against the kit per arc class
-----------------------------------

The median alone hides where the plain netlists part from the kit. reports/kit_histogram_plain_tt_025C_1v80.md
holds the bins. Our tables are faster than the kit's in almost every entry, as expected from netlists without
junction capacitance.

=============================== ======= ================= ============
arc class                       entries median abs error  median error
=============================== ======= ================= ============
clock gate CLK to GCLK delay    220     15.9%             -15.9%
clock gate CLK to GCLK slew     220     15.5%             -15.5%
latch D to Q delay              98      20.3%             -20.3%
latch D to Q slew               98      12.5%             -8.5%
latch GATE to Q delay           198     31.4%             -31.4%
latch GATE to Q slew            198     14.0%             -13.0%
=============================== ======= ================= ============

The latch enable arc (GATE to Q) is the furthest from the kit, at 31.4% on its own. The gate is the median over all
entries of the corner, which passes, but a user who times through GATE to Q should expect the largest gap to the
kit there.
