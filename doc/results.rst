Results
=======

Every figure here comes from ``make run`` (``odring run --config configs/default.toml``) followed by
``signoff run signoff/hd_plain.toml``, ``odring bench-share``, ``odring histogram`` and
``odring step-check --fraction 0.01``, on the commit that adds dfrtp_2 and the counter's gates (76e8fdf). The build
of 6e02ebd wrote the same library and reports byte for byte, and so did ``make release`` on e950232 (the release
of issue 20, under "Temperature and supply" below): its nominal library, reports/first_cells.md,
reports/loop_vs_direct.csv and the kit histograms equal the committed ones, while it rewrote reports/step_rule.md
and reports/bench_share_hd_plain.md with the same figures. CI repeats these runs on its sample
(doc/design_review.rst) on every landing, and the decks carry no random source, so the figures repeat exactly. The
limits named below are in the table of doc/design.rst.

Rings against direct benches
----------------------------

Plain view, tt, 25 °C. Delays are in ps. The stage 6 term is the q to n6 delay of the opened test loop less the n5
to n6 delay of the opened reference loop, for the edge that leaves the SUT.

========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
cell       VDD    ring d bench  ring    bench   ring    bench   worst  stage 6  stage 6
                         d      rise    rise    fall    fall    error  rise     fall
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
dlxtp_1    1.60   242.96 244.17 295.90  299.53  190.03  188.82  -1.21% 1.37     -0.31
dlxtp_1    1.80   189.91 190.69 228.75  231.11  151.06  150.26  -1.02% 0.94     -0.12
dlxtp_1    1.95   165.68 166.26 198.34  200.12  133.02  132.41  -0.89% 0.72     -0.07
dlxtn_2    1.60   254.30 258.09 304.08  308.17  204.52  208.01  -1.68% -2.45    -0.88
dlxtn_2    1.80   198.91 201.54 235.64  238.45  162.19  164.62  -1.48% -1.70    -0.68
dlxtn_2    1.95   173.64 175.71 204.64  206.82  142.65  144.60  -1.35% -1.37    -0.56
dlclkp_1   1.60   101.69 103.18 103.90  106.50  99.48   99.86   -2.44% -0.51    -1.08
dlclkp_1   1.80   80.56  81.56  82.25   83.98   78.87   79.15   -2.06% -0.34    -0.75
dlclkp_1   1.95   70.80  71.56  72.15   73.43   69.45   69.70   -1.73% -0.29    -0.61
sdlclkp_4  1.60   134.73 137.20 124.19  127.66  145.28  146.75  -2.71% -1.32    -1.97
sdlclkp_4  1.80   105.17 106.98 98.18   100.69  112.15  113.27  -2.50% -1.01    -1.50
sdlclkp_4  1.95   91.59  93.11  85.91   87.95   97.27   98.26   -2.32% -0.90    -1.28
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========

Every point is inside the loop against direct limit, and the worst error per cell is -1.21% (dlxtp_1), -1.68%
(dlxtn_2), -2.44% (dlclkp_1) and -2.71% (sdlclkp_4), each at 1.60 V. The ring reads short on every cell, which is
the sign that the residual stage 6 term predicts for an n5 edge slower than q's. Every ring settled to 0.0003% or
better. Halving the maximum step to 0.5 ps moved d, d_rise and d_fall of dlxtp_1 at 1.80 V by less than 0.01%
(``test_halving_the_step_moves_d_by_less_than_two_per_mille``).

Stage 5
-------

Stage 5 was chosen by the worst gap between the n5 and q transitions over both edges at 1.80 V and 25 °C. The table
gives the gap of every size.

========== ======= ======= ======= ======= ======= ======== ======== ======== ======== ======
cell       inv_1   inv_2   inv_4   inv_6   inv_8   clkinv_1 clkinv_2 clkinv_4 clkinv_8 chosen
========== ======= ======= ======= ======= ======= ======== ======== ======== ======== ======
dlxtp_1    56.0%   5.3%    33.5%   67.4%   101.9%  73.0%    34.3%    54.4%    121.5%   inv_2
dlxtn_2    115.6%  31.1%   32.3%   65.9%   100.1%  71.5%    33.1%    53.0%    119.5%   inv_2
dlclkp_1   82.5%   10.8%   31.9%   61.9%   92.7%   99.8%    44.1%    54.4%    113.3%   inv_2
sdlclkp_4  180.4%  61.0%   16.2%   41.3%   67.1%   89.8%    32.1%    36.8%    85.8%    inv_4
========== ======= ======= ======= ======= ======= ======== ======== ======== ======== ======

Only dlxtp_1 meets the stage 5 limit. A larger inverter sharpens n5's rising edge but slows its falling one, because
its larger input is driven by an inv_1, so for the x2 and x4 outputs no size matches both edges. dlxtn_2 misses by
31.1% on the rising edge with inv_2 and by 32.3% on the falling edge with inv_4, sdlclkp_4 by 16.2% on the falling
edge and dlclkp_1 by 10.8%. The three stand on the open list with their gaps, and their loops still agree with the
direct benches as above.

Clocked bench of dfrtp_2
------------------------

Plain view, tt, 25 °C. CLK comes through two inv_1 and Q drives an inv_1, so the CLK slew and the Q load are the
bench's own. The straight ramp is our table bench run at that slew and load, and the nominal table is read there by
bilinear interpolation. Delays and slews are in ps.

====== ===== ========== ======== ====== ======== ====== ======== ======
VDD    edge  clock to Q CLK slew Q load straight error  nominal  error
                                 (fF)   ramp            table
====== ===== ========== ======== ====== ======== ====== ======== ======
1.60   rise  252.73     23.47    1.993  250.67   +0.82%
1.60   fall  297.33     23.63    1.993  295.48   +0.63%
1.80   rise  199.30     19.43    2.057  197.72   +0.80% 197.52   +0.90%
1.80   fall  232.10     19.57    2.057  231.07   +0.44% 230.82   +0.56%
1.95   rise  175.08     17.76    2.095  173.26   +1.05%
1.95   fall  202.64     17.89    2.096  201.85   +0.39%
====== ===== ========== ======== ====== ======== ====== ======== ======

Every comparison is inside the clocked bench limit. The bench is slower than the straight ramp by 0.4% to 1.1%,
which is the tail of an inverter-driven CLK, and rise and fall stay 14% to 18% apart. At 1.80 V the Q load of
2.057 fF equals what our capacitance bench gives for inv_1 pin A in the same run (2.057 fF rise, 2.056 fF fall), and
``test_clocked.py`` holds the two within 1%.

Against the kit at the same index, the nominal point's neighbourhood (CLK slew 23.1 ps) reads as follows. Our
clock-to-Q is about 38% faster than the kit's, the largest gap of any class below.

========== ====== ======= ======== =========
table      load   ours    kit      error
========== ====== ======= ======== =========
cell_rise  1.47   195.16  314.42   -37.9%
cell_rise  4.32   211.64  331.13   -36.1%
cell_fall  1.47   228.66  362.68   -37.0%
cell_fall  4.32   243.52  378.47   -35.7%
========== ====== ======= ======== =========

Nominal tables against signoff
------------------------------

signoff re-simulates each delay and slew table at a grid point and between points. All 147 arcs items pass, and the
plain kit median at tt_025C_1v80 is 10.2% over 13344 entries of the nine cells. The gates' fine grids hold most of
those entries, so the median moved from the latches' 15.8% toward the gates. At signoff's grid points our table values
lie within 0.5% of its own runs on 61 of 64 items, as ``odring bench-share`` prints. The three others are slews of
the gates, the worst inv_1 A to Y fall slew at 242 ps and 8.0 fF, -0.64%. signoff's deck for that point, run again
with our tolerances (reltol 1e-4, 1 ps), gives 77.95 ps, our value to the printed digit. Its own run takes steps of
up to 140 ps with reltol 1e-3, so the three stand on the open list as signoff's integration. Earlier, dlxtn_2 D to Q
fall slew (-0.48%) was settled the same way. Our slews run 0.1% to 0.5% below signoff's on most items.

Before each combinational edge had its own operating point, the same dlxtn_2 item was -0.58% in delay (192.93 ps
against signoff's 194.05 ps). Its falling edge followed the rising one by 1.8 ns while an internal node was still
settling. It is 193.96 ps now, and signoff's deck with our tolerances gives 193.96 ps.

Breakpoints were inserted where bilinear interpolation missed by more than the refinement limit.

====================== ============ ===================================================================
arc                    final grid   inserted
====================== ============ ===================================================================
dlxtp_1 D to Q         7 by 7       none
dlxtp_1 GATE to Q      9 by 11      index_1 0.467 and 1.075 ns, index_2 0.90, 2.36, 6.19 and 16.2 fF
dlxtn_2 D to Q         7 by 7       none
dlxtn_2 GATE_N to Q    8 by 8       index_1 1.075 ns, index_2 8.28 fF
dlclkp_1 CLK to GCLK   10 by 11     index_1 0.202, 0.467 and 1.075 ns, index_2 0.90, 2.33, 6.06 and 15.7 fF
sdlclkp_4 CLK to GCLK  10 by 12     index_1 0.202, 0.467 and 1.075 ns, index_2 1.05, 3.35, 10.7, 34.2 and 109 fF
dfrtp_2 CLK to Q       8 by 12      index_1 1.075 ns, index_2 0.98, 2.89, 8.51, 25.0 and 73.5 fF
inv_1 A to Y           19 by 23     12 in index_1 and 16 in index_2
nand2_1 A to Y         18 by 23     11 in index_1 and 16 in index_2
nand2_1 B to Y         16 by 21     9 in index_1 and 14 in index_2
nor2_1 A to Y          16 by 23     9 in index_1 and 16 in index_2
nor2_1 B to Y          18 by 23     11 in index_1 and 16 in index_2
xor2_1 A, B to X (pos) 10 by 11     index_1 0.202, 0.467 and 1.075 ns, index_2 0.83, 1.92, 4.44 and 10.3 fF
xor2_1 A to X (neg)    12 by 21     5 in index_1 and 14 in index_2
xor2_1 B to X (neg)    14 by 22     7 in index_1 and 15 in index_2
====================== ============ ===================================================================

The single-stage gates need three rounds of insertion. At slow input slews and small loads their delay runs through
zero (inv_1 cell_fall is -63 ps at 1.5 ns and 0.5 fF), and the 0.6 ps floor of the refinement limit then splits the
kit's load intervals up to three times.

The kit's breakpoints are run at 1 ps and every added point with the step rule of doc/design.rst. On the 301
breakpoints whose rule step is over 1 ps (up to 12.6 ps), the rule moves no value by more than 0.078%
(cell_fall of dlxtp_1 D to Q and of dlclkp_1), against the time step limit.

Pin capacitance by charge over swing, in fF:

========== ======= ===== =====
cell       pin     rise  fall
========== ======= ===== =====
dlxtp_1    D       1.331 1.331
dlxtp_1    GATE    1.331 1.331
dlxtn_2    D       1.331 1.331
dlxtn_2    GATE_N  1.331 1.331
dlclkp_1   CLK     2.638 2.625
dlclkp_1   GATE    1.286 1.273
sdlclkp_4  CLK     3.353 3.331
sdlclkp_4  GATE    1.331 1.331
sdlclkp_4  SCE     1.312 1.312
dfrtp_2    CLK     1.331 1.331
dfrtp_2    D       1.090 1.090
dfrtp_2    RESET_B 1.911 1.877
inv_1      A       2.057 2.056
nand2_1    A       2.056 2.056
nand2_1    B       2.022 2.000
nor2_1     A       2.025 2.025
nor2_1     B       2.057 2.056
xor2_1     A       3.847 3.820
xor2_1     B       3.308 3.360
========== ======= ===== =====

A constant-current run gives the same charge over swing on dlxtp_1 D and dlclkp_1 CLK within 0.1%
(``test_charge_over_swing_agrees_with_a_constant_current_run``).

Temperature and supply
----------------------

These figures come from ``make release`` on e950232, run in a clean clone with ``JOBS=8``, and from
``signoff run signoff/hd_plain_corners.toml`` on its libraries. The release ran in three passes of the same command.
The first, on 641686b, ran from 17:22 to 18:40 (4637 s) and was stopped during the sweep, when the noise runs' halved
step was found to stop at the step rule's 1 ps floor. The second, on 0b37cf7, finished the sweep and the fit (3544 s)
and stopped at the open-list check, which listed the new per-use-case rows. The third, on e950232, ran end to end in
1023 s, with every finished ngspice run of the first two taken from the run cache by its deck's hash (the decks of
the three commits are the same but for the noise runs). So the release took 9204 s, 2.6 hours, on 8 cores; for part
of the second pass a 2-core CI run shared the machine at a lower priority. reports/use_cases.md,
reports/coefficients.csv and reports/inversion.md hold its figures in full.

The release swept every kit breakpoint of the sixteen arcs at 20, 25, 30, 45, 60, 65 and 70 °C and 1.60, 1.70, 1.80
and 1.95 V, and ran them and every cell centre at -40 and 125 °C at 1.60, 1.65, 1.70, 1.80, 1.875 and 1.95 V. Each
use case is judged on its own points (doc/design.rst, The fit). 30 of the 80 (arc, use case) pairs of the five
fitted use cases are written, against 25 in the whole build of issue 12: dlclkp_1 CLK to GCLK is now written at all
five. The table gives, for each arc and use case, the worst error at the points that judge it (the unseen runs at
the use case's supply and at the unseen temperature on its side), against the limit of 5% or 2 ps; "miss" marks an
arc that misses there, and "cell out" an arc that passes but whose cell is left out because another of its arcs
misses.

.. list-table::
   :header-rows: 1

   * - arc
     - tt_100C_1v80
     - tt_n40C_1v60
     - tt_125C_1v60
     - tt_n40C_1v95
     - tt_125C_1v95
   * - dlxtp_1/D to Q
     - -1.04% (-2.21 ps)
     - +1.26% (+9.67 ps)
     - -1.57% (-4.88 ps)
     - -1.96% (-3.86 ps)
     - -0.91% (-1.78 ps)
   * - dlxtp_1/GATE to Q
     - -0.98% (-1.91 ps)
     - +1.28% (+5.61 ps)
     - -0.96% (-2.30 ps)
     - -0.97% (-1.59 ps)
     - +1.13% (+2.01 ps)
   * - dlclkp_1/CLK to GCLK
     - -3.22% (-1.36 ps)
     - -4.34% (-1.69 ps)
     - -1.96% (-0.80 ps)
     - +2.79% (+1.10 ps)
     - +2.24% (+2.42 ps)
   * - dlxtn_2/D to Q
     - -1.11% (-2.68 ps)
     - +1.22% (+9.62 ps)
     - -1.54% (-5.34 ps)
     - -1.97% (-4.04 ps)
     - -0.91% (-1.96 ps)
   * - dlxtn_2/GATE_N to Q
     - -1.46% (-4.31 ps)
     - +1.11% (+10.58 ps)
     - -1.86% (-6.63 ps)
     - -1.49% (-4.77 ps)
     - -1.27% (-2.73 ps)
   * - sdlclkp_4/CLK to GCLK
     - runs failed
     - runs failed
     - runs failed
     - runs failed
     - runs failed
   * - dfrtp_2/CLK to Q
     - -1.02% (-2.74 ps)
     - -2.76% (-1.45 ps)
     - -1.24% (-4.61 ps)
     - -1.55% (-3.43 ps)
     - +2.26% (+0.88 ps)
   * - inv_1/A to Y
     - +174.69% (+3.88 ps), miss
     - +11.55% (+20.17 ps), miss
     - +33.31% (+8.08 ps), miss
     - -52.95% (-4.04 ps), miss
     - +19.17% (+3.63 ps), miss
   * - nand2_1/A to Y
     - +18.50% (+4.08 ps), miss
     - +10.13% (+21.56 ps), miss
     - +9.95% (+7.00 ps), miss
     - -10.32% (-4.51 ps), miss
     - +10.69% (+3.02 ps), miss
   * - nand2_1/B to Y
     - +39.62% (+6.05 ps), miss
     - +5.29% (+8.41 ps), miss
     - -5.83% (-9.88 ps), miss
     - -19.68% (-5.35 ps), miss
     - +19.86% (+2.99 ps), miss
   * - nor2_1/A to Y
     - +14.66% (+3.53 ps), miss
     - -8.90% (-13.26 ps), miss
     - -4.59% (-12.85 ps), cell out
     - +28.91% (+3.77 ps), miss
     - +16.96% (+2.56 ps), miss
   * - nor2_1/B to Y
     - +8.71% (+3.16 ps), miss
     - +9.90% (+21.01 ps), miss
     - +24.21% (+6.93 ps), miss
     - -13.10% (-3.03 ps), miss
     - +91.53% (+2.57 ps), miss
   * - xor2_1/A to X/positive_unate
     - -3.08% (-1.27 ps), cell out
     - -6.76% (-2.43 ps), miss
     - -3.89% (-14.36 ps), cell out
     - +2.80% (+0.94 ps), cell out
     - +2.13% (+1.91 ps), cell out
   * - xor2_1/A to X/negative_unate
     - +6.13% (+4.23 ps), miss
     - -5.03% (-7.81 ps), miss
     - -5.50% (-17.02 ps), miss
     - -17425.75% (-4.53 ps), miss
     - +5.46% (+2.66 ps), miss
   * - xor2_1/B to X/positive_unate
     - -2.29% (-0.74 ps), cell out
     - -2.47% (-1.16 ps), cell out
     - -4.62% (-2.09 ps), cell out
     - +14.91% (+3.59 ps), miss
     - -3.45% (-0.85 ps), cell out
   * - xor2_1/B to X/negative_unate
     - +4.79% (+3.86 ps), cell out
     - -5.67% (-8.16 ps), miss
     - -5.86% (-13.90 ps), miss
     - -24.88% (-4.23 ps), miss
     - +4.31% (+2.00 ps), cell out


The worst error of each written arc over the use cases where it is written:

==================== ============ ======================================= ================= ========
arc                  use case     worst table and point                   error             limit
==================== ============ ======================================= ================= ========
dlxtp_1 D to Q       tt_n40C_1v95 cell_rise at 1.075 ns and 0.90 fF       -1.96% (-3.86 ps) 9.83 ps
dlxtp_1 GATE to Q    tt_n40C_1v60 cell_fall at 1.5 ns and 0.5 fF          +1.28% (+5.61 ps) 21.84 ps
dlclkp_1 CLK to GCLK tt_n40C_1v60 fall_transition at 1.5 ns and 1.30 fF   -4.34% (-1.69 ps) 2.00 ps
dlxtn_2 D to Q       tt_n40C_1v95 cell_rise at 1.075 ns and 0.98 fF       -1.97% (-4.04 ps) 10.28 ps
dlxtn_2 GATE_N to Q  tt_125C_1v60 cell_fall at 0.467 ns and 2.85 fF       -1.86% (-6.63 ps) 17.87 ps
dfrtp_2 CLK to Q     tt_n40C_1v60 rise_transition at 0.122 ns and 4.32 fF -2.76% (-1.45 ps) 2.62 ps
==================== ============ ======================================= ================= ========

The other arcs stand on the open list by arc and use case with these errors:

* sdlclkp_4. Two of its sweep runs stopped with a time step too small on the CLK source between two edges, at
  1.60 V (fit grid) and 1.65 V (unseen), not at the stop time that the run's retry moves. The windows sized at each
  point moved those edges; the whole build of issue 12 ran both runs. It has no fit and no coefficients in this
  release.
* inv_1, nand2_1, nor2_1 and xor2_1. Their misses, from 2.6 ps to 21.6 ps, all lie at the two slowest ramps,
  1.08 and 1.5 ns: the fall delay into light loads, a few ps that runs through zero, and at -40 °C and 1.60 V the
  transitions. Every arc of these cells misses at least one use case, so each cell is out of every fitted library.
  nor2_1 and xor2_1 now settle at 1.60 V and large loads, so they have fits and coefficients.

The hold-out score picked the present form for 2803 of the 2940 scored entries (sdlclkp_4 has none), the additive
form for 97, the tied form for 33 and the quadratic form for 7. The score's noise, measured on dlclkp_1 CLK to GCLK
and inv_1 A to Y rerun with the step halved, is 0.057 of the gate's limit, which is more than the present form's
median score (0.008), so another form is taken only where it is clearly better. Over every scored entry:

=========== ====== =============== ====== ============== ====== ============
form        median 90th percentile worst  lowest score   chosen no candidate
=========== ====== =============== ====== ============== ====== ============
present     0.0083 0.0617          2.0215 1693 entries   2803   36
additive    0.0151 0.0539          0.4850 1024 entries   97     0
tied        0.0452 0.1293          2.1972 170 entries    33     955
quadratic   0.1000 0.2294          2.9654 53 entries     7      2090
=========== ====== =============== ====== ============== ====== ============

"No candidate" counts the entries where the form missed the fit residual, or for a joint form ranked below the
other joint form by the supply hold-out.

.. figure:: figures/dlclkp_1_CLK-GCLK_fall_transition_1.5_0.0005.png

   dlclkp_1 CLK to GCLK fall_transition at a 1.5 ns CLK ramp into 0.5 fF: the fit grid's runs at each supply, the
   chosen form from -40 to 125 °C (read at the grid supplies), and the unseen runs, which include 1.65 and 1.875 V.
   Generated by ``odring plot --config configs/default.toml --entry
   "dlclkp_1/CLK->GCLK:fall_transition:1.5:0.0005"`` from the release.

signoff re-simulated every written table at a grid point, between points and at sharp bends at all five fitted use
cases, and all 285 arcs items passed. The kit median at tt_100C_1v80, the one fitted use case that the kit ships,
is 19.7% over 1868 entries of the four written cells (bound 25%). Each absent cell stands on the open list by use
case.

The study's coefficients at each arc's operating point are below, with TC and TCV per °C (TC is the coefficient at
1.80 V). SC stays within 1.6% of 1 because d0 is our own table read at the ring's or bench's operating point.

=================== ===== ======= ====== =========== ===========
arc                 edge  d0 (ps) SC     TC          TCV (per V)
=================== ===== ======= ====== =========== ===========
dlxtp_1 D to Q      rise  230.16  0.9950 -3.804e-04  +2.057e-03
dlxtp_1 D to Q      fall  151.28  0.9996 +2.184e-04  +1.779e-03
dlxtp_1 GATE to Q   rise  224.92  1.0009 -3.804e-04  +2.043e-03
dlxtp_1 GATE to Q   fall  177.66  1.0007 +2.504e-04  +1.530e-03
dlclkp_1 CLK->GCLK  rise  83.26   0.9887 +2.705e-04  +1.661e-03
dlclkp_1 CLK->GCLK  fall  79.07   0.9987 -2.035e-04  +1.860e-03
dlxtn_2 D to Q      rise  236.65  0.9969 -3.195e-04  +2.046e-03
dlxtn_2 D to Q      fall  165.05  0.9836 +1.185e-04  +1.800e-03
dlxtn_2 GATE_N to Q rise  281.47  1.0010 -5.065e-04  +1.960e-03
dlxtn_2 GATE_N to Q fall  196.63  1.0009 -2.383e-04  +1.635e-03
sdlclkp_4 CLK->GCLK rise  99.64   0.9860 +7.821e-04  +1.592e-03
sdlclkp_4 CLK->GCLK fall  112.70  0.9962 -7.181e-04  +2.237e-03
dfrtp_2 CLK to Q    rise  197.52  1.0104 +2.552e-04  +1.907e-03
dfrtp_2 CLK to Q    fall  230.82  1.0067 -1.234e-04  +2.137e-03
inv_1 A to Y        rise  60.39   1.0006 -1.228e-03  +1.692e-03
inv_1 A to Y        fall  35.86   0.9991 +5.358e-04  +8.135e-04
nand2_1 A to Y      rise  62.04   1.0007 -1.200e-03  +1.722e-03
nand2_1 A to Y      fall  47.20   0.9996 +9.305e-04  +5.164e-04
nand2_1 B to Y      rise  70.26   1.0007 -1.241e-03  +1.678e-03
nand2_1 B to Y      fall  48.99   0.9996 +9.684e-04  +3.313e-04
=================== ===== ======= ====== =========== ===========

Every study slope check passed. Delay falls as temperature rises on many arcs at 1.60 and 1.70 V and on several
at 1.80 V. The latches' D to Q rising edge inverts at every supply up to 1.80 V, dlxtn_2 GATE_N to Q falls over
20 to 70 °C at 1.60 to 1.80 V (7.4 ps at 1.60 V), and dfrtp_2 CLK to Q fall inverts from 1.60 to 1.80 V (8.7 ps
at 1.60 V). The only minimum inside the fit range is dlxtn_2 D to Q fall at 1.70 V, at 59.4 °C, 0.27 ps below
20 °C. reports/inversion.md lists every arc, edge and supply.

.. figure:: figures/dlxtp_1_D-Q_rise.png

   dlxtp_1 D to Q rise at its ring's operating point: the rings over the fit grid, the study's fit from -40 to
   125 °C and the unseen rings. Generated by ``odring plot --config configs/default.toml`` from the whole build.

Setup, hold and pulse width
---------------------------

These figures come from the whole build with constraints: ``make release`` on 47e26d5 through its run, library, step
check and signoff, whose constraint runs were made by ``odring run`` on 6af61c4 and read from the cache, and its
histogram, plots and bench-share steps on 6d9867b, which changes only the histogram module
(reports/use_cases.md and reports/kit_histogram_plain_tt_025C_1v80.md). The 26 constraint tables of the five sequential cells took 7524
searches and 80,082 transient runs in 28,989 core-seconds. Every search found its value, and 456 pulse widths at the
0.5 ns and 1.5 ns ramps met the ramp limit, as the kit's own tables do. signoff ran every setup, hold and pulse width
group of the nominal library at one grid point, and the cell worked at each value and was disturbed 30% short of it
(173 of 173 items of its arcs check passed, ``SIGNOFF PASS hd_plain``).

The fit residual stayed within 0.6 ps at every fit point (the worst was dlclkp_1's setup of a falling GATE at
1.5 ns ramps, 30 °C and 1.80 V, +0.594 ps), but the unseen check is where the constraints part from the delays. Of
2376 fitted entries compared with bisection at -40 and 125 °C over the six unseen supplies, 186 miss 5% or 2 ps,
almost all at the 1.5 ns related ramp. There a hold or setup is the time the slow clock takes to reach the switching
point of the cell's internal inverter, which moves with the threshold voltage, and the curvature that 20 to 70 °C
shows does not carry to -40 °C. dlxtp_1's hold of a rising D at 1.5 ns ramps and 1.60 V is +67 ps at 20 °C and
-0.7 ps at 70 °C, while bisection gives +192 ps at -40 °C. Because a cell with any missed arc is left out of that use
case whole, the fitted libraries now hold 6 of 80 (arc, use case) pairs, down from 30. tt_100C_1v80 and tt_125C_1v60
keep no cell at all and are not written, tt_n40C_1v60 holds dfrtp_2, tt_n40C_1v95 dlxtn_2, and tt_125C_1v95 dlclkp_1
and dlxtn_2. Every left-out cell stands in signoff/pending with its worst error.

The table gives the largest entry of each setup and hold table, in ps, at the nominal point and at each use case,
with the change from the nominal point in parentheses. Where the cell is left out, the largest bisection at the
points that judge the use case is given in brackets instead, so the direct runs still show how far a margin
moves: dlxtp_1's largest hold of a rising D goes from +48.6 ps at the nominal point to +192.3 ps at -40 °C and
1.60 V.

.. list-table::
   :header-rows: 1
   :widths: 34 9 11 11 11 11 11

   * - table
     - nominal
     - tt_100C_1v80
     - tt_n40C_1v60
     - tt_125C_1v60
     - tt_n40C_1v95
     - tt_125C_1v95
   * - dlxtp_1/D/setup_falling rise
     - +188.9
     - out [+178.0]
     - out [+400.7]
     - out [+275.8]
     - out [+151.7]
     - out [+145.6]
   * - dlxtp_1/D/setup_falling fall
     - +352.2
     - out [+264.1]
     - out [+623.3]
     - out [+303.9]
     - out [+365.2]
     - out [+252.8]
   * - dlxtp_1/D/hold_falling rise
     - +48.6
     - out [-19.5]
     - out [+192.3]
     - out [-51.3]
     - out [+117.0]
     - out [+14.4]
   * - dlxtp_1/D/hold_falling fall
     - +295.6
     - out [+194.3]
     - out [+571.5]
     - out [+224.0]
     - out [+322.1]
     - out [+188.3]
   * - dlclkp_1/GATE/setup_rising rise
     - +317.2
     - out [+287.2]
     - out [+429.1]
     - out [+319.8]
     - out [+310.1]
     - +273.5 (-43.7)
   * - dlclkp_1/GATE/setup_rising fall
     - +476.1
     - out [+351.8]
     - out [+820.2]
     - out [+422.1]
     - out [+490.5]
     - +332.5 (-143.7)
   * - dlclkp_1/GATE/hold_rising rise
     - -38.7
     - out [-43.9]
     - out [+25.1]
     - out [-31.5]
     - out [-30.7]
     - -39.9 (-1.2)
   * - dlclkp_1/GATE/hold_rising fall
     - -29.2
     - out [-26.9]
     - out [+101.9]
     - out [+26.7]
     - out [-45.1]
     - -41.9 (-12.8)
   * - dlxtn_2/D/setup_rising rise
     - +191.7
     - out [+179.3]
     - out [+404.9]
     - out [+278.1]
     - +154.9 (-36.8)
     - +147.5 (-44.3)
   * - dlxtn_2/D/setup_rising fall
     - +458.8
     - out [+359.6]
     - out [+694.6]
     - out [+359.5]
     - +492.8 (+34.1)
     - +367.8 (-90.9)
   * - dlxtn_2/D/hold_rising rise
     - -55.9
     - out [-56.4]
     - out [+73.7]
     - out [-7.2]
     - -51.3 (+4.6)
     - -67.0 (-11.2)
   * - dlxtn_2/D/hold_rising fall
     - -72.5
     - out [-76.0]
     - out [-19.1]
     - out [-69.5]
     - -65.7 (+6.8)
     - -71.6 (+0.9)
   * - sdlclkp_4/GATE/setup_rising rise
     - +281.8
     - out [+254.6]
     - out [+431.1]
     - out [+324.5]
     - out [+282.6]
     - out [+248.3]
   * - sdlclkp_4/GATE/setup_rising fall
     - +554.7
     - out [+441.8]
     - out [+896.8]
     - out [+520.1]
     - out [+573.5]
     - out [+421.5]
   * - sdlclkp_4/GATE/hold_rising rise
     - -32.2
     - out [-34.2]
     - out [+33.7]
     - out [-20.4]
     - out [-30.5]
     - out [-36.3]
   * - sdlclkp_4/GATE/hold_rising fall
     - -64.5
     - out [-58.9]
     - out [+24.5]
     - out [-21.5]
     - out [-71.2]
     - out [-61.5]
   * - dfrtp_2/D/setup_rising rise
     - +157.1
     - out [+129.6]
     - +363.1 (+206.0)
     - out [+239.6]
     - out [+123.0]
     - out [+99.6]
   * - dfrtp_2/D/setup_rising fall
     - +553.0
     - out [+444.3]
     - +874.6 (+321.5)
     - out [+538.8]
     - out [+537.0]
     - out [+409.6]
   * - dfrtp_2/D/hold_rising rise
     - -4.8
     - out [-7.1]
     - +86.2 (+91.0)
     - out [+18.7]
     - out [-15.7]
     - out [-17.3]
   * - dfrtp_2/D/hold_rising fall
     - +38.1
     - out [+36.8]
     - +184.8 (+146.8)
     - out [+100.7]
     - out [+12.6]
     - out [+12.9]

Against the kit's tables at the nominal point, our constraints differ by tens of ps, and the sign of the difference
depends on the table (reports/kit_histogram_plain_tt_025C_1v80.md, where a constraint's error is in ps because it
can cross zero). The falling-data tables of dlxtp_1 agree best, with medians of +1.3 ps (setup) and -6.6 ps (hold).
Its rising-data tables are shifted by about 50 ps against the kit's, our setup lower (median -79 ps) and our hold
higher (+87 ps), while the window between them is about as wide. signoff's median relative error of our constraint
entries against the kit's, ``kit_median_error_tt_025C_1v80_constraints_pct``, is 24.9% in this run, next to 10.2%
for the delays and slews. It is not one of the specification's bounds, and no goal holds it.

Written ranges
--------------

Each fitted use case writes a cell over the range of transitions and loads where its judged points pass
(doc/design.rst, Written ranges). Every written breakpoint inside the kit's swept range is swept over the fit grid,
fitted on its own and run at the unseen points that judge the use case, so a range ends on a breakpoint that a run
judged and passed. The figures here come from the main job of ``make release`` (``odring --jobs 8 run --config
configs/default.toml``) on 102e718, whose decks are those of 1253cb1. It took 63 minutes on eight cores, with the
sweep at 2476 s and the fit, checks and use cases at 1237 s, because it took from the run cache every run that an
earlier run of the same decks had finished. That earlier run was stopped after four hours on seven cores shared with
the extracted view's release, so the time of a whole release from an empty cache was not measured. The nominal
library came out byte for byte as committed. reports/use_cases.md holds the figures in full.

The release with constraints of 47e26d5, under the rule that dropped a cell with any missed point, wrote 4 of the 45
(cell, use case) pairs of the five fitted use cases of nine cells, and no library at tt_100C_1v80 and tt_125C_1v60.
Under the range rule the same runs write 41 of 45, and every use case has its library. sdlclkp_4 is written at four
use cases, now that its sweep runs at 1.60 V and its unseen runs at 1.65 V finish (doc/design.rst, Simulation runs).
signoff's pulse check then found dlclkp_1's min_pulse_width 5% short at tt_100C_1v80, tt_125C_1v60 and
tt_n40C_1v95, from the disabling capture that our pulse bench did not start from then, so dlclkp_1 was left out
there by configs/default.toml, and the release of 9a3093e wrote 38 of 45 pairs. buf_1 is written at all five
fitted use cases. The counter's nor2_1 stage into xor2_1 then missed its bound at tt_125C_1v60 and tt_125C_1v95
(Timed paths, below), so configs/default.toml leaves nor2_1 out there too, and the release of 5e89828 wrote 41 of
the 50 pairs of ten cells. Since the pulse width is bisected from both captures (below), dlclkp_1 is written at
those three use cases again, and this release writes 44 of the 50 pairs. The six left out are dlxtp_1, dlclkp_1 and
sdlclkp_4 at tt_n40C_1v60, whose setup and hold miss down to their second related breakpoint, dfrtp_2 at
tt_n40C_1v95, whose hold misses at the fastest clock ramp, and nor2_1 at tt_125C_1v60 and tt_125C_1v95.

Inside the written ranges every judged point passes. The worst of the 139 written (arc or constraint, use case)
pairs uses 99.6% of its limit: nor2_1 B to Y at tt_n40C_1v60, +4.97% (+2.23 ps against 2.24 ps). Most cuts fall on
the gates' slowest input ramps into light loads and on the related ramp of setup and hold, as the probe of the range
rule predicted. The clock and enable pins carry these max_transition values (ns; the nominal library keeps 1.5 ns):

============ =============== ============= ============= ============= ============= =============
cell         pin             tt_100C_1v80  tt_n40C_1v60  tt_125C_1v60  tt_n40C_1v95  tt_125C_1v95
============ =============== ============= ============= ============= ============= =============
dlxtp_1      GATE            0.5           left out      0.5           0.5           0.5
dlxtn_2      GATE_N          0.5           0.5           0.5           1.5           1.5
dlclkp_1     CLK             0.5           left out      0.5           0.5           1.5
sdlclkp_4    CLK             0.5           left out      0.5           1.5           1.5
dfrtp_2      CLK             0.5           1.5           0.5           left out      0.5
============ =============== ============= ============= ============= ============= =============

The written breakpoints between the kit's move the ends of several gate ranges down, because a run there now
judges them. The slowest A ramp written for inv_1 at tt_n40C_1v60 is 0.374 ns (0.559 ns
before), nand2_1's at tt_125C_1v60 is 0.651 ns (1.288 ns) and nor2_1's B at tt_n40C_1v60 is 0.162 ns (0.559 ns).
The nine written breakpoints that missed in the libraries before (tests/test_written_breakpoints_ngspice.py) were
run directly against these libraries at their use cases. Four now lie past the stated range, and the four
breakpoints that end those ranges at the same load were added as rows. All nine rows inside a range pass, the worst
at 92% of its limit (nand2_1 A to Y cell_fall at tt_n40C_1v95, 0.559 ns and 0.5 fF, 6.77 ps against 4.92 ps).

``signoff run signoff/hd_plain_corners.toml`` on these libraries left them open (``SIGNOFF OPEN``). Its kit median
at tt_100C_1v80, the one fitted corner that the kit ships, is 10.87% over 13,485 entries (bound 25%). Its liberty
check lists the six left-out pairs. Three of its 803 arc items fail: it re-simulates inv_1's rise transition at
tt_125C_1v60 at a 1.182 ns A ramp, and nor2_1's fall transition at tt_n40C_1v60 at a 1.288 ns A ramp and its rise
transition there at a 0.242 ns B ramp, past the max_transition of 0.559, 0.863 and 0.162 ns that those libraries
state for the pin, where OpenSTA extends a table that we cut short. All three stand in signoff/pending as rows of
the tool. The nominal library is the one that ``SIGNOFF PASS hd_plain`` passed before (182 of 182 arc items), and
signoff/hd_plain.toml was not run again on it.

The CI sample (configs/ci.toml) runs the same rule on its block of slow ramps and light loads. Its written cells keep
their swept blocks whole, so their limits are the tops of those blocks: at tt_n40C_1v60 the clock and enable pins
carry a max_transition of 0.5 ns from the two related ramps of the constraint block, the data pins 0.01 ns from its
one constrained ramp, and the outputs a max_capacitance of 1.3 to 1.5 fF. These sample libraries say what the sample
judged and are not for timing. The range case cuts dfrtp_2's clock-to-Q rise to 1.075 ns, its breakpoint below the
planted miss at 1.5 ns, and gives CLK a max_transition of 1.075 ns, and signoff passes its library.

Clock gate pulse width from both captures
-----------------------------------------

A clock gate's min_pulse_width is now the larger of two bisections, the enabling capture and the disabling one
(doc/design.rst, Setup, hold and pulse width). These figures come from ``make release`` on f1cdd2f, in a clean clone
with ``JOBS=8``, which ran end to end in 15 minutes with every ngspice run taken from the run cache. The runs were
made by ``odring --jobs 6 run --config configs/default.toml`` and ``odring --jobs 2 run --config
configs/extracted.toml`` side by side on 0eb15ee, whose decks are the same as f1cdd2f's (every constraint deck of
both configurations was generated on both commits and compared by its hash). They took 3 h 7 min and 3 h 13 min,
the plain one restarted once with more jobs after 7 minutes, and 2 of the 8 cores ran the sample library's rebuild
and two pinned CI runs for the first 112 minutes. Both stopped at their open-list checks on the
rows of dlclkp_1 that this change moves, which signoff/pending now holds. The plain view's constraints took 25,562
core-seconds in 30 ngspice processes and the extracted view's 8,286 in 12, and every one of their 7,524 and 2,964
values was found.

At the 10 ps CLK ramp the two captures need these pulses, in ps, bisected at the points that judge each use case
(reports/use_cases.md and reports/extracted/use_cases.md). At the 0.5 and 1.5 ns ramps both meet the ramp limit.

============ ============== ========= ========= =============== ========= ========= ===============
use case     point          dlclkp_1  dlclkp_1  written from    sdlclkp_4 sdlclkp_4 written from
                            enabling  disabling                 enabling  disabling
============ ============== ========= ========= =============== ========= ========= ===============
tt_025C_1v80 1.80 V, 25 °C  136.2     157.4     disabling       134.2     129.6     enabling
tt_100C_1v80 1.80 V, 125 °C 135.8     145.5     disabling       132.1     121.8     enabling
tt_n40C_1v60 1.60 V, -40 °C 180.0     235.3     disabling       179.4     207.8     disabling
tt_125C_1v60 1.60 V, 125 °C 164.3     183.2     disabling       159.3     158.9     enabling
tt_n40C_1v95 1.95 V, -40 °C 119.7     140.4     disabling       119.8     116.0     enabling
tt_125C_1v95 1.95 V, 125 °C 121.9     127.9     disabling       118.8     105.1     enabling
============ ============== ========= ========= =============== ========= ========= ===============

The disabling capture of dlclkp_1 needs 5% to 31% more than the enabling one that the library held before, and most
at low supply and low temperature, which is where signoff's pulse check had found it short. In the extracted view
dlclkp_1 needs 229.9 and 273.0 ps at the nominal point, and 203.0 and 242.6 ps at 1.95 V and -40 °C, where
signoff's pulse of 212.5 ps had failed. sdlclkp_4's larger capture changes with the corner: the disabling one is
larger at low supply and low temperature, over the whole fit grid at 1.60 V and at -40 °C up to 1.80 V, and the
enabling one at 125 °C and everywhere else from 1.80 V up. At 1.70 V the two cross near 40 °C, inside the fit grid, so the larger of the two bends there, and
the fit of it misses the unseen check at 1.70 V and 125 °C (+9.22 ps against 7.20 ps). No use case is judged at
1.70 V, so nothing written is affected, but the form does not follow that bend. At the nominal point our value of
dlclkp_1 is now 24.6 ps over the kit's, against 1.0 ps before (reports/kit_histogram_plain_tt_025C_1v80.md).

signoff's pulse check now passes wherever dlclkp_1 is written. hd_plain_corners passed 801 of its 803 arc items, the
two failures being the rows of the tool that stood before, and hd_extracted_corners all 160. dlclkp_1 is written at
tt_100C_1v80, tt_125C_1v60 and tt_n40C_1v95 in the plain view, where configs/default.toml had left it out, with its
setup and hold cut to a CLK transition of 0.5 ns, and at tt_n40C_1v95 in the extracted view. The plain view's
libraries write 44 of the 50 (cell, use case) pairs against 41 before, and the extracted view's 8 of 10 against 7.
dlclkp_1 stays out of tt_n40C_1v60 in both views and of tt_125C_1v60 in the extracted one, where its setup and hold
miss the unseen runs at the slowest CLK ramp. sdlclkp_4's min_pulse_width at tt_125C_1v60 rose from 159.5 to
160.3 ps, because its disabling capture is the larger at every fit point at 1.60 V. Every other table of the
fitted libraries came out as before to the last of its seven digits or one unit in it, and no other cell moved in or
out.

Timed paths
-----------

``make counter`` on the committed plain libraries of this release mapped a design on each of the six, timed it
in OpenSTA with SDF written and read back, and ran each of its three reported paths in a SPICE bench of its own
(reports/counter.md). Arrival errors are OpenSTA's against ngspice; the worst stage is the one that uses most of its
limit (5% or 2 ps, and 10% or 4 ps for a gate driven by a flip-flop's Q).

============ ============= ========= ========= =============== ==============================================
library      design        longest   shortest  clock to output worst stage, error and limit (ps)
============ ============= ========= ========= =============== ==============================================
tt_025C_1v80 counter       -0.49%    +0.82%    +1.29%          inv_1 _07_ after Q on the shortest, +1.93 of 4.00
tt_100C_1v80 counter       -0.42%    +1.15%    +1.26%          inv_1 _07_ after Q on the shortest, +1.97 of 4.00
tt_n40C_1v60 counter       -0.84%    +0.26%    +1.10%          xor2_1 _12_ on the longest, -2.93 of 6.61
tt_125C_1v60 twisted ring  -0.46%    +0.03%    -0.15%          dfrtp_2 _2_ CLK to Q on the longest, -1.60 of 17.24
tt_125C_1v95 twisted ring  +0.86%    -0.22%    -0.14%          inv_1 _1_ after Q on the longest, +2.73 of 4.00
tt_n40C_1v95 latches       mapped    mapped    mapped          dfrtp_2 is left out there, so nothing is timed
============ ============= ========= ========= =============== ==============================================

The worst path error is +1.29%, the clock-to-output path at the nominal point. tt_125C_1v60 and tt_125C_1v95 map the
twisted ring because nor2_1 is left out of them: the counter's longest path there rose through nor2_1 into
xor2_1's B and its nor2_1 stage missed by -11.55% and -12.17% (doc/design.rst, The counter and its timed paths).
The same stage on a path that OpenSTA does not report at the nominal point misses by -12.9%, a listed miss.

The nominal longest path, from Q0 of _14_ through nand2_1, nor2_1 and xor2_1 to the D pin of _17_ (ps):

================== ======= ======= ================ =========
stage              OpenSTA ngspice error            limit
================== ======= ======= ================ =========
_14_ CLK to Q fall 306.55  304.00  +2.55 (+0.84%)   15.20
_09_ A to Y rise   77.68   81.43   -3.75 (-4.60%)   8.14
_10_ B to Y fall   41.43   41.60   -0.17 (-0.40%)   2.08
_12_ B to X fall   88.17   89.36   -1.19 (-1.33%)   4.47
arrival            513.83  516.38  -2.55 (-0.49%)   51.64
================== ======= ======= ================ =========

In CI the twisted ring is timed on the sample's nominal library and on the range case's cut library, and both give
the same paths: longest +0.88%, shortest -0.37%, clock to output -0.08%, with inv_1 after Q at +3.10 of 4.00 ps
(.ci/run on a clean clone of 5e89828, pinned to 2 cores).

Error against the kit per arc class
-----------------------------------

The median alone hides where the plain netlists part from the kit. reports/kit_histogram_plain_tt_025C_1v80.md
holds the bins. Our tables are faster than the kit's in almost every entry, as expected from netlists without
junction capacitance. A class is named by the cell's kind and output strength.

=============================================== ======= ================= ============
arc class                                       entries median abs error  median error
=============================================== ======= ================= ============
clock gate x1 CLK to GCLK delay                 220     15.9%             -15.9%
clock gate x1 CLK to GCLK transition            220     15.5%             -15.5%
clock gate x4 CLK to GCLK delay                 240     11.5%             -11.5%
clock gate x4 CLK to GCLK transition            240     15.6%             -15.6%
latch x1 D to Q delay                           98      20.3%             -20.3%
latch x1 D to Q transition                      98      12.5%             -8.5%
latch x1 GATE to Q (rising_edge) delay          198     31.4%             -31.4%
latch x1 GATE to Q (rising_edge) transition     198     14.0%             -13.0%
latch x2 D to Q delay                           98      20.1%             -20.1%
latch x2 D to Q transition                      98      11.2%             -11.2%
latch x2 GATE_N to Q (falling_edge) delay       128     21.9%             -21.9%
latch x2 GATE_N to Q (falling_edge) transition  128     11.4%             -11.4%
flip-flop x2 CLK to Q (rising_edge) delay       192     34.8%             -34.8%
flip-flop x2 CLK to Q (rising_edge) transition  192     13.4%             -13.3%
inverter x1 A to Y delay                        874     16.8%             -1.8%
inverter x1 A to Y transition                   874     7.8%              -3.6%
nand x1 A to Y delay                            828     8.3%              +3.9%
nand x1 A to Y transition                       828     5.3%              +1.1%
nand x1 B to Y delay                            672     9.3%              +1.8%
nand x1 B to Y transition                       672     5.1%              -0.2%
nor x1 A to Y delay                             736     10.2%             -1.0%
nor x1 A to Y transition                        736     8.2%              -2.9%
nor x1 B to Y delay                             828     11.0%             -0.6%
nor x1 B to Y transition                        828     7.3%              -2.5%
xor x1 A to X delay                             724     11.2%             -11.2%
xor x1 A to X transition                        724     10.8%             -10.8%
xor x1 B to X delay                             836     9.1%              -8.3%
xor x1 B to X transition                        836     10.3%             -9.8%
=============================================== ======= ================= ============

The flip-flop's clock-to-Q is the furthest from the kit, at 34.8%, ahead of the latch x1 enable arc (GATE to Q) at
31.4%. Both run through several internal nodes, each of which misses its junction capacitance in the plain netlist.
The active-low enable of dlxtn_2 is at 21.9%, and the x4 clock gate is the closest sequential class, at 11.5% in
delay. The single-stage gates sit near the kit on the median but spread both ways: inv_1 rises up to 36% slower than
the kit at large loads and falls faster, and near zero delay the percentages run to several hundred. The xor2_1
classes hold both senses of each input, because signoff's reference table names the arc by its pins. The gate is the
median over all 13344 entries of the corner, which passes at 10.2% with the gates' entries in the majority, so a user
who times through a flip-flop or a latch enable should expect the largest gap to the kit there.

The extracted view
------------------

These figures come from ``odring --jobs 7 run --config configs/extracted.toml``, started on the tree that became
9ec259b, and from ``signoff run`` on signoff/hd_extracted.toml and signoff/hd_extracted_corners.toml on its
libraries. After the first signoff run the configuration gained its ``[[left_out]]`` entry for dlclkp_1 at
tt_n40C_1v95, and the same command ran again with every ngspice run taken from the run cache, which wrote the
committed libraries in liberty/extracted and the reports in reports/extracted. Its nominal tables came from the
run cache of an earlier run of the same decks with a configuration of the nominal point alone, where they took 613 s
on 8 cores (925 points, 1.43 core-seconds a point against about 0.8 in the plain view, because every extracted node
carries its capacitors). The run itself then took 46 minutes on 8 cores: 2690 s of sweep and 2090 s of constraints
side by side, and 73 s of fit, checks and use cases.

Every extracted subcircuit matched the kit's netlist. The rings and direct benches at 25 °C, delays in ps:

========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
cell       VDD    ring d bench  ring    bench   ring    bench   worst  stage 6  stage 6
                         d      rise    rise    fall    fall    error  rise     fall
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
dlxtp_1    1.60   366.08 366.74 439.78  443.63  292.38  289.84  +0.88% 2.58     0.63
dlxtp_1    1.80   282.43 282.88 335.90  338.43  228.96  227.33  -0.75% 1.68     0.59
dlxtp_1    1.95   244.48 244.86 289.12  291.10  199.83  198.61  -0.68% 1.26     0.53
dlclkp_1   1.60   151.00 153.28 156.14  158.93  145.87  147.62  -1.76% -1.47    -1.08
dlclkp_1   1.80   118.14 119.71 122.04  124.00  114.24  115.43  -1.58% -0.97    -0.78
dlclkp_1   1.95   103.03 104.27 106.22  107.74  99.83   100.81  -1.41% -0.79    -0.63
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========

Every point is inside the loop against direct limit. The extracted cells are about 48% slower than the plain ones
at 1.80 V (dlxtp_1 282.4 ps against 189.9 ps, dlclkp_1 118.1 ps against 80.6 ps), which is the junction and wiring
capacitance that the plain netlists leave out. inv_2 is stage 5 of both cells. It brings dlclkp_1's n5 within 7.0%
of q, but leaves dlxtp_1's rising edge 14.9% off (n5 36.5 ps, q 42.9 ps), which stands on the open list.

The kit median of signoff's reference check is 4.41% at tt_025C_1v80 and 3.92% at tt_100C_1v80, against the
extracted bound of 10%. reports/kit_histogram_extracted_tt_025C_1v80.md and
reports/kit_histogram_extracted_tt_100C_1v80.md hold the bins, those at tt_100C_1v80 from the libraries that the run
on 1253cb1 wrote (below). The same classes of the plain view
(reports/kit_histogram_plain_tt_025C_1v80.md) are shown beside them:

=============================================== ======= ============== ============== ==============
arc class                                       entries plain          extracted      extracted
                                                        tt_025C_1v80   tt_025C_1v80   tt_100C_1v80
=============================================== ======= ============== ============== ==============
clock gate x1 CLK to GCLK delay                 240     15.9% (-15.9%) 2.1% (+1.9%)   2.5% (+0.0%)
clock gate x1 CLK to GCLK transition            240     15.5% (-15.5%) 5.5% (+3.1%)   5.2% (+2.5%)
latch x1 D to Q delay                           98      20.3% (-20.3%) 7.0% (+7.0%)   4.7% (+4.7%)
latch x1 D to Q transition                      98      12.5% (-8.5%)  7.7% (+7.7%)   5.2% (+5.1%)
latch x1 GATE to Q (rising_edge) delay          176     31.4% (-31.4%) 3.9% (+3.9%)   2.7% (+1.8%)
latch x1 GATE to Q (rising_edge) transition     176     14.0% (-13.0%) 8.2% (+8.2%)   5.7% (+5.3%)
=============================================== ======= ============== ============== ==============

Each figure is the median of the absolute error, with the median signed error in brackets. The entries are those
of the extracted tables; the plain view's refinement inserted other breakpoints, so it holds 220 clock gate and
198 enable entries. The plain tables are faster than the kit in every class, and the extracted ones are slower by a
few percent, so the kit's own tables sit between our two views and nearer the extracted one. The latch's D to Q and
its transitions are the classes furthest from the kit, at up to 8.2%. Setup and hold are 18% from the kit at the
median in signoff's note, which judges no constraint against the kit.

The fitted use cases write dlxtp_1 at all five and dlclkp_1 at tt_100C_1v80, tt_n40C_1v95 and tt_125C_1v95.
dlclkp_1's setup and hold of GATE at the slowest CLK ramp miss the unseen runs at tt_n40C_1v60 (-11.25 ps against
2.00 ps) and tt_125C_1v60 (+2.77 ps), and leave fewer than two CLK breakpoints, so the cell is left out there. At
tt_n40C_1v95 signoff's pulse check had found a low CLK pulse of 212.5 ps, 5% over the min_pulse_width of 202.4 ps
then written, still failing from CLK=1, GATE=0, GCLK=1. The disabling capture needs 242.6 ps there, and since the
release of f1cdd2f the cell is written at tt_n40C_1v95 with that pulse (Clock gate pulse width from both
captures). dlxtp_1's setup and hold are written to a GATE transition of 0.5 ns at four use cases, and dlclkp_1's
setup to a CLK transition of 0.5 ns at tt_100C_1v80, with max_transition saying so.

The committed extracted libraries of the fitted use cases and reports/extracted/use_cases.md come from ``odring
--jobs 3 run --config configs/extracted.toml`` on 1253cb1, run afresh beside the plain view's run on eight cores
(its sweep 11,757 s and its constraints 11,464 s of wall time side by side), where every written entry is its own
fit and is judged. It wrote the same pairs and ranges as above and the same nominal library byte for byte. Every
delay and transition arc passes its unseen runs at every use case, now at every written entry too, with a worst of
-3.60% (-1.63 ps against 2.26 ps, dlclkp_1 fall transition at -40 °C and 1.60 V, at a 1.5 ns CLK ramp into
0.5 fF). ``signoff run`` on signoff/hd_extracted_corners.toml passed all 160 of its arc items on these libraries
and left open only the two left-out pairs of dlclkp_1 (``SIGNOFF OPEN``). reports/extracted/use_cases.md holds every
judged point.

The hdll twins at the nominal point
-----------------------------------

Every figure here comes from ``odring run --config configs/hdll.toml`` on the tables, constraints and writer of
f6fa011, the commit that adds the hdll twins, followed by ``signoff run signoff/hdll_plain.toml``,
``odring histogram --config hdll_plain --view hdll``, ``odring step-check --config configs/hdll.toml``,
``odring counter`` on the committed libraries and ``odring twins``. The eight twins were converted from hdll's CDL (doc/design.rst, The hdll twins) and characterised
at tt, 1.80 V and 25 °C on the breakpoints of hdll's tt Liberty, every arc refined, with every setup, hold and
pulse width. Nothing was left out of liberty/hdll/tt_025C_1v80.lib. The run took 16 minutes on seven cores: 3176
core-seconds of table runs over 9798 points, and 167 s for the 120 constraint values.

Rings against direct benches, in ps (reports/hdll/first_cells.md):

========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
cell       VDD    ring d bench  ring    bench   ring    bench   worst  stage 6  stage 6
                         d      rise    rise    fall    fall           rise     fall
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========
dlxtn_2    1.80   217.54 220.61 255.58  259.08  179.51  182.13  -1.44% -1.88    -0.98
sdlclkp_4  1.80   114.53 116.69 109.68  112.73  119.38  120.65  -2.71% -1.16    -1.96
========== ====== ====== ====== ======= ======= ======= ======= ====== ======== ========

Both are inside the loop against direct limit, and both read short, as the hd twins do. No stage 5 brings n5 within
10% of q: the best for dlxtn_2 is inv_2 (29.1% off on the rising edge) and for sdlclkp_4 inv_4 (20.7% on the falling
edge), the same sizes as in hd, and both stand on the open list. dfrtp_2's clocked bench agrees with its table
within +1.05% (rise) and +0.54% (fall). The step check of all fourteen arcs finds every entry within 0.122% of its
1 ps run (buf_1 cell_fall) against the 0.2% limit (reports/hdll/step_rule.md).

The kit median of signoff's reference check is 10.90% over 10512 entries, against the plain bound of 25%, with
dfrtp_2 the furthest cell at 27%. Setup, hold and pulse width are 19% from the kit at the median in signoff's note,
which judges no constraint against the kit. Per arc class (reports/kit_histogram_hdll_tt_025C_1v80.md), with the hd
twin's class from reports/kit_histogram_plain_tt_025C_1v80.md beside it:

============================================ ======= ============== ==============
arc class                                    entries hdll           hd
============================================ ======= ============== ==============
latch x2 D to Q delay                        98      21.9% (-21.9%) 20.1% (-20.1%)
latch x2 D to Q transition                   98      15.9% (-15.9%) 11.2% (-11.2%)
latch x2 GATE_N to Q delay                   176     26.1% (-26.1%) 21.9% (-21.9%)
latch x2 GATE_N to Q transition              176     18.8% (-18.8%) 11.4% (-11.4%)
clock gate x4 CLK to GCLK delay              360     16.6% (-16.6%) 11.5% (-11.5%)
clock gate x4 CLK to GCLK transition         360     26.8% (-26.8%) 15.6% (-15.6%)
flip-flop x2 CLK to Q delay                  176     33.7% (-33.7%) 34.8% (-34.8%)
flip-flop x2 CLK to Q transition             176     18.8% (-18.8%) 13.4% (-13.3%)
inverter x1 A to Y delay                     792     6.1% (-0.3%)   16.8% (-1.8%)
inverter x1 A to Y transition                792     6.9% (-4.2%)   7.8% (-3.6%)
nand x1 A to Y delay                         608     8.6% (-1.2%)   8.3% (+3.9%)
nand x1 A to Y transition                    608     7.7% (-3.9%)   5.3% (+1.1%)
nand x1 B to Y delay                         432     7.6% (-2.6%)   9.3% (+1.8%)
nand x1 B to Y transition                    432     8.1% (-5.0%)   5.1% (-0.2%)
nor x1 A to Y delay                          442     8.9% (-0.8%)   10.2% (-1.0%)
nor x1 A to Y transition                     442     5.1% (-2.7%)   8.2% (-2.9%)
nor x1 B to Y delay                          828     7.4% (-2.8%)   11.0% (-0.6%)
nor x1 B to Y transition                     828     7.1% (-7.1%)   7.3% (-2.5%)
xor x1 A to X, B low, delay                  240     19.6% (-19.6%) 15.0% (-15.0%)
xor x1 A to X, B low, transition             240     23.3% (-23.3%) 18.6% (-18.6%)
xor x1 A to X, B high, delay                 286     13.0% (-10.0%) 9.0% (-8.8%)
xor x1 A to X, B high, transition            286     14.4% (-12.7%) 10.0% (-8.1%)
xor x1 B to X, A low, delay                  264     19.5% (-19.5%) 14.0% (-14.0%)
xor x1 B to X, A low, transition             264     24.1% (-24.1%) 18.7% (-18.7%)
xor x1 B to X, A high, delay                 312     13.2% (-8.7%)  8.1% (-5.1%)
xor x1 B to X, A high, transition            312     14.0% (-11.9%) 9.3% (-7.1%)
buffer x1 A to X delay                       242     12.1% (-12.1%) 11.9% (-10.7%)
buffer x1 A to X transition                  242     14.7% (-14.7%) 15.0% (-14.2%)
============================================ ======= ============== ==============

Each figure is the median of the absolute error, with the median signed error in brackets; the entries are those
of the hdll tables, and hd's classes hold their own. As in hd, the sequential cells are faster than the kit's tables
in every class and the single-stage gates are near them. The hdll sequential classes are further from their kit
than hd's are from theirs, by up to 11 points (the clock gate's transition).

Each hdll twin against its hd twin, read in our two nominal libraries at the middle breakpoint of the hd kit's
table: an input edge of 122.5 ps between the 20% and 80% thresholds and the load named, with transitions compared as
20% to 80% times, because hdll's slew derate is 0.75 and hd's 1 (reports/hdll/twins.md). A ratio is hdll over hd.

========================== ========= ======== ======= ======== ======== ========== ==========
arc                        load (fF) hd rise  ratio   hd fall  ratio    rise tran. fall tran.
                                     (ps)     rise    (ps)     fall     ratio      ratio
========================== ========= ======== ======= ======== ======== ========== ==========
dlxtn_2 D to Q             12.33     297.59   1.066   236.98   1.072    0.948      1.046
dlxtn_2 GATE_N to Q        12.33     343.39   1.058   247.19   1.072    0.948      1.045
sdlclkp_4 CLK to GCLK      16.32     162.93   1.077   183.83   1.043    0.985      1.021
dfrtp_2 CLK to Q           12.69     279.43   1.061   301.47   1.073    0.969      1.028
inv_1 A to Y               9.52      136.96   0.979   80.42    1.064    0.939      1.010
nand2_1 A to Y             9.13      136.45   0.979   102.53   1.062    0.939      1.035
nand2_1 B to Y             9.13      144.72   0.976   100.18   1.071    0.941      1.051
nor2_1 A to Y              6.56      184.90   0.993   74.71    1.076    0.981      1.011
nor2_1 B to Y              6.56      172.86   0.992   69.02    1.078    0.981      0.999
xor2_1 A to X (pos)        6.20      175.78   1.034   166.12   1.055    0.981      1.062
xor2_1 A to X (neg)        6.20      201.84   0.991   92.18    1.088    0.976      1.065
xor2_1 B to X (pos)        6.20      173.81   1.028   153.61   1.058    0.974      1.062
xor2_1 B to X (neg)        6.20      184.48   0.995   94.75    1.075    0.983      1.051
buf_1 A to X               8.06      135.59   1.034   130.93   1.055    0.969      1.053
========================== ========= ======== ======= ======== ======== ========== ==========

Every hdll twin is slower than its hd twin on a falling output, by 4% to 9%. A rising output through a single stage
is up to 2.4% faster in hdll, and 3% to 8% slower through the sequential cells. The inverters show why: hdll's inv_1
has hd's devices but for a p length of 0.18 µm against 0.15 µm, and its CDL carries sa, sb and sd, which hd's SPICE
does not. Those slow the n device and speed the p device (inv_1's fall into 5 fF 46.6 against 44.1 ps without them,
its rise 72.9 against 81.1 ps, doc/design.rst, The hdll twins). The latch, clock gate and flip-flop arcs of hdll are
4% to 8% slower than hd's at this point.

The counter maps on liberty/hdll/tt_025C_1v80.lib to 4 dfrtp_2, 2 inv_1, 1 nand2_1, 1 nor2_1 and 3 xor2_1, as on
hd, and OpenSTA's three paths agree with their SPICE benches: longest -0.61%, shortest +0.76% and output +1.27%,
against the 10% bound, with the worst stage nand2_1 A to Y rising at -4.10 ps (limit 8.58 ps). The path benches of
this library first stopped with "timestep too small" at a clock corner that fell half-way between two steps after
the data source's last corner; their step is now chosen as the table benches choose theirs.

signoff's logic and arcs runs of dlxtn_2, sdlclkp_4 and dfrtp_2 stop at ngspice's model lookup, because signoff puts
their 0.36 µm n devices on nfet_01v8, which has no bin there. These six items stand on the open list as tool items.
Its liberty check passes 28 of 28 items and its arcs pass all 88 items of the five gates.
