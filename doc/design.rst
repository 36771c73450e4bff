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

========= ===================== ============= =============
loop      n5 drives             q drives      stage 6 input
========= ===================== ============= =============
test      SUT input, dummy inv  stage 6       q
reference SUT input, stage 6    dummy inv     n5
========= ===================== ============= =============

Both n5 and q therefore carry the same pins in both loops. ``odring check-loading`` reads the two generated decks and
compares the pins on n5 and q. Stage 5 is one of the kit's inverters up to x8 (inv_1, inv_2, inv_4, inv_6, inv_8 and
clkinv_1 to clkinv_8), the same in both loops. We pick the size whose 20% to 80% transition on n5 is nearest to the
one on q at 1.80 V and 25 °C, over both edges, and the gap must stay within the stage 5 limit below. The sizing run
holds the opened test chains only, one for each size. The side pins hold the arc transparent.

============ ============== ========================
cell         arc in loop    side pins
============ ============== ========================
dlxtp_1      D to Q         GATE = VDD
dlxtn_2      D to Q         GATE_N = 0
dlclkp_1     CLK to GCLK    GATE = VDD
sdlclkp_4    CLK to GCLK    GATE = VDD, SCE = 0
============ ============== ========================

Stages 1 to 4 are inv_1, so n5's edges are shaped by an inv_1 driving the stage 5 input. A larger stage 5 sharpens
n5's rising edge and, through its larger input, slows its falling one. For the x2 and x4 outputs no single size
matches both edges, and the gap left is listed in signoff/pending by cell.

The period is taken from rising crossings of n0 at VDD/2. The first 4 cycles are dropped and the next 16 are split
into two halves of 8. A ring has settled when the half means differ by less than the settling limit below, and the
value reached is reported. An unsettled ring is run once more with 32 measured cycles and is then a failed point, which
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

The rings and the direct bench keep their own levels, VDD/2 for delay and 20% to 80% for the transitions that size
stage 5, rather than the library's. Both sides of the loop against direct comparison must use the same levels, and
none of these figures is written into a Liberty table.

Clocked bench
-------------

dfrtp_2 cannot sit in a ring, so its clock-to-Q comes from a clocked bench that plays the direct bench's part. An
ideal PWL source with a 50 ps ramp drives CLK through two inv_1, Q is loaded by an inv_1 behind a 0 V source, and
RESET_B is tied high. The first CLK edge loads D = 0, because the master holds no known state at the operating point.
D then rises 1 ns ahead of the first measured CLK edge, which launches Q's rise, and falls 1 ns ahead of the second,
which launches Q's fall. The 1 ns lead is three setup times as long as the setup stays under 0.33 ns, which the
setup bisection of the constraints will show at every corner. The bench measures clock-to-Q at the library's
thresholds, the CLK slew at the cell pin and the Q load as the charge through the 0 V source over the swing.

The bench runs at the supplies of ``[loops]``. Its clock-to-Q is compared with the table bench (a straight ramp into
a capacitor) run at the bench's own CLK slew and Q load at each supply, and at 1.80 V and 25 °C also with our
nominal table interpolated at that slew and load, within the clocked bench limit below. The limit allows for the
shape of an inverter-driven CLK, which is not a straight ramp (it has cost 0.4% to 1.1% so far). It is well below
the 14% or more between the rise and fall values, so a factor of 2 or the other edge's value fails.

Cells outside the rings
-----------------------

The counter of the downstream check maps to inv_1, nand2_1, nor2_1 and xor2_1, and their tables come from the same
table bench as every other arc. Each arc holds its other input at the level that gives its sense.

========== ============ ================= ===================
cell       arc          sense             other input
========== ============ ================= ===================
inv_1      A to Y       negative_unate
nand2_1    A, B to Y    negative_unate    at VDD
nor2_1     A, B to Y    negative_unate    at 0
xor2_1     A, B to X    positive_unate    at 0
xor2_1     A, B to X    negative_unate    at VDD
dfrtp_2    CLK to Q     rising_edge       RESET_B at VDD
========== ============ ================= ===================

Every bench checks the output's levels around each edge. An output that stays on one rail fails as no transition, one
that moves from the new rail to the old one fails against the arc's sense, and one that is off its rail at the window's
end has not settled. When ngspice finds no crossing, the run fails, and its log is read once more past the failed
measures to name which of these it was.

Simulation runs
---------------

Loading the sky130 models takes 5 s to 9 s, so one ngspice process steps through the points of a bench, ring or table
with ``alterparam``, ``reset`` and ``option temp``. Note that ``option temp`` must follow ``reset``, because reset
restores the deck's ``.temp``. A ring deck holds every supply and temperature of one loop, and a table run up to 200
points, because a point of a gate costs only about 0.3 s. Each job is one deck in its own folder under build/runs, run
by ``ngspice -b`` with one thread, and a result is cached by the hash of its deck. Any ngspice error, failed measure
or log without its end mark fails the job with the path of its log.

ngspice can fail to converge on the last sliver of time before a run's stop and abort with "timestep too small" at
exactly the stop time. It comes and goes with small changes of the stop or of the largest step. With stops on the
0.1 ns grid it hit table runs of inv_1, nand2_1, nor2_1, xor2_1 and the latches, for example inv_1 at 0.7569 ns and
0.5 fF with its stop at 3 ns. Table points therefore stop 0.37 ps past their 0.1 ns, and a table run whose only aborts
come at stop times of its points is run again with every stop 0.61 ps and then 0.89 ps past. The rerun must pass on
its own, and any other abort fails the run. The measures end at least 50 ps before the stop, so the stop moves no
value.

A second abort of the same kind hit sdlclkp_4's table runs at a source corner instead of the stop. ngspice takes its
largest step once a source ramp has passed, and after each corner its time points fall 0.1, 0.3, 0.7 and 1.5 steps
past it and then a whole step apart. Where the next corner lies a whole number of steps plus one half after the one
before (a CLK ramp 6.9 ns after the last corner at a 1.6 ps step is 4312.5 steps), the last time point lands a sliver
short of the corner and the run stops with "timestep too small" on the CLK source. A table point whose ramps meet
the time points that way takes its largest step 0.1 ps lower, down until none do. A regeneration of the whole build's
3664 table decks on ad8dc93's tree found 8 changed by the rule, all of sdlclkp_4, and in ``odring run --config
configs/default.toml`` on c45a6f2 every sweep and unseen run of sdlclkp_4 ran to its end
(``tests/test_sdlclkp_4_step.py`` reruns the point that failed).

Netlist views
-------------

A run characterises one netlist view, named by the configuration's ``view`` key. The plain view takes the kit's
SPICE netlist, which gives no junction areas, so plain runs carry no junction capacitance. The extracted view takes
netlists that our own Magic run extracts from the kit's layouts (magic/extract.tcl): every transistor with its
ad, as, pd and ps, and the wiring capacitance to substrate and between nets, with no resistance. signoff is pointed
at the same files with the ``extracted`` key of signoff/hd_extracted.toml, so its runs and ours simulate the same
netlist.

Magic writes its .ext file beside the layout it loads, so each cell's .mag is copied into a run folder of its own
under build/extracted/runs and extracted there, and the kit's folders are never written. Magic also exits with
status 0 after a Tcl error, after a technology that did not load and after a layout it could not read, in which case
it extracts an empty cell. The script therefore checks the technology name, the layout file, the .ext file and the
netlist itself, and exits with status 1 on any of them. A failed or empty extraction fails the job and names
magic.log. Magic lists the coupling capacitors in an order that changes from run to run, so they are sorted before
the subcircuit is written, and the same layout always gives the same file.

Every extracted subcircuit is compared with the kit's netlist before it is used. The ports must be the same and in
the kit's order, and the transistors must agree by model, W, L and count once fingers are merged. Net names may
differ between the two netlists, so fingers are merged within each netlist first: devices of the same model and L
on the same gate, bulk and pair of source and drain nets are one device of their summed width. A mismatch fails the
cell with every difference listed, for example ``sky130_fd_pr__nfet_01v8 W 0.55 L 0.15: 0 in the kit, 1
extracted``. All 18 cells that the decks place (our ten, and inv_2 to inv_8 and clkinv_1 to clkinv_8 for stage 5)
agree with the kit, special_nfet_01v8 devices included.

The ring inverters, stage 0, the dummies and the clocked bench's driver and load take the same view as the SUT, so
an extracted run extracts them too. Every deck of the run then includes one file of all these subcircuits,
build/extracted/sky130_fd_sc_hd.DIGEST.spice, named by the digest of its text. A run cached on an earlier
extraction therefore never stands in for one of a changed layout, because its deck names another file. The file is
replaced whole, and only when it changes, because the ngspice runs of another command may be reading it.

The wiring capacitance is checked once by a hand calculation on dlxtp_1's net a_713_21#, which runs on poly and
local interconnect (``test_net_capacitance_against_a_hand_calculation``). Magic's .ext file gives the net's area and
perimeter on each layer, and the tech file's extract style gives the area and fringe capacitance to substrate.

======== ============ ======== =============== =============== ======== ================
layer    area (µm²)   aF/µm²   area term (aF)  perimeter (µm)  aF/µm    fringe term (aF)
======== ============ ======== =============== =============== ======== ================
poly     0.906        106.13   96.2            11.57           55.27    639.5
li       0.746        36.99    27.6            6.65            40.70    270.7
======== ============ ======== =============== =============== ======== ================

Area and fringe together give 1,034 aF against 1,132 aF for the net's grounded and coupling capacitors (-8.7%), and
the test holds them within 20%. The area terms alone give 124 aF, so a calculation without the fringe terms would fail
a correct netlist, and a capacitance off by a factor of 2 fails the test. The diffusion is left out, because its
capacitance is the junction model of the transistors and not a capacitor.

The open list's own rows of the extracted view carry the view after the project's name
(``odring:extracted:stage5:dlxtp_1``), so that a run of one view neither expects nor clears the rows of the other.
Its reports go to reports/extracted (build/reports/extracted for a sample).

NLDM tables
-----------

The measurement levels come from the kit's tt Liberty header. The main job reads that header once and hands the
same thresholds to every bench and to the Liberty writer, so a table can never be measured at one level and labelled
with another. For the kit these are 50% for delay and 20% to 80% for transitions with a slew derate of 1.0, so an
index_1 value of 0.6 ns is a 1 ns linear ramp from rail to rail. A table slew times the derate is the time between the
slew thresholds, for the input ramps and for the output transitions we write.

Each delay arc is simulated with such a ramp and a load capacitor equal to the index_2 value. A combinational arc
runs its rising and falling input edge as two points of the deck, each from its own operating point, so that neither
edge inherits the other's history. An internal node of dlxtn_2 is still settling 10 ns after a D edge, and a falling
edge that followed the rising one by 1.8 ns came out 0.5% fast. The gates need it too. In a trial on 76e8fdf's tree
with both edges in one point, nor2_1 A to Y rose 2.4% fast and xor2_1 B to X (negative unate) 4.1% fast at 10 ps and
0.5 fF, because an internal node still holds charge from the edge before. An enable or clock arc keeps one point with
its sequence of edges, because the state it measures is set by them. The window after each edge allows four output
transitions, taken as 11 ns/pF divided by the cell's output strength, and the output must be within 1% of its rail at
the window's end or the point fails. Delay runs from the input threshold on the related pin to the output threshold
on the output, and transition between the two slew thresholds. The index starts from the kit's breakpoints for the same pin and table, and the kit's table values are
never read. We then simulate the centre of every grid cell and the midpoint of every edge, and insert a breakpoint
where bilinear interpolation misses the simulated value by more than the refinement limit below. Pin capacitance is
the charge drawn from an ideal ramp source over the swing, for each edge.

The kit's breakpoints of each table are simulated with a largest time step of 1 ps. Every point added after them,
the probes and the inserted breakpoints, takes a largest step of 1% of the faster of the rise and fall transitions at
the corners of its grid cell, from 1 ps up to 20 ps. A slow output into a large load then costs about half as much,
and ``odring step-check`` holds the rule to the time step limit below on every breakpoint whose step is over 1 ps.
It runs those entries twice, with the rule and at 1 ps, and compares the two runs rather than the tables, because the
CI sample's tables take the rule at the breakpoints too and would compare the rule with itself.

Every arc has one key, the short cell name, the related pin and the pin (``dlxtp_1/GATE->Q``). Where a cell has two
arcs on the same pins, as xor2_1 has, the sense follows (``xor2_1/A->X/negative_unate``). A table miss carries the
key, and the Liberty header comment, the left-out list and signoff/pending all use it.

Setup, hold and pulse width
---------------------------

Each constraint entry is found by bisection on the offset between the constrained edge and the related edge, both
taken at their 50% points. Setup is how far the data edge may come before the closing edge, hold how far after it,
and a pulse width the time between the pulse's two 50% points. A larger offset is always the easier one, so every
search passes at the top of its bracket and fails at the bottom. The tables follow the kit's: index_1 is the related
pin's transition and index_2 the constrained pin's, on the kit's breakpoints, with the kit's template names
vio_3_3_1 and constraint_3_0_1. rise_constraint is the constrained pin rising (the data edge of a setup or hold, the
first edge of a pulse).

============ ======================================= ============================================ ================
cell         setup and hold                          pulse width                                  held
============ ======================================= ============================================ ================
dlxtp_1      D against GATE falling                  GATE high (rise_constraint)
dlxtn_2      D against GATE_N rising                 GATE_N low (fall_constraint)
dlclkp_1     GATE against CLK rising                 CLK low (fall_constraint)
sdlclkp_4    GATE against CLK rising                 CLK low (fall_constraint)                    SCE = 0
dfrtp_2      D against CLK rising                    CLK high and low                             RESET_B = VDD
============ ======================================= ============================================ ================

A run passes when the output reaches 90% of its new value and stays within 10% of that rail until the end of the
window, and its delay is at most 10% over the relaxed one (R4). A setup run captures the data edge's new value, and a
hold run keeps the value the data held before its edge. The two measures in ngspice are the level at the window's end
and the first crossing of the 90% (or 10%) level away from the new rail after the run's start, so an output that
reaches the rail and falls back fails even when it recovers. The window and the push-out differ by kind:

* A latch opens with the old value, takes the new one, and closes. Its window ends several D to Q delays after the
  later of the closing edge and the last data edge, with the enable kept closed, so a latch that loses its data at
  +60 ps but shows it on Q only 250 ps later fails (second review, case 1). The push-out is measured from the D edge.
  A hold run first moves D to the value to be kept, well ahead of closing, so Q makes an edge in every run.
* A clock gate's window ends where CLK starts to fall, so a runt GCLK fails. Where GCLK must rise, the push-out is
  CLK to GCLK; where it must stay low, it may not leave 10% of VDD.
* A clock gate's latch must take GATE within a low CLK pulse in both directions, so its pulse width is bisected
  twice and the larger is written. The enabling run starts with CLK low and GATE low, raises CLK, raises GATE while
  the latch is closed and holds 0, and GCLK must rise with the CLK edge that ends the pulse. The disabling run
  starts with GATE high, so the latch holds 1 and GCLK rises with CLK, lowers GATE during the high phase, and GCLK
  must fall with the pulse and stay below 10% of VDD after it. The disabling run has no output edge at its passing
  end, so it has no push-out. At a 10 ps ramp the disabling pulse is the longer for dlclkp_1 (157.4 ps against
  136.2 ps at 1.80 V and 25 °C, 235.5 against 180.1 ps at 1.60 V and -40 °C) and the shorter for sdlclkp_4
  (129.6 against 134.3 ps at 1.80 V and 25 °C), from one deck of both searches at each point, the same searches
  that ``test_written_pulse_width_holds_from_the_disabling_state`` runs for dlclkp_1 at 1.80 V.
* The flip-flop is preset by a first clock edge, because its master holds no known state at the operating point. Its
  window ends several clock-to-Q delays after the later of the capturing edge and the last data edge, and the
  push-out is clock-to-Q.

"Several delays" is three times 0.4 ns, stretched by the slowdown of the delay benches at the slowest temperature
of the run. The output carries 0.5 fF, the kit's smallest table load. The largest time step is a 250th of the fastest
ramp, from 4 ps to 10 ps. In trial searches of dlxtp_1 at 1.80 V and 25 °C that gave the same values as 1 ps and
2 ps, within the bisection's resolution, while 10 ps to 20 ps moved some values by 1.8 ps.

The full bracket of a setup or hold reaches 0.4 ns past the overlap of the two ramps on either side. Its top end runs
first, as the relaxed run that gives the push-out its delay, and the bottom end must fail. Then 12 steps follow. A
pulse width is searched from the narrowest pulse that still reaches its rail, one ramp wide, to that plus 1 ns; where
the narrowest passes, the value is the ramp itself, as in the kit's own tables at slow ramps. A bracket whose bottom
passes or whose top fails gives no value, and the table is named with that reason.

All searches of one cell and supply run in one ngspice process, as control loops over ``alterparam`` and ``reset``.
Each entry starts at 25 °C with the full bracket and moves outwards in temperature. Every later search takes a
narrow bracket round the value of the nearest temperature already done, moved along the slope of the two nearest,
3 ps wide plus 0.5 ps a kelvin of distance on each side. It is checked at both ends like the full one, and the full
bracket takes over where it fails. A search stops at 0.25 ps, so a narrow one takes 5 to 8 steps. The value written is
the passing end. At the slowest ramps the full bracket's 12 steps leave 1.5 ps, which is why the fit supplies start
from 25 °C and fit only 20 to 70 °C. A narrow bracket whose top is the full bracket's skips that end, because the
relaxed run has passed there, and one whose bottom is the full bracket's and passes ends the search as the full
bracket would.

A configuration may name committed libraries as seeds (``[constraints] seeds``). Every search at a seed library's
nom_voltage and nom_temperature then starts from the last bracket of the full search that ended on that library's
value of the same entry, with the value at its top. Both ends are simulated and the full bracket takes over where
either does not hold, so a cell whose value moved is still found. The full search stops after 12 steps, so its last
bracket is 0.2 ps wide at fast ramps and up to 1.5 ps at slow ones, and the committed value is known only to that
bracket. The pinned CI run of 65462f7, with a bracket of four 0.25 ps steps either side, bisected on inside it: dlxtp_1's hold at a
0.5 ns GATE ramp and a 1.5 ns D ramp came out 0.875 ps under its committed value, past the 0.5 ps of signoff's
rebuilt check, and dlclkp_1's hold at 1.5 ns ramps fell back because the bottom of that bracket passed. Checking the
full search's own last bracket gives its value again. A committed value that lies outside the full bracket has no
last bracket of it and falls back at once (4aee555). CI seeds its nominal searches from the sample's own committed
library, and the hdll sample from liberty/hdll/tt_025C_1v80.lib, whose searches ran from the full bracket at the
nominal point. A missing table, an entry off the library's index or a value that does not read fails the job before
any run, and no bracket is ever seeded from a default. A clock gate's pulse width is not seeded, because the library holds only the larger of its
two states. The release names no seeds and keeps the bracket from the neighbouring temperature.

Each entry is fitted at each fit supply with the additive form c + a(T - 25) + b(T - 25)^2 over the fit grid, with
the same weight at every point, because a hold can change sign between corners (R5). Its residual must stay within
1 ps at every fit point. A use case's table holds the fitted entries of the swept block, interpolated linearly in
supply between fit supplies, and the unseen check compares them with bisection at -40 and 125 °C at every unseen
supply. We chose the quadratic over the study's exponent in additive form, c + a(((T + 273.15)/298.15)^m - 1) +
TC(T - 25), on the CI sample's first sweep (48 unseen comparisons of twelve entries at 1.60 and 1.95 V). Both missed
8, but the exponent's worst was 13.8 times the limit, dlxtp_1's hold at a 1.5 ns GATE ramp and 1.60 V, which it put
59 ps high at -40 °C, while the quadratic's worst was 5.8 times. A constraint that misses at a use case leaves its
cell out of that use case whole, as a delay arc does (T5). One that has no value at the nominal point leaves its cell
out of every library, because a timer would time the cell unchecked.

Temperature and supply
----------------------

The nominal tables hold one point, 1.80 V and 25 °C. Every other use case comes from a sweep over the fit grid, 20, 30,
45, 60 and 70 °C at 1.60, 1.70, 1.80 and 1.95 V, and a fit that predicts -40 and 125 °C. Runs at -40 and 125 °C
check the prediction. They are made in their own processes under build/unseen, saved under build/sweep/plain/unseen,
and the fit reads only build/sweep/plain/fit.

============ ===================================================================================================
use case     role
============ ===================================================================================================
tt_025C_1v80 nominal, our own tables
tt_100C_1v80 predicted inside the model range; the kit ships it, so signoff compares it with the kit
tt_n40C_1v60 unseen, cold and low supply
tt_125C_1v60 unseen, hot and low supply
tt_n40C_1v95 unseen, cold and high supply
tt_125C_1v95 unseen, hot and high supply
============ ===================================================================================================

What is swept
~~~~~~~~~~~~~

Each table process takes one arc at one supply and steps through the temperatures at every entry. The table entries
run at 25 and 65 °C besides the five temperatures of the fit grid, so that each half of the range holds four
temperatures for the hold-out score below; the rings and benches do not run there. The swept
entries are every breakpoint of our nominal grid from the first to the last swept kit breakpoint on each axis, so the
refined breakpoints between the kit's are swept too. The kit's entries and the centre of every cell between them run
at -40 and 125 °C and at 1.60, 1.65, 1.70, 1.80, 1.875 and 1.95 V. The other written entries run at the unseen
points that judge a use case of the configuration (1.60 and 1.95 V at both temperatures and 1.80 V at 125 °C in the
release), except where one lies on a kit cell's centre, which runs there already. A sweep point takes the step
rule of the nominal tables with the share cut from 1% to 0.8% of the entry's nominal transition, because the fastest
corner (1.95 V, -40 °C) shortens a transition to about 0.82 of nominal (dlxtp_1 D to Q in the trial below). The rings of the four loop cells and the clocked bench of dfrtp_2 run over the
same grid and at -40 and 125 °C at the grid supplies, and loop against direct holds at each of those points. The
entries of a fixed noise sample (``noise_arcs`` in the configuration: dlclkp_1 CLK to GCLK and inv_1 A to Y in the
release, dlclkp_1 in CI) run a second time over the fit grid with the step halved.

The time from an input edge to the next is sized at each point's own supply and temperature. The nominal estimate
(the ramp, 1 ns, and four times 0.1 ns plus 11 ns/pF divided by the drive) is stretched, all but the ramp, by the
alpha-power supply term with a threshold of 0.8 V and alpha 1.5, times 0.4% a kelvin away from 25 °C, and never
shrunk. At 1.80 V and 25 °C the factor is 1, so the nominal decks do not change. nor2_1 A to Y at 1.60 V, 10 ps and
86 fF did not settle at the nominal window in the whole build of issue 12; in trial runs of this issue it needed 1.4
times that window at -40 °C and 1.2 times at 20 °C, and the stretch gives 1.57 and 1.27 there
(``test_nor2_at_low_supply_and_large_load_settles`` runs it at both).

The written table of a use case keeps our nominal grid, and each entry is that entry's own fit at the use case. We
fit every written breakpoint rather than the kit's alone, because the refined breakpoints sit where the nominal table
bends, and a shift from nominal interpolated between the kit's breakpoints cuts across those bends. At slow ramps
into light loads such a shift missed the unseen bound by up to 1.6 times its limit (nor2_1 A to Y cell_fall at
1.288 ns and 2.8 fF at tt_n40C_1v95 read 30.04 ps against a direct 26.85 ps). A sample sweeps a block of neighbouring
kit breakpoints with the written ones between them and writes only the range of that block.

The fit
~~~~~~~

Every swept entry e of the four tables is fitted on its own values over the fit grid, in one of four forms:

=========== =========================================================================================== ===========
form        d_e(T, V)                                                                                    terms
=========== =========================================================================================== ===========
present     d0_e * (SC_e(V) * ((T + 273.15) / 298.15) ** m_e(V) + TC_e(V) * (T - 25)), at each supply   3 a supply
additive    d0_e + c_e(V) + a_e(V) * (T - 25) + b_e(V) * (T - 25) ** 2, at each supply                   3 a supply
tied        sum of a_k * w ** k for k = 0 to 3, plus g * (T - 25), with w = V - 1.80 + kappa * (T - 25)  6
quadratic   a quadratic in V - 1.80 and T - 25                                                           6
=========== =========================================================================================== ===========

d0_e is our nominal value there. The present form is the study's shape per entry (R2). For each exponent m on a 0.01
grid from -6 to 6 the terms SC_e and TC_e are solved by least squares, each point weighted by its residual limit, and
the best m is then refined by golden section inside its grid step, because m and TC trade against each other over 20
to 70 °C and a local solver can stop on either side of the valley. The additive form is a shift from d0, so it stays
a plain polynomial where a gate's delay runs through zero and a multiple of d0 cannot follow it. The tied form reads a
threshold shift with temperature as a shift in supply, as the study's supply term does: its curvature in T is
kappa squared times its curvature in V, so the supply direction, where the clock gates' moving maximum is seen,
carries the information that 20 to 70 °C lacks. kappa is searched on a 0.2 mV/K grid from -10 to 10 mV/K and refined.
The quadratic form is the joint quadratic that the trial of this issue tried. Every fit weights each point by its
residual limit, 0.3% or 0.3 ps.

The hold-out score ranks the forms on the fit grid alone; the unseen runs are never opened for it. A score that
holds out only 20 or 70 °C extrapolates 10 K beyond a 40 K span, while -40 and 125 °C lie 55 K to 60 K beyond a
50 K span (third round, T1). So each form is fitted on the upper half of the range (45 to 70 °C) and predicts 20 °C,
the cold side, and on the lower half (20 to 45 °C) and predicts 70 °C, the hot side, at every fit supply: 25 K
beyond a 25 K span. A half of the grid alone holds three temperatures, as many as a per-supply form has terms, which
is why the entries run at 25 and 65 °C too. The score is the largest error there in shares of the unseen gate's 5% or
2 ps, the worse of the two sides. A joint form also leaves out 1.60 V and then 1.95 V and predicts it at every
temperature; this supply score ranks the two joint forms against each other only, and needs four fit supplies, so CI,
which sweeps three, has no joint candidate and its report says so.

The rule, per entry (``odring.forms.choose``):

1. A form whose fit over the whole grid misses the fit residual at any point is no candidate.
2. Of the two joint forms, the one with the lower supply score stays a candidate.
3. The present form stays unless a candidate's score is lower than its own by more than the score's noise. If the
   present form is no candidate, the candidate with the lowest score is taken; if none is, the present form stays and
   its residual miss is reported as before.

The score's noise is the largest change of any form's score on the noise sample's entries when their runs are
repeated with the time step halved, below the step rule's 1 ps floor too.

The score of each form over the whole build (``make release`` on e950232, 2940 entries of fifteen arcs; sdlclkp_4's
runs failed), in shares of the gate's limit, with the score's noise at 0.057:

=========== ====== =============== ====== ================= ======= ============
form        median 90th percentile worst  lowest of four    chosen  no candidate
=========== ====== =============== ====== ================= ======= ============
present     0.0083 0.0617          2.0215 1693              2803    36
additive    0.0151 0.0539          0.4850 1024              97      0
tied        0.0452 0.1293          2.1972 170               33      955
quadratic   0.1000 0.2294          2.9654 53                7       2090
=========== ====== =============== ====== ================= ======= ============

So the hold-out ranks the present form first over the build, then the additive, the tied and the quadratic form.
The additive form has the lowest 90th percentile and worst score; it is taken on 5 to 17 entries of each gate arc
and on 7 of dlclkp_1's (reports/use_cases.md, Entry forms). doc/results.rst gives what each use case gained. The written table of a use case reads the chosen form of every entry at the grid
supplies and interpolates linearly between them, for every form alike.

The score does not always rank the forms as their error at -40 °C does. On a made-up entry whose curvature is a cubic
in the shifted supply, the -40 °C errors of the four forms lie 1.5 times or more apart and the score ranks them in
that order (``test_score_ranks_the_forms_in_the_order_of_their_error_at_minus_40``). On a second made-up entry of the
same kind, the present form misses -40 °C by 0.29 and the additive form by 0.46 of the gate's limit, but the additive
form scores lower, because a quadratic follows 25 K better than 60 K. That test stands as a listed miss
(``test_score_ranks_present_above_additive_where_it_extrapolates_further``, marked xfail). Where the forms miss -40
°C by about the same amount, as for a cubic in T that 20 to 70 °C hardly shows, no score on the fit grid can rank them,
and the noise margin keeps the present form.

A supply between grid supplies takes the delays of the two neighbouring supplies and interpolates them linearly. The
terms themselves are never interpolated: m and 1 - m fit 20 to 70 °C almost equally well, and in the test case an
average of the terms puts the 125 °C delay 3% off the average of the delays. 1.65 V and 1.875 V are unseen points,
and the Liberty header of such a use case says that it is interpolated in supply.

The unseen check reads the written tables of each unseen point as a timer reads them, bilinearly, at every entry and
cell centre run there, and compares them with the direct runs.

Each use case is judged on its own points (``odring.unseen.judge_use_case``). Outside 20 to 70 °C they are the unseen
runs at the unseen temperature on the same side (-40 °C for tt_n40C_1v60, 125 °C for tt_100C_1v80 and the 125 °C use
cases); inside it, the fit residual. They are taken at the use case's own supply or, between fit supplies, at both
neighbours and at the unseen supplies between them. An arc is written into the use case when every one of them passes
the 5% or 2 ps gate (the 0.3% or 0.3 ps residual inside the range), over the range of transitions and loads that the
use case writes for its cell (Written ranges, below). A cell whose sweep runs or fit failed, or whose range keeps too
little of a table, is left out of that use case whole, because OpenSTA builds no timing arc where a table is absent
and says nothing, so a cell that kept its other arcs would cut timed paths (third round, T5). It stands in
signoff/pending as ``odring:corner_left_out:USE_CASE:CELL``, with ``odring:corner_left_out:USE_CASE:ARC`` for each
of its arcs that missed, each with its measured error. A use case with no judging point, such as tt_100C_1v80 in CI,
which runs no unseen point at 1.80 V, is refused with an error, by ``odring corner`` as by the main job, and never
written unjudged.

Written ranges
~~~~~~~~~~~~~~

Almost every miss of the whole build with constraints lies at the slowest input ramps. There a gate's delay into a
light load is mostly the time the input takes to reach the switching threshold, and a setup or hold against a slow
related ramp follows the same kind of crossing inside the cell. Its curvature in temperature changes outside 20 to
70 °C, so no form fitted on the fit grid reaches -40 and 125 °C there, and a finer measurement does not help (the
remeasurement below). A use case therefore writes each cell over the range of input transitions and output loads where
its judged points pass, and states that range in Liberty's own terms, max_transition and max_capacitance, as the kit
does on every pin.

``odring remeasure`` runs one entry at the sweep's own settings and tight, and fits it as the sweep does. We ran it
on one gate entry and one constraint entry at 1.60 V, at -40, 20, 25, 30, 45, 60, 65, 70 and 125 °C
(``odring remeasure --entry 'inv_1/A->Y:cell_fall:1.5:0.0005' --vdd 1.6`` and ``--entry
dlxtp_1/D/setup_falling/rise_constraint:1.5:0.01 --vdd 1.6``, on this issue's tree). The tight gate run takes a
0.5 ps step against the rule's 1 ps, and the tight constraint run bisects from the full bracket to 0.01 ps at every
temperature. Values are in ps.

=============================== =============== ================ ============= ============== =========
entry                           largest change  fit at -40 °C    fit at 125 °C limit          verdict
                                tight vs normal  less tight       less tight    (-40, 125 °C)
=============================== =============== ================ ============= ============== =========
inv_1 cell_fall, 1.5 ns, 0.5 fF +0.001          -3.14            +8.09         3.24, 2.00     125 °C out
dlxtp_1 setup, GATE 1.5 ns,     -0.285          -21.79           +6.31         3.80, 6.85     -40 °C out
D 0.01 ns
=============================== =============== ================ ============= ============== =========

Inside 20 to 70 °C the fit stays within 0.1 ps of the tight values for both entries. The misses outside are 76 to
8000 times the change that the tighter measurement makes, so they belong to the cells and not to our step or our
bisection.

The ranges of one cell are chosen together, as one box (``odring.ranges``). Each table is judged at the points that
judge its use case: a delay or transition table at every written entry and the kit's cell centres (or at the fit
residual's entries inside 20 to 70 °C), and a setup, hold or pulse width table at its entries. A written entry with
no judged point at one of the judging points fails the use case, so a range always ends on a breakpoint that a run
judged and passed. A failing point is charged to one axis of its table, and the table is cut on that axis to its
largest breakpoint below the point.

- In a setup or hold table the charge goes to the slower of the two transitions. A miss at (GATE 1.5 ns, D 0.01 ns)
  cuts GATE to 0.5 ns and keeps D's whole axis (fourth round, U1).
- In a delay or transition table it goes to the axis on which the point lies further along its index, as a share of
  the index's span. For the slow-ramp misses that is the input transition, and a miss at a fast ramp into the largest
  load cuts the load.
- Ties go to index_1, and the cuts on index_1 are made first. The cutting repeats until every judged point inside the
  table passes, so a point that a transition cut has already removed never cuts the load as well.
- A failing cell centre cuts below the entries around it, even where those pass (U5). Two slow entries can pass at
  4.0% and 4.6% while their centre carries more than either.

Each table is written up to its own range (U4). An input pin's max_transition is the smallest range over every table
on which the pin is an axis, so that no table is read past its last breakpoint below the limit. For dfrtp_2 with
clock-to-Q passing to 0.651 ns and its setup to 0.5 ns, CLK gets a max_transition of 0.5 ns and clock-to-Q keeps its
0.651 ns row. A pin on no table (RESET_B and SCE, which carry no timing yet) gets no max_transition. The output's
max_capacitance is the smallest last load of its tables and never exceeds the kit's. A cut table carries a template of
its own size, such as del_1_6_7, because Yosys's abc aborts on a table whose index differs in length from its
template's, while OpenSTA reads it without a word (U3). A cell that a cut leaves with fewer than two breakpoints on an
axis of a table is left out whole (T5). A block that a sample sweeps with one breakpoint on an axis, as CI does for
the constrained pin, is not cut for that. The nominal library keeps the kit's range, so every pin with a table has a
max_transition of 1.5 ns there.

Every cut stands in signoff/pending as ``odring:range_cut:USE_CASE:ARC`` with the ranges written and the worst point
it leaves out. reports/use_cases.md gives each written pin's limit beside the kit's.

OpenSTA extends a table past its last breakpoint without a warning, and it checks no max_transition or
max_capacitance on the pins of an ideal clock, which is where most cuts fall (U2). A user of a cut library must
therefore time with a propagated clock, give the clock port the real clock ramp as its input transition, and report
the limit violations, as the README shows.

The rule runs in CI on a committed case, tests/cases/ranges/slow_clock_entry.toml. Every judged point of dfrtp_2
and inv_1 is 1% slow there, except one slow entry of dfrtp_2's clock-to-Q rise that is 6% slow at a 1.5 ns CLK ramp
into 0.5 fF. ``odring range-case`` cuts that table below 1.5 ns on our CI nominal tables, whose grid has a breakpoint
inserted at 1.075 ns, and writes build/lib/cases/range_case.lib, which signoff/hd_plain_range_case.toml signs off.
On the kit's grid, as the test builds it, the cut falls at 0.651 ns. ``tests/test_range_case.py``
holds the cut, CLK's max_transition and every template's index lengths on the same case, and the planted fault
``table_past_range`` writes the cut table whole.

The study's coefficients
~~~~~~~~~~~~~~~~~~~~~~~~

The FPGA delay study (section Device-specific model fitting) scales a delay model by one coefficient SC and a
temperature coefficient TC fitted over 20 to 70 °C. We fit them per arc and edge at the arc's operating point, with
a supply term, on every point of the fit grid:

    d_a(T, V) = SC_a * d0_a * s_a(V) * (1 + (TC_a + TCV_a * (V - 1.80)) * (T - 25))
    s_a(V)    = (V / 1.80) * ((1.80 - Vt_a) / (V - Vt_a)) ** alpha_a

For a loop arc the operating point is the ring's: d_a is the ring's d_rise or d_fall, and d0_a is our nominal table
read at n5's transition at the nominal point and the inv_1 input capacitance that q drives. For dfrtp_2 it is the
clocked bench at its CLK slew and Q load. Any other arc, and a loop arc whose rings a sample does not sweep, is run
at the kit's third breakpoint on each axis (53 ps and 3.4 fF for most hd arcs) over the same points. A swept block of
slow ramps is no operating point: at 1.5 ns the clock gate's delay falls by 110 ps over 20 to 70 °C at 1.60 V, and the
straight line in T missed the measured change there by more than the slope limit. Given Vt_a
and alpha_a the model is linear in SC_a, SC_a * TC_a and SC_a * TCV_a, so those are solved exactly on a grid of Vt_a
and alpha_a that is narrowed three times. The coefficients go to coefficients.csv, and their own prediction at -40 and
125 °C is compared with the rings and benches there and reported, not gated.

The table model does not use TC_a, so the residual check cannot see a wrong one. The study slope check reads the
coefficients back from the file and compares, for each arc, edge and supply, the change over 20 to 70 °C that they
give with a straight line through the measured points. The limit is 1 ps, or a quarter of the measured change where
that is larger. It lies between the two figures it must separate. On the three arcs of the CI sample (a trial of
configs/ci.toml's arcs on a 3 by 3 block of entries, 43a6dfd's code), the coefficients missed the measured change by
at most 0.65 ps (dlxtp_1 D to Q rise at 1.80 V, -4.49 ps against -3.84 ps), because TC_a is linear in V and the
delay is not quite linear in T. Flipping the sign of TC_a on dlxtp_1 D to Q moves its change at 1.80 V by 9.0 ps on
the rising edge and 3.1 ps on the falling edge.

Inversion
~~~~~~~~~

For each arc, edge and supply the finder takes the smallest sample. At the coldest temperature there is no inversion.
Otherwise a parabola through it and its two neighbours (the last three samples at the hot end) gives the temperature of
the minimum, held within their span. Where the delay falls by less than twice the settling resolution of a ring,
0.05 ps of a 1 ns loop (R9), the arc is reported as flat within 0.10 ps. The finder runs on the measured operating
points over the fit grid and on the study's coefficients from -40 to 125 °C in 5 °C steps.

Beyond the model range
~~~~~~~~~~~~~~~~~~~~~~

``odring corner --use-case tt_150C_1v80`` writes a library for any temperature from the saved sweep. Outside -40 to
125 °C its report and its Liberty header say that the tables are an extrapolation of the models. Such a point is never
a default use case.

Liberty
-------

The writer copies the kit header's units, thresholds, slew derate and operating-condition fields and sets the
voltage and temperature of the use case. The area comes from the kit's LEF. The file is built as a tree of Liberty
groups, the same type the reader returns, and printed in one pass. Each kind of cell adds its own groups and pin
attributes to the common cell group.

============= ===================================================================================
kind          adds
============= ===================================================================================
latch         the latch group (IQ, IQ_N) enabled by the enable or its inverse (``"!GATE_N"``),
              ``clock : true`` on the enable, ``function : "IQ"``
clock_gate    clock_gating_integrated_cell, the clock_gate pin attributes, internal node M0 and its
              state table. A cell with a scan enable (sdlclkp_4) is ``latch_posedge_precontrol``, its
              SCE is the clock_gate_test_pin, and M0 follows GATE or SCE while CLK is low
flip_flop     the ff group (IQ, IQ_N) with clocked_on, next_state and clear (``"!RESET_B"``),
              ``clock : true`` on CLK, ``function : "IQ"``
combinational the output's function (``"(A&!B) | (!A&B)"`` for xor2_1). An arc that shares its pins with
              another (xor2_1 A to X, positive and negative unate) carries ``when`` and ``sdf_cond``
              from the side pin it was characterised with (``"!B"``, ``"B==1'b0"``)
============= ===================================================================================

The conditions matter to SDF. Without them OpenSTA writes two IOPATHs of one pin pair and, reading the file back,
applies one of them to both arcs. On the committed nominal library of 47e26d5 with our buf_1 added, the counter's
longest path moved by 21 ps between the run that wrote the SDF and the run that read it, and with the conditions
written it moved by at most 0.01 ps.

A latch or flip-flop whose clock arc misses is left out whole. The reset arcs of dfrtp_2 (clear, recovery and
removal) are not characterised yet, so RESET_B carries its capacitance and no timing. Setup, hold and pulse width
groups sit on the constrained pin, with the related pin and the timing type (setup_falling, hold_rising,
min_pulse_width).

An arc or cell whose model misses a limit is left out of the file, named in its header comment and listed in
signoff/pending. A cell written over a smaller range than the nominal library's has its cuts listed in the header
comment as well.

Sometimes another run finds a miss that our own checks do not look for. Such a cell is left out of its use case
by a ``[[left_out]]`` table of the configuration, with the use case, the cell and the measured miss as its reason:

.. code-block:: toml

   [[left_out]]
   use_case = "tt_125C_1v60"
   cell = "nor2_1"
   reason = "the counter's nor2_1 B to Y rising stage into xor2_1's B took 121.70 ps in its SPICE bench ..."

The use case's judge then treats the cell like one of its own misses: it is left out whole, its missed arcs stand
beside it in signoff/pending, and the main job expects those rows. The first fitted release left dlclkp_1 out of
three use cases this way, because signoff's pulse check (``signoff run signoff/hd_plain_corners.toml`` on the
libraries of c45a6f2's whole build) started a low CLK pulse from CLK=1, GATE=0 and GCLK=1 while our bench measured
only the enabling capture. Those entries went when the bench took both states.

The counter and its timed paths
-------------------------------

Every library we write maps a small design with Yosys (synth/map.tcl): ``read_liberty -lib``, ``synth``,
``dfflibmap`` and ``abc`` with that library only, and a check that every cell left is one of the library's. The
design is the first in this list whose cells the library holds:

============= ===================================== ================================================
design        cells it needs                        mapped to on the nominal library
============= ===================================== ================================================
counter       dfrtp_2, inv_1, nand2_1, nor2_1,      4 dfrtp_2, 2 inv_1, 1 nand2_1, 1 nor2_1, 3 xor2_1
              xor2_1, buf_1
twisted_ring  dfrtp_2, inv_1, nand2_1, buf_1        4 dfrtp_2, 1 inv_1
register      dfrtp_2                               4 dfrtp_2, no abc
latches       dlxtp_1                               2 dlxtp_1, no abc
============= ===================================== ================================================

ABC needs a buffer and refuses a library of fewer than three combinational cells ("Library with only 2 cell
classes cannot be used"), so the twisted ring asks for nand2_1 though it does not use it. A register or a latch
pair has no logic for abc, which is left out there because ABC converts the library first and warns when it finds
no buffer in it.

Yosys 0.69 keeps its ABC process and types each command to it through a pipe, which ABC reads with readline. With
no TERM, as under ``env -i`` in CI, a command longer than 80 columns never ends, and Yosys and ABC then wait on each
other for good with no CPU. The CI runs of f6fa011 and e850511 hung so in the test that maps the twisted ring, whose
``source`` command named ABC's script in the pytest folder, about 100 characters; the same map ends in a second with
TERM=xterm or with a short folder. Each map therefore keeps ABC's files in a short folder of its own under the
system's temporary folder (``test_a_long_folder_maps_with_no_terminal_named``). A Yosys run that has not ended in
300 s all the same is stopped with its ABC, noted at the head of yosys.log and run again, two runs in all, after
which the map fails (``test_a_hung_yosys_run_is_stopped_and_run_again`` and
``test_a_yosys_run_that_hangs_every_time_fails``).

The counter and the twisted ring are then timed by OpenSTA (sta/counter.tcl). The clock is propagated and the clock
port gets the bench's 0.15 ns ramp as its input transition, the other inputs get 0.15 ns and the outputs 5 fF. The
script fails on any check_setup finding (an unconstrained endpoint among them) and on any max_transition,
max_capacitance or max_fanout violation. It reports the longest and the shortest register-to-register path and the
clock-to-output path with each pin's slew and load, and writes SDF. A second run reads the SDF back, and its
arrivals must match the first run's within the SDF's rounding.

The setting is the same on every library. A fitted library whose written range left a pin's max_transition under
0.15 ns, or an output's max_capacitance under its load, fails its counter run on the limit check: the design is
not timed at a gentler setting, because a use case that cannot take a 0.15 ns clock ramp is a finding for the
range, not for the counter. The committed libraries keep every max_transition at 0.5 ns or more.

Each reported path then runs in a SPICE bench of its own (odring/path_bench.py), at the library's nominal voltage
and temperature. The path's cells come from the kit's netlists. Every net of the path carries every pin of its
fanout in the mapped netlist, as an instance of that cell, and an output port carries 5 fF. Side inputs of the
path's gates are held at the levels with which the arc of the reported sense was characterised (B high for nand2_1
A to Y, B low for xor2_1 A to X rising on a rising A). Other inputs of the load cells are held low, or at the level
of a side net they share. The launching flip-flop takes its D from a source: the old value at the first clock edge,
the reported edge at the second and back at the third, so every path net makes both edges after the measures
start. Where the path ends on the launching flip-flop's own D, a copy of that flip-flop is the load.

A stage is measured from its input's crossing to its output's crossing at the library's thresholds, and compared
with OpenSTA's arc delay. The path's arrival at the capturing pin is measured from the clock's crossing. A path
must arrive within 10% of its bench and each stage within 5% or 2 ps, because 10% over a path would hide a stage
taken from the wrong edge.

One class of stage takes a wider figure, twice the arc bound: a gate whose input is a flip-flop's Q, held to 10%
or 4 ps. Q's edge comes from the flip-flop's output stage and is not a ramp. In the twisted ring's longest path on
the CI sample's nominal library, Q falls with a 20 to 80% slew of 43.07 ps in the bench, where OpenSTA reports
43.06 ps, and the inv_1 after it rises in 33.65 ps. Our table bench, run at that slew and inv_1's load of 1.09 fF
with a ramp, gives 36.90 ps and the table reads 36.75 ps, so the table is right for a ramp and the 3.1 ps are
the edge's shape. These are probe runs on the CI sample's nominal library of 5a73f19's tree: ngspice on a copy of
the path bench's deck with a slew measure added, and our table bench (odring.delay_bench.ArcRun) at the one point.
A stage taken from the wrong edge still fails the wider figure: inv_1's rising and falling delays at that point
differ by 15.7 ps.

A gate driven by a gate takes the arc bound, and one such stage misses it by more than any class figure may
cover. At tt_125C_1v60 and tt_125C_1v95 the counter's longest path rises through nor2_1 B to Y into xor2_1's B,
and its bench was 11.55% and 12.17% slower than OpenSTA there (odring counter on the release libraries of
0f80c33). Three probe runs at tt_125C_1v60 take the gap apart: our table bench (odring.delay_bench.ArcRun) at the
reported slew and load, and ngspice on copies of the path bench's deck with slew measures added and xor2_1's
instances replaced by capacitors or kept:

============================================================ ========== =========
nor2_1 B to Y rise, tt_125C_1v60                             delay (ps) slew (ps)
============================================================ ========== =========
OpenSTA on the table                                         107.65     104.35
our table bench: a 71.16 ps ramp into 3.39 fF                107.76     104.28
the path bench, xor2_1's inputs replaced by 3.39 and 3.36 fF 114.71     109.42
the path bench                                               121.70     129.58
============================================================ ========== =========

So the table is right for what it was made from, and the real circuit adds two things that NLDM does not hold:
nand2_1's falling edge is not a ramp (7 ps), and xor2_1's B draws more charge during the edge than its pin
capacitance says (7 ps). At the nominal point that pin capacitance is 3.31 fF, and a capacitor of about 3.8 fF
in xor2_1's place gives the path bench's delay (the same deck at 1.80 V and 25 °C with capacitors of 3.31 to
5.5 fF). The same path at the nominal point, which OpenSTA does not report there, misses by 12.9%
(``test_the_rising_nor2_1_stage_into_xor2_1_meets_its_bound_at_the_nominal_point``, a listed miss). nor2_1 is
left out of tt_125C_1v60 and tt_125C_1v95 by configs/default.toml, so those libraries map the twisted ring. Until
the tables are made from a real driver's edge and the pin capacitance from the delay it causes, OpenSTA on our
libraries reads such a stage fast: by 12.9% in the one probed at the nominal point.

Limits
------

These are the limits that the project's own checks and tests hold. The other documents refer to this table.

================================= ===================================================== ===========================
check                             compares                                              limit
================================= ===================================================== ===========================
loop against direct               ring d, d_rise and d_fall with the direct bench       5% or 2 ps, the larger
settling                          the two half means of the period                      0.005% of the period
stage 5 size                      n5 transition against q transition, worst edge        10%
time step                         d with a 0.5 ps step against a 1 ps step, and table   0.2%
                                  entries with the step rule against 1 ps
refinement                        bilinear interpolation against a simulated probe      1.5% or 0.6 ps, the larger
our benches against signoff's     table values at signoff's grid points                 0.5%
pin capacitance, second run       charge over swing against a constant-current charge   2%
clocked bench                     dfrtp_2 clock-to-Q against the table bench at the     3% or 2 ps, the larger
                                  bench's own CLK slew and Q load, and against the
                                  nominal table there
fit residual                      the table model against every fit point               0.3% or 0.3 ps, the larger
constraint fit residual           the additive form against every fit point of an       1 ps
                                  entry
unseen constraints                fitted constraint entries against bisection at -40    5% or 2 ps, the larger
                                  and 125 °C at every unseen supply
constraint pass rule              output level at the window's end, and no crossing     90% and 10% of VDD, 10%
                                  away from its new rail; push-out over the relaxed     push-out
                                  delay
unseen corners                    the written tables against direct runs at -40 and     5% or 2 ps, the larger
                                  125 °C, every kit entry and cell centre, and every
                                  written entry where it judges a use case
written range                     every judged point inside each table that a use case  5% or 2 ps, the larger
                                  writes, a judged point at every written entry, and
                                  at least two breakpoints on each axis
study slope                       the change over 20 to 70 °C from the written          1 ps or 25%, the larger
                                  coefficients against the measured straight line
timed path                        OpenSTA's arrival at the capturing pin against the    10%
                                  path's SPICE bench
timed path stage                  OpenSTA's arc delay against the bench's stage         5% or 2 ps, the larger
timed path stage after Q          the same, for a gate whose input is a flip-flop's Q   10% or 4 ps, the larger
SDF read back                     each pin's arrival with the SDF read back against     2e-5 ns a stage
                                  the run that wrote it
kit median (signoff)              our tables against the kit's, plain view              25%
kit median (signoff)              our tables against the kit's, extracted view          10%
extracted netlist                 ports, and transistors by model, W, L and count after equal
                                  merging fingers, against the kit's netlist
extracted net capacitance (test)  one net's grounded and coupling capacitors against    20%
                                  area and fringe terms from the tech file
================================= ===================================================== ===========================

The hdll twins
--------------

The kit sky130hdll is sky130_fd_sc_hdll, installed beside the sky130A folder with a CDL netlist, a merged LEF,
GDS and gzipped Liberty at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95. Of our ten cells it has dlxtn_2, sdlclkp_4,
dfrtp_2, inv_1, nand2_1, nor2_1, xor2_1 and buf_1. It has no dlxtp_1 and no dlclkp_1, and the open list says so
under their names (``odring:hdll:twin:dlxtp_1``) with no other cell in their place. It has no Magic layouts, so it
has the plain view only, and a configuration of it in another view fails when it is read.

The CDL declares each transistor on an M card as nfet_01v8 or pfet_01v8_hvt, with W and L in microns and m, mult,
sa, sb, sd, topography, area and perim. odring.cdl converts each cell that a run places (the configuration's cells,
the ring inverters, stage 0 and the clocked bench's driver and load) into an X card of the sky130_fd_pr subcircuit
with the same four nets. The combined model library sets scale to 1u, so W, L, sa, sb and sd are written as the CDL
gives them, in microns. m, mult, sa, sb and sd are carried over, and only topography, area and perim are dropped.
m is the instance multiplier that scales the device, while mult on the sky130_fd_pr subcircuit scales only its
mismatch. Written as mult=4, sdlclkp_4's m=4 output stage falls from 80% to 20% in 94.5 ps into 20 fF instead of
42.4 ps (``test_the_field_notes_trial_of_the_diffusion_parameters_and_the_multiplier``). Dropping sa, sb and sd moves
inv_1's fall into 5 fF from 46.6 to 44.1 ps and its rise from 72.9 to 81.1 ps at a 100 ps input ramp, the trial of the
field notes shown again.

The continuous nfet_01v8 model has no bin under 0.42 µm, and the latches' transmission gates use 0.36 µm n devices
(2 in dlxtn_2, 2 in sdlclkp_4 and 4 in dfrtp_2). On nfet_01v8, ngspice stops on them with "could not find a valid
modelname". The hd kit's own SPICE puts the same 0.36 µm devices on sky130_fd_pr__special_nfet_01v8, whose bins
run from 0.36 to 0.42 µm, so the converter does too for every n device under 0.42 µm. A device under every bin, a
parameter that is neither carried nor dropped, a length with a unit suffix (which the scale would read in metres), a
multiplier that is not whole, a card that is not a transistor and a subcircuit that is missing or has no .ENDS all
fail with the subcircuit's name. The converted cells go into one file, build/sky130hdll/sky130_fd_sc_hdll.DIGEST.spice,
named by its digest and replaced only when it changes, as for the extracted view.

``tests/test_cdl.py`` reads the CDL on its own and compares every converted cell of configs/hdll.toml and every
bench cell with it, port by port and device by device, every parameter included. It also converts a test cell with
fingers (nf=2) and one drawn as parallel devices, and refuses each bad input above. ``tests/test_cdl_ngspice.py``
compares the one-point delays of inv_1 and sdlclkp_4 into 5 fF, on the converted netlist, with X cards written out
by hand from the CDL (tests/cases/cdl/hand_x_cards.spice), to 0.05 ps. It also checks the units by hand: the
converted inv_1's input capacitance, by charge over swing, is 2.255 fF rising and 2.254 fF falling, against 2.28 fF
for its gate area (0.65 by 0.15 µm and 1.0 by 0.18 µm) times the oxide capacitance of each model's toxe (4.148 and
4.23 nm), and the test holds them within 30%. Read in metres or nanometres, W and L would be off by orders. The planted
fault tests/faults/cdl_m_as_mult.patch writes m as mult, and the parameter test catches it (its [[fault]] is in
signoff/hdll_plain_sample.toml).

The rings, stage 5, the clocked bench, the tables and the constraints run as for hd, on hdll's cells and on the
breakpoints of hdll's own tt Liberty, whose header the library takes. That header differs from hd's in its slew
derate, 0.75 against 1, so a table slew of hdll is a 20% to 80% edge of 0.75 times its value, and the benches read it
so. The hdll runs keep their builds, reports and own open-list rows under hdll (build/lib/hdll, reports/hdll,
``odring:hdll:stage5:dlxtn_2``), so that a run of one kit neither expects nor clears the rows of the other. The
libraries are named sky130_fd_sc_hdll__odring_plain_USECASE, and the counter opens the kit that a library's name
gives and converts the cells it holds for its path benches. configs/hdll.toml makes the nominal library of make
release, and signoff/hdll_plain.toml signs it off under kit sky130hdll. ``odring twins`` reads each hdll arc and its
hd twin in our two libraries at the middle breakpoint of the hd kit's table, as the same input edge and load
(reports/hdll/twins.md).

signoff takes the CDL as it is and puts the 0.36 µm devices on nfet_01v8, so its logic and arcs runs of dlxtn_2,
sdlclkp_4 and dfrtp_2 stop at ngspice's model lookup. Those items stand on the open list with reasons that start with
``tool:`` and name what stands in: the level check of every table bench, the refinement between breakpoints, the
step check of their entries at 1 ps, the rings and the clocked bench, and the counter's path benches. signoff's liberty check, its
kit median and its arcs of the five gates run in full.

Package
-------

=================== =========================================================================================
module              holds
=================== =========================================================================================
model.py            the data types: Table with its check and bilinear interpolation, arc and cell models,
                    the use case and the thresholds
cells.py            the cells we characterise, their arcs and arc keys
kit.py              access to the PDK: models, netlists, LEF, the tt header and the kit's breakpoints, for hd
                    and for hdll beside it
cdl.py              the hdll CDL read strictly and converted to X cards of the sky130_fd_pr models
extraction.py       our Magic extraction of one cell, the SPICE reader and the comparison with the kit
views.py            the netlist view of a run, and the one file of extracted or converted subcircuits that its
                    decks include
decks.py            batched deck text, the instance builder and the rail map
runner.py           ngspice jobs, one folder and one thread each, cached by deck hash
loops.py            the rings, their opened chains (the direct bench), settling and the split
delay_bench.py      the delay and transition bench of one arc, and the output level check
clocked.py          the clocked bench of dfrtp_2 and its comparisons
capacitance.py      the pin capacitance bench
refinement.py       breakpoint insertion
step_rule.py        the time step tied to each entry's transition, and its check against 1 ps
tables.py           the nominal tables of one cell, driving the three procedures above
sweep.py            the swept entries, their table runs and the saved runs' files
loop_rows.py        loop against direct at a list of points, and the rule that leaves arcs and cells out
sweep_runs.py       the sweep stage: table entries, rings, the clocked bench and the typical entries, side by side
fit.py              the present form of one entry and the study's coefficients of one arc
forms.py            the candidate entry forms, the hold-out score and the rule that picks one per entry
corners.py          the fitted tables of a use case, the unseen and slope checks, coefficients.csv
sweep_fit.py        the fit stage: every swept arc's table model and coefficients from the fit grid's runs
unseen.py           the unseen check stage, and the judge of each use case on its own points
constraints.py      the setup, hold and pulse width benches, the pass rule and the bisection's control loops
constraint_sweep.py the constraint runs by cell and supply, their additive fit, unseen check and use case tables
ranges.py           the box of ranges of one cell at one use case, and the tables cut to it
range_case.py       the committed range case, cut and written as Liberty
remeasure.py        one entry at the sweep's settings and tight, with its fit
use_cases.py        the Liberty and reports of every use case beyond the nominal one
sweep_commands.py   the fit, corner and plot commands on a finished sweep, and the plot of one entry
inversion.py        the temperature-inversion finder
plot.py             delay against temperature per arc
liberty_reader.py   the Liberty group tree, its reader and the kit header fields
liberty.py          the writer, with one function per cell kind
netlist.py          the mapped gate-level netlist as Yosys writes it
mapping.py          the designs and their Yosys mapping on one library
sta_report.py       OpenSTA's path reports, read strictly
timing.py           the OpenSTA runs, SDF written and read back
path_bench.py       the SPICE bench of one timed path and its comparison stage by stage
counter.py          the counter command over every library, and reports/counter.md
config.py           the main job's configuration, checked key by key
flow.py             the main job, the single-cell checks and the step check of the CLI
report.py           the committed reports
pending.py          signoff/pending and its rules
share.py            our benches against signoff's runs
histogram.py        error histograms against the kit per arc class
cost.py             the build's ngspice runs by kind in core-seconds, and the time of each CI step
twins.py            each hdll arc against its hd twin at a middle point of our two libraries
=================== =========================================================================================

Rules for parts not built yet
-----------------------------

The following rules hold when these parts are built.

* Kit median. A missed kit median fails CI, and no file of that view is written at any use case until the median
  passes at the corners that the kit ships.
