odring design
=============

odring measures the delay of sequential sky130_fd_sc_hd cells with the differential ring oscillator of the FPGA delay
study (section Differential delay measures) and writes Liberty from its own ngspice tables. Two rings of kit inverters
differ only in the structure under test (SUT), and the SUT delay is d = (T' - T)/2, where T' is the period of the
ring that contains it. The first release covers the tt process and supplies from 1.60 V to 1.95 V.

Rings
-----

Each ring has a nand2_1 as stage 0 and ten inverters. EN drives the second nand input and rises at 100 ps, which
launches exactly one edge, so we never start a ring with ``.ic``. The SUT sits after stage 5. Net n5 is the output
of stage 5 and q the SUT output.

======== ===================== ============= =============
loop     n5 drives             q drives      stage 6 input
======== ===================== ============= =============
test     SUT input, dummy inv  stage 6       q
reference SUT input, stage 6   dummy inv     n5
======== ===================== ============= =============

Both n5 and q therefore carry the same pins in both loops. ``odring check-loading`` reads the two generated decks and
compares the pins on n5 and q. Stage 5 is an inv_1, inv_2 or inv_4, the same in both loops. We pick the size whose
20% to 80% transition on n5 is nearest to the one on q at 1.80 V and 25 °C, over both edges, and the rule asks for
10% or better. The side pins hold the arc transparent.

============ ============== ====================
cell         arc in loop    side pins
============ ============== ====================
dlxtp_1      D to Q         GATE = VDD
dlclkp_1     CLK to GCLK    GATE = VDD
============ ============== ====================

The period is taken from rising crossings of n0 at VDD/2. The first 4 cycles are dropped and the next 16 are split
into two halves of 8. A ring has settled when the half means differ by less than 0.005% of the period, and the value
reached is reported. An unsettled ring is run once more with 32 measured cycles and is then a failed point, which
gets no value. Rings and benches use reltol = 1e-4 and a maximum step of 1 ps.

The high time of q in the test loop holds the SUT fall delay, because a rising edge at q comes back to the SUT input
as a falling edge. So d_fall = t_high'(q) - t_high(n5) and d_rise = t_low'(q) - t_low(n5), and their sum is T' - T.

Direct bench
------------

The direct bench is the test loop opened at stage 0. EN is tied high, stage 0 is driven by an ideal PWL source, and
n10 drives a dummy nand2_1 where stage 0 would have loaded it. The deck holds the opened reference loop too, so one
run gives the SUT delay n5 to q for both edges, the transitions of n5 and q, and the stage 6 term. The stage 6 term is
the q to n6 delay of the opened test loop less the n5 to n6 delay of the opened reference loop. It is reported beside
d and is not subtracted. The bench also gives the two open-loop delays from the source to n10, whose sum estimates
the ring period, and the ring's stop time is set from it.

Simulation runs
---------------

Loading the sky130 models takes about 5 s, so one ngspice process steps through the points of a bench, ring or table
with ``alterparam``, ``reset`` and ``option temp``. Note that ``option temp`` must follow ``reset``, because reset
restores the deck's ``.temp``. Each job is one deck in its own folder under build/runs, run by ``ngspice -b`` with one
thread, and a result is cached by the hash of its deck. Any ngspice error, failed measure or log without its end mark
fails the job with the path of its log.

NLDM tables
-----------

Each delay arc is simulated with a linear input ramp whose 20% to 80% time is the index_1 value and a load capacitor
equal to the index_2 value. Delay is measured at 50% and transition at 20% to 80%, the thresholds of the kit's tt
header. The index starts from the kit's breakpoints for the same pin and table, and the kit's table values are never
read. We then simulate the centre of every grid cell and the midpoint of every edge, and insert a breakpoint where
bilinear interpolation is off by more than 1.5% or 0.6 ps, whichever is larger. Pin capacitance is the charge drawn
from an ideal ramp source over the swing, for each edge.

Liberty
-------

The writer reads the kit's tt Liberty header for units, thresholds, slew derate and the operating-condition fields,
and sets the voltage and temperature of the use case. The area comes from the kit's LEF. dlxtp_1 carries its latch
group and dlclkp_1 the clock-gating attributes, the internal node M0 and its state table. An arc or cell whose model
misses a bound is left out of the file, named in its header comment and listed in signoff/pending.

Rules for parts not built yet
-----------------------------

The following rules come from a second review of the plan and hold when the parts are built.

* Latch hold window. A latch hold search ends its window several D to Q delays after the later of the closing GATE
  edge and the last D edge, with GATE kept closed, and Q must have settled there. A window that ends one D to Q delay
  after the closing edge passes a run whose Q is lost at +60 ps but crosses VDD/2 only at +250 ps, so a large
  positive hold would never be found.
* Supply between grid supplies. The table model is evaluated at the two neighbouring grid supplies and the delays are
  interpolated, never the coefficients. The mobility exponent m and 1 - m fit 20 to 70 °C almost equally well, so an
  interpolated m can put a 125 °C delay 11% of d0 low. Supplies of 1.65 V and 1.875 V are checked against direct
  runs at -40 and 125 °C.
* Study coefficient TC_a. For each arc and supply, the temperature slope given by the written SC_a, TC_a and TCV_a is
  checked against the measured slope over 20 to 70 °C, because the table model's residual check does not see TC_a.
  A planted fault flips the sign of TC_a itself.
* Kit median. A missed kit median fails CI, and no file of that view is written at any use case until the median
  passes at the corners that the kit ships.
