# odring

odring characterises sky130_fd_sc_hd latches, clock gates and flip-flops with ngspice and writes corner Liberty
that OpenSTA and Yosys read. Loop-able arcs are measured with the differential ring oscillator of the FPGA delay
study (section Differential delay measures): two rings of kit inverters differ only in the cell under test, and its
delay is d = (T' - T)/2. Every number comes from our own ngspice runs. The kit's shipped Liberty is read only for
its header fields and its index breakpoints.

This release builds ten cells in the plain view at six use cases: the nominal point (tt, 1.80 V, 25 °C) from our own
tables, and tt_100C_1v80, tt_n40C_1v60, tt_125C_1v60, tt_n40C_1v95 and tt_125C_1v95 from a fit of every table entry
over 20 to 70 °C at 1.60, 1.70, 1.80 and 1.95 V, checked against direct runs at -40 and 125 °C. The four loop cells
are the latches dlxtp_1 and dlxtn_2 (D to Q in the rings, and the enable arc in the tables) and the clock gates
dlclkp_1 and sdlclkp_4 (CLK to GCLK), whose rings are checked against direct benches at every swept point. The
flip-flop dfrtp_2 (CLK to Q) has a clocked bench, checked against its tables. The study's coefficients SC and TC of
each arc are in reports/coefficients.csv and the temperature inversions in reports/inversion.md. inv_1, nand2_1,
nor2_1 and xor2_1 are the gates that the counter of the downstream check maps to, and buf_1 is the buffer that ABC
needs to map on our libraries at all. Every library maps a small design with Yosys, and the 4-bit counter is timed
by OpenSTA with SDF written and read back and each reported path run in its own SPICE bench (reports/counter.md).
The latches, clock gates and the flip-flop carry setup, hold and pulse width, found by bisection in ngspice with the
pass rule of doc/design.rst, fitted entry by entry over the same grid and checked by bisection at -40 and 125 °C.
A clock gate's min_pulse_width is the larger of two bisections, one where the latch must take an enabling GATE
within the low CLK pulse and one where it must take a disabling GATE while GCLK is high.
Each fitted library holds a cell over the range of input transitions and output loads where every point that judges
it passes, and says so with max_transition on each input and max_capacitance on the output. The nominal library
keeps the kit's range. Everything the specification asks for that is not built yet is listed in signoff/pending.

dlxtp_1 and dlclkp_1 are also built in the extracted view, from netlists that our own Magic run extracts from the
kit's layouts with junction areas and coupling capacitance (liberty/extracted). There the rings' inverters are
extracted too, and the kit median is 4.41% at tt_025C_1v80 and 3.92% at tt_100C_1v80 against the extracted bound of
10%, while the plain view's delays of these two cells are 16% to 31% faster than the kit's at the median
(doc/results.rst, The extracted view). At the rings' operating points at 1.80 V, where that section compares the
views, the extracted cells are about 48% slower than the plain ones, and the ratio changes from entry to entry of
the tables. Read at the 494 delay breakpoints that the committed nominal libraries of both views share
(liberty/plain/tt_025C_1v80.lib and liberty/extracted/tt_025C_1v80.lib), the extracted delay is 1.03 to 1.92 times
the plain one, 1.32 times at the median: least for dlclkp_1's rising GCLK into the heaviest load, most for dlxtp_1's
falling Q after the slowest GATE ramp into the lightest load. So time latches and clock gates on the extracted
library where it holds them rather than derating the plain one.

The hdll twins, the eight of our cells that sky130_fd_sc_hdll also has (dlxtn_2, sdlclkp_4, dfrtp_2, inv_1, nand2_1,
nor2_1, xor2_1 and buf_1), are built at the nominal point with the same rings, benches, tables and constraints
(liberty/hdll/tt_025C_1v80.lib, `make hdll`). hdll ships its cells as CDL, which odring.cdl converts to X cards of
the sky130_fd_pr models; hdll has no dlxtp_1 and no dlclkp_1. At 1.80 V and 25 °C the hdll twins' delays are 0.98
to 1.09 times their hd twins' at a middle table point (reports/hdll/twins.md). Their sweep and fitted use cases are
not built yet. signoff takes hdll's CDL as it is and cannot load the 0.36 µm devices of dlxtn_2, sdlclkp_4 and
dfrtp_2, so its logic and arcs runs of those three stand on the open list as tool items (doc/design.rst, The hdll
twins).

## Timing with our libraries

A fitted library may be cut below the kit's 1.5 ns input ramps, and OpenSTA reads a table past its last breakpoint
without a warning. It also checks no limit on the pins of an ideal clock. So propagate the clock, give the clock
port the real clock ramp, and report the limits:

    read_liberty build/lib/plain/tt_125C_1v95.lib
    read_verilog mapped.v
    link_design top
    create_clock -name clk -period 10 [get_ports clk]
    set_propagated_clock [all_clocks]
    set_input_transition 0.15 [get_ports clk]
    report_check_types -max_slew -max_capacitance -violators

sta/counter.tcl is the whole script that we time the counter with. A violation means that a pin sees a ramp or a
load outside the range that our runs prove at that use case.

Our tables are made with a linear ramp into a capacitor, and a real gate's edge and a real pin's load differ from
both. On the counter's paths a gate driven by a flip-flop's Q reads up to 3.75 ps fast or 3.10 ps slow in OpenSTA,
and one stage of nor2_1 driving xor2_1 reads 12.9% fast at the nominal point, because xor2_1's input loads it more
than its pin capacitance says and nand2_1's edge into it is not a ramp. nor2_1 is left out of tt_125C_1v60 and
tt_125C_1v95 for that stage; doc/design.rst gives the runs. Keep that margin on paths through gates that drive
xor2_1.

## Set-up on a fresh machine

Run the main job (installs the Python packages in .venv, characterises every cell, sweeps every arc over the fit
grid, and writes the six libraries to build/lib/plain and the reports to reports/). It is the whole release build.
Its sweep runs every written breakpoint of 17 arcs over the fit grid, 98,112 points of supply, temperature, ramp and
load, and 29,270 unseen points (build/sweep/plain of the release in doc/results.rst, Written ranges). The time of
this job from an empty run cache has not been measured since the written breakpoints were added. The release of
issue 40 ran it in two parts, about four hours on seven cores beside the extracted view's job and then 63 minutes
on eight cores alone, so allow more than five hours on eight cores:

    make run

Run the tests (they run ngspice, so both need ngspice on PATH and $PDK_ROOT pointing at the PDK, with sky130A and
sky130_fd_sc_hdll in it):

    make test

The whole build does not fit CI's time on 2 cores, so CI builds a fixed sample. `bash .ci/run` calls `make test`,
prints the open list, builds the CI sample afresh with `make run CONFIG=configs/ci.toml`, holds the time step rule
against 1 ps on one arc of each kind (`odring step-check --config configs/ci.toml`), fits the saved sweep again,
draws its plots, writes the range case's cut library (`odring range-case`), maps, times and runs a design on
every library it wrote and each view's committed nominal library (`odring counter`; `make release` times the other
committed ones), runs `signoff run` whole on
signoff/hd_plain_sample.toml, signoff/hd_plain_sample_corners.toml, signoff/hd_plain_range_case.toml,
signoff/hd_extracted.toml and signoff/hdll_plain_sample.toml, and then prints the bench share and the kit
histograms of both views and of the hdll twins. Between the plain sample and the step check it builds the extracted
view's sample with `make run CONFIG=configs/ci_extracted.toml` and the hdll twins' sample with
`make run CONFIG=configs/ci_hdll.toml`.

The sample runs the rings and direct benches of every loop cell and the clocked bench at 1.80 V and 25 °C. It makes
the nominal tables of dlxtp_1, dlclkp_1, dfrtp_2, inv_1, nand2_1 and buf_1 on their full grids, refines inv_1 and
buf_1 afresh and takes the other arcs' grids from the committed library. Those are the fewest cells on which abc
maps a design with logic, the twisted ring, which CI then times and runs in SPICE. It bisects one constraint table
of dlxtp_1 and dlclkp_1 and dfrtp_2's setup and hold, because the twisted ring's shortest path ends on a hold check.
Each nominal search starts from the last bracket of the full search that wrote the committed sample library's
value, simulates both ends, and falls back to the full bracket where either end does not hold. The main job prints
how many fell back. At the end CI prints `odring cost`, the core-seconds of each kind of ngspice run and the wall
time of each step.
signoff/hd_plain_sample.toml holds that library to its own committed copy, liberty/plain/sample/tt_025C_1v80.lib
(`make sample` writes it), runs the kit median on every entry of the six cells, and runs every planted fault. The
sweep, fit and unseen check run on both arcs of dlxtp_1 and on dlclkp_1 CLK to GCLK, on the kit's 2
by 2 block of slow ramps and light loads of each table with our written breakpoints between them, at 1.60, 1.80 and
1.95 V and, unseen, at 1.60, 1.875 and 1.95 V (the written breakpoints between the kit's at 1.60 and 1.95 V only);
the entries also at 25 and 65 °C for the hold-out score, and the kit's entries of dlclkp_1 again with the step
halved for its noise. dfrtp_2's clock to Q and its clocked bench are not swept in CI, because with the written
breakpoints CI's time would not hold them (they took 565 core-seconds of ngspice runs in the CI run of 6bb9212), so
in CI the flip-flop is judged at the corners by its setup and hold only. Each of the sample's four fitted libraries
holds the cells whose every arc is swept, each table over the part of its swept block where the points that judge
that use case pass, and
signoff/hd_plain_sample_corners.toml signs them off. `make release` builds everything: every arc refined, every
written breakpoint swept at all four fit supplies and run at the points that judge the fitted use cases, the kit's
also at 1.65 and 1.875 V, all ten cells, each in every library whose use case its judged points pass,
signed off by signoff/hd_plain.toml and signoff/hd_plain_corners.toml, and the counter on each library. It copies
the libraries into liberty/plain as the committed sample and writes the reports. The times are in
doc/design_review.rst.

The extracted view's sample extracts dlxtp_1, dlclkp_1 and the rings' cells with Magic, checks each against the
kit's netlist, runs both loop cells' rings and direct benches at 1.80 V and 25 °C and makes their nominal tables on
the grids of the committed liberty/extracted/tt_025C_1v80.lib. signoff/hd_extracted.toml signs that library off
with the kit median at the extracted bound of 10%, on every entry of both cells. `make release` runs the whole
extracted view with `make extracted` (configs/extracted.toml): the rings at three supplies, every arc refined,
setup, hold and pulse width, the sweep and every use case, copied into liberty/extracted and signed off by
signoff/hd_extracted.toml and signoff/hd_extracted_corners.toml.

The hdll twins' sample converts dlxtn_2, dfrtp_2, inv_1, nand2_1, buf_1 and the rings' cells from hdll's CDL, runs
dlxtn_2's stage 5 sizing, ring and direct bench and dfrtp_2's clocked bench at 1.80 V and 25 °C, makes the nominal
tables of dfrtp_2, inv_1, nand2_1 and buf_1 on the grids of the committed liberty/hdll/tt_025C_1v80.lib and bisects
dfrtp_2's setup and hold from a bracket round that library's values, so that the twisted ring maps and is timed on
hdll too. dlxtn_2's tables are left to `make release`, because CI's time would not hold them. signoff/hdll_plain_sample.toml holds
the library to liberty/hdll/sample/tt_025C_1v80.lib (`make sample` writes it), runs the kit median on every entry,
and runs the converter's planted fault. `make release` runs `make hdll` (configs/hdll.toml): every arc of the eight
twins refined, every setup, hold and pulse width, signed off by signoff/hdll_plain.toml, the step check of every arc
and `odring twins`.

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, tqdm and matplotlib (pytest and pytest-xdist for the tests) | the package, installed by `make setup` |
| ngspice 45 | every simulation, one thread a run |
| the sky130A PDK in $PDK_ROOT | device models (libs.tech/combined), cell netlists, LEF and the tt Liberty header |
| sky130_fd_sc_hdll in $PDK_ROOT | the hdll twins' CDL, merged LEF and tt Liberty header |
| OpenSTA (`sta`) and Yosys | read the written Liberty through signoff, and map and time our designs (synth/map.tcl, sta/counter.tcl) |
| Magic 8.3 | extraction of the extracted view (magic/extract.tcl), run in batch by odring.extraction |
| `signoff` | the project's sign-off |

Only a last line of `SIGNOFF PASS` from `signoff run` on each configuration is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Commands

Every command runs from the project root, the folder the package was installed from, wherever it is started.
`--root DIR` names another copy of the project. Options of odring itself go before the command, as in
`odring --jobs 4 run`.

| command | does |
|---|---|
| `odring run` | stage 5 sizing, benches, rings, tables, Liberty, reports (`--config FILE`, default configs/default.toml); fails when signoff/pending lacks a row of its misses or holds one that no longer misses, and writes those rows with their reasons to build/open_rows |
| `odring check-loop --cell dlxtp_1 --vdd 1.8 --temp 25` | loop against direct on one cell at one point (`--extrapolate` allows a temperature outside -40 to 125 °C; `--kit sky130hdll` for an hdll twin) |
| `odring check-loading --cell dlxtp_1` | matched loading of the two generated ring decks (`--kit sky130hdll` for an hdll twin) |
| `odring pending` | prints signoff/pending and fails if an accuracy gate stands on it |
| `odring counter` | maps a design on each library, times it with SDF written and read back, and runs each reported path in SPICE (`--lib FILE`, repeated, default every library under build/lib; `--output FILE`, default build/reports/counter.md) |
| `odring bench-share` | our table values against signoff's own runs at its grid points (after `signoff run`; `--config NAME`, `--output FILE`) |
| `odring histogram` | error against the kit per arc class, from signoff's reference table (after `signoff run`; `--config NAME`, `--view`, `--corner`, `--output FILE`); fails when a delay or transition class of an arc of the configuration's cells holds no entry |
| `odring step-check` | a time step tied to each table entry's transition against 1 ps runs of the same entries (after `odring run`); `--config FILE` checks the arcs that its `[tables] steps` names, `--arc KEY` one arc |
| `odring fit` | fits the saved sweep again, writes coefficients.csv and runs the fit residual and study slope checks (after `odring run`) |
| `odring plot` | delay against temperature per swept arc and edge into build/plots (after `odring run`); `--entry ARC:TABLE:SLEW:LOAD` plots one swept entry with the form chosen for it (`--output FILE`) |
| `odring range-case` | the committed range case (tests/cases/ranges/slow_clock_entry.toml) on the nominal models, cut to its box and written to build/lib/cases/range_case.lib (after `odring run`; `--case FILE`, `--output FILE`) |
| `odring remeasure --entry 'inv_1/A->Y:cell_fall:1.5:0.0005' --vdd 1.6` | one table or constraint entry at the sweep's settings and tight (0.5 ps step, 0.01 ps bisection) at -40 °C, the fit grid and 125 °C, with its fit; a constraint entry is `CELL/PIN/TIMING_TYPE/TABLE:RELATED[:CONSTRAINED]` (`--temps`, `--output FILE`) |
| `odring twins` | each hdll arc against its hd twin, read in our two nominal libraries at the middle breakpoint of the hd kit's table as the same input edge and load (`--hd FILE`, `--hdll FILE`, `--output FILE`, default reports/hdll/twins.md) |
| `odring cost` | the build's ngspice runs by kind in core-seconds with the longest of each, the main job's steps and, after .ci/run, each CI step's wall time (`--output FILE`, default build/reports/cost.md); fails on a run it cannot place or time |
| `odring corner --use-case tt_150C_1v80` | one use case from the saved sweep, judged on its own points and refused when none judges it, or when the written breakpoints between the kit's were not run there because no use case of the configuration shares its points (add it to use_cases and run again); marked as an extrapolation outside -40 to 125 °C |

| option | meaning |
|---|---|
| `--jobs N` | ngspice processes at once, 1 or more (default: the cores this process may use, as `nproc` reports them, also under taskset) |
| `--root DIR` | the project folder |
| `--debug` | show the traceback of an error, which is otherwise one line |

Runs are cached in build/runs by the hash of their deck, so an interrupted job resumes to the same files. Each
finished run records a digest of its log, and a cached log that no longer matches it, or no longer reads, is
reported and run again. Ctrl-C stops the running ngspice processes and starts no new one.

A configuration holds these keys, and each is checked before anything runs:

| key | accepts |
|---|---|
| kit | sky130hd, or sky130hdll (the hdll twins, from its CDL converted to X cards; plain view only) |
| view | plain (the kit's SPICE netlists) or extracted (our Magic extraction of the kit's layouts) |
| process | tt |
| cells | a list of dlxtp_1, dlxtn_2, dlclkp_1, sdlclkp_4, dfrtp_2, inv_1, nand2_1, nor2_1, xor2_1 and buf_1, each at most once; for sky130hdll only those that hdll has (a cell it lacks fails by name before any run) |
| use_cases | tt_025C_1v80 and any of tt_100C_1v80, tt_n40C_1v60, tt_125C_1v60, tt_n40C_1v95 and tt_125C_1v95, which need a [sweep] |
| [loops] supplies | supplies of the rings and the clocked bench, from 1.60 to 1.95 V; with dfrtp_2 it must hold 1.80 V |
| [loops] temps | temperatures from -40 to 125 °C; with dfrtp_2 it must hold 25 °C |
| [tables] refine, grids | a sample's arcs refined afresh (an empty list refines none), and the Liberty file whose grids its other arcs take |
| [tables] cells | optional: the cells whose nominal tables a sample makes; the others run only their rings and benches |
| [tables] steps | optional: the arcs that `odring step-check --config FILE` checks |
| [sweep] arcs | `"all"`, or arc keys such as `"dlxtp_1/D->Q"` |
| [sweep] index_1, index_2 | optional positions into the kit's breakpoints (default: all of them) |
| [sweep] supplies | fit supplies, some of 1.60, 1.70, 1.80 and 1.95 V, with 1.80 V |
| [sweep] temps | the fit temperatures, 20, 30, 45, 60 and 70 °C |
| [sweep] unseen_supplies | supplies of the unseen runs, within the fit supplies |
| [sweep] unseen_temps | -40 and 125 °C |
| [sweep] added_temps | optional: temperatures strictly inside 20 to 70 °C and off the fit grid, at which the table entries run too, so that the hold-out score has four temperatures in each half (25 and 65 °C); without them the fit fails |
| [sweep] noise_arcs | optional: swept arcs whose fit grid entries run again with the step halved, to measure the score's noise; without them the fit fails |
| [constraints] tables | `"all"`, or constraint tables such as `"dlxtp_1/D/hold_falling/rise_constraint"` (cell, constrained pin, timing type, table) of the tabled cells; each is made whole at the nominal point |
| [constraints] index_1, index_2 | optional positions 0 to 2 into the kit's 3 by 3 index of the block that runs over the sweep (default: every entry) |
| [constraints] supplies, unseen_supplies | optional: the sweep's fit and unseen supplies at which the constraints run (default: all of them) |
| [constraints] seeds | optional: committed libraries; every search at a library's nom_voltage and nom_temperature starts from the last bracket of the full search that ended on that library's value of its entry, which must be there (a clock gate's pulse width is not seeded, because a library holds only the larger of its two states) |

## Layout

| path | holds |
|---|---|
| odring/ | the package, one module a measurement procedure (the table in doc/design.rst) |
| odring/decks/ | SPICE deck templates |
| magic/ | the Magic script that extracts one cell from a copy of its layout |
| synth/, sta/ | the counter and the smaller designs, their Yosys script and the OpenSTA Tcl |
| configs/ | cells, use cases and loop points of a run |
| signoff/ | the signoff configurations and the open list |
| liberty/, reports/ | the committed libraries of the whole build (liberty/plain, liberty/extracted, liberty/hdll), the CI samples' nominal libraries (liberty/plain/sample, liberty/hdll/sample) and short reports (reports/extracted for the extracted view, reports/hdll for the hdll twins), made by `odring run` |
| doc/ | design.rst, design_review.rst, results.rst |
| tests/ | unit tests, tests/cases (our own inputs), tests/faults (planted bugs) |
