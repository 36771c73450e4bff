"""odring command line."""

import argparse
import signal
import sys
import threading
import traceback
from pathlib import Path

from . import counter as counter_command
from . import flow, remeasure, runner, sweep_commands
from .cells import get_cell
from .config import NOMINAL_USE_CASE
from .cost import cost_report
from .histogram import library_cells, write_histograms
from .kit import open_kit
from .model import check_point
from .pending import check_pending, read_pending
from .share import check_share
from .step_rule import STEP_FRACTION
from .twins import twin_rows
from .twins import write_report as write_twins

PACKAGE_ROOT = Path(__file__).resolve().parents[1]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def jobs_count(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be a whole number of 1 or more, not {text!r}")
    return value


def project_root(given: Path | None) -> Path:
    """The folder that holds configs/ and signoff/, from --root or else from where the package lives."""
    root = (given or PACKAGE_ROOT).resolve()
    if not (root / "signoff").is_dir() or not (root / "configs").is_dir():
        where = "--root" if given else "the installed package"
        raise ValueError(f"{root} (from {where}) is not the odring project: it has no configs/ and signoff/; "
                         "pass --root with the project's folder")
    return root


def parser() -> Parser:
    top = Parser(prog="odring")
    top.add_argument("--jobs", type=jobs_count, default=runner.available_cores(),
                     help="ngspice processes at once (default: the cores this process may use)")
    top.add_argument("--root", type=Path, help="the project folder (default: the one the package is installed from)")
    top.add_argument("--debug", action="store_true", help="show the traceback of an error")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise, check, and write Liberty and reports")
    run.add_argument("--config", type=Path, help="configuration (default: configs/default.toml of the project)")

    loop = commands.add_parser("check-loop", help="loop against direct on one cell at one point")
    loop.add_argument("--cell", required=True)
    loop.add_argument("--vdd", type=float, default=1.8)
    loop.add_argument("--temp", type=float, default=25.0)
    loop.add_argument("--extrapolate", action="store_true", help="accept a temperature outside -40 to 125 °C")
    loop.add_argument("--kit", default="sky130hd", help="kit whose cells make the rings (default: sky130hd)")

    loading = commands.add_parser("check-loading", help="matched loading of the two generated ring decks")
    loading.add_argument("--cell", required=True)
    loading.add_argument("--kit", default="sky130hd", help="kit whose cells make the rings (default: sky130hd)")

    pending = commands.add_parser("pending", help="print the open list; fail on an accuracy gate in it")
    pending.add_argument("--file", type=Path, help="open list (default: signoff/pending of the project)")

    histogram = commands.add_parser("histogram", help="error histograms per arc class from signoff's reference table")
    histogram.add_argument("--config", default="hd_plain", help="signoff configuration name")
    histogram.add_argument("--view", default="plain")
    histogram.add_argument("--corner", default="tt_025C_1v80")
    histogram.add_argument("--output", type=Path, help="report (default: reports/kit_histogram_VIEW_CORNER.md)")

    steps = commands.add_parser("step-check", help="a time step tied to each entry's transition, against 1 ps")
    steps.add_argument("--fraction", type=float, default=STEP_FRACTION,
                       help=f"step as a share of the entry's transition (default: the adopted {STEP_FRACTION:g})")
    steps.add_argument("--config", type=Path,
                       help="configuration whose nominal models are checked (default: configs/default.toml)")
    steps.add_argument("--arc", action="append", dest="arcs", metavar="KEY",
                       help="check only this arc (dlxtp_1/D->Q); repeat for more (default: every arc)")

    fit = commands.add_parser("fit", help="fit the saved sweep again and run the residual and study slope checks")
    fit.add_argument("--config", type=Path, help="configuration (default: configs/default.toml of the project)")

    corner = commands.add_parser("corner", help="Liberty of one use case from the saved sweep, an extrapolation too")
    corner.add_argument("--use-case", required=True, help="such as tt_150C_1v80")
    corner.add_argument("--config", type=Path, help="configuration (default: configs/default.toml of the project)")

    plot = commands.add_parser("plot", help="delay against temperature per arc into build/plots")
    plot.add_argument("--config", type=Path, help="configuration (default: configs/default.toml of the project)")
    plot.add_argument("--entry", metavar="ARC:TABLE:SLEW:LOAD",
                      help="plot one swept entry instead, such as dlclkp_1/CLK->GCLK:fall_transition:1.5:0.0005 "
                           "(ns and pF), with its chosen form")
    plot.add_argument("--output", type=Path, help="the entry's PNG (default: build/plots)")

    case = commands.add_parser("range-case", help="the committed range case cut to its box, as Liberty")
    case.add_argument("--case", type=Path, help="case (default: tests/cases/ranges/slow_clock_entry.toml)")
    case.add_argument("--view", default="plain", help="view of the nominal models (after odring run)")
    case.add_argument("--output", type=Path, help="library (default: build/lib/cases/range_case.lib)")

    entry = commands.add_parser("remeasure", help="one entry at the sweep's settings and at tight ones, with its fit")
    entry.add_argument("--entry", required=True, metavar="ENTRY",
                       help="ARC:TABLE:SLEW:LOAD such as inv_1/A->Y:cell_fall:1.5:0.0005 (ns and pF), or "
                            "CELL/PIN/TIMING_TYPE/TABLE:RELATED[:CONSTRAINED] such as "
                            "dlxtp_1/D/setup_falling/rise_constraint:1.5:0.01 (ns)")
    entry.add_argument("--vdd", type=float, required=True)
    entry.add_argument("--temps", type=float, nargs="+", help="°C (default: -40, the fit grid and 125)")
    entry.add_argument("--config", type=Path, help="configuration (default: configs/default.toml of the project)")
    entry.add_argument("--runs", type=Path, help="run folder (default: build/remeasure/runs)")
    entry.add_argument("--output", type=Path, help="Markdown table (default: build/remeasure)")

    share = commands.add_parser("bench-share", help="our table values against signoff's runs at its grid points")
    share.add_argument("--config", default="hd_plain", help="signoff configuration name")
    share.add_argument("--output", type=Path, help="report (default: reports/bench_share_CONFIG.md)")

    cost = commands.add_parser("cost", help="the build's ngspice runs by kind in core-seconds, and each step's time")
    cost.add_argument("--output", type=Path, help="report (default: build/reports/cost.md)")

    twins = commands.add_parser("twins", help="each hdll twin against its hd twin at a middle point of our tables")
    twins.add_argument("--hd", type=Path, help="hd library (default: liberty/plain/tt_025C_1v80.lib)")
    twins.add_argument("--hdll", type=Path, help="hdll library (default: liberty/hdll/tt_025C_1v80.lib)")
    twins.add_argument("--output", type=Path, help="report (default: reports/hdll/twins.md)")

    counter = commands.add_parser("counter", help="map, time and bench a design on each library we write")
    counter.add_argument("--lib", type=Path, action="append", dest="libraries", metavar="FILE",
                         help="a library (default: every .lib under build/lib)")
    counter.add_argument("--output", type=Path, help="report (default: build/reports/counter.md)")
    return top


def dispatch(args) -> int:
    root = project_root(args.root)
    if args.command == "run":
        return flow.run_main(args.config or root / "configs" / "default.toml", args.jobs, root)
    if args.command == "check-loop":
        get_cell(args.cell).loop_arc
        note = check_point(args.vdd, args.temp, args.extrapolate)
        if note:
            print(f"note: {note}")
        return flow.check_loop(args.cell, args.vdd, args.temp, args.jobs, root / "build" / "runs", args.kit)
    if args.command == "check-loading":
        get_cell(args.cell).loop_arc
        return flow.check_loading(args.cell, root / "build", args.kit)
    if args.command == "step-check":
        return flow.check_steps(root, args.fraction, args.jobs, args.config, arcs=args.arcs)
    if args.command == "histogram":
        reference = root / "build" / "signoff" / args.config / "models" / f"reference.{args.corner}.csv"
        output = args.output or root / "reports" / f"kit_histogram_{args.view}_{args.corner}.md"
        cells = library_cells(root / "signoff" / f"{args.config}.toml")
        print(write_histograms(reference, output, args.view, args.corner, f"signoff run signoff/{args.config}.toml",
                               cells))
        return 0
    if args.command in ("fit", "corner", "plot"):
        config = args.config or root / "configs" / "default.toml"
        if args.command == "fit":
            return sweep_commands.fit_command(config, root)
        if args.command == "corner":
            return sweep_commands.corner_command(config, args.use_case, args.jobs, root)
        if args.entry:
            return sweep_commands.plot_entry_command(config, args.entry, args.output, root)
        return sweep_commands.plot_command(config, root)
    if args.command == "remeasure":
        return remeasure.remeasure_command(args.config or root / "configs" / "default.toml", args.entry, args.vdd,
                                           args.temps, args.runs, args.output, args.jobs, root)
    if args.command == "range-case":
        return flow.range_case(args.case or root / "tests" / "cases" / "ranges" / "slow_clock_entry.toml",
                               root / "build" / "models" / args.view / NOMINAL_USE_CASE,
                               args.output or root / "build" / "lib" / "cases" / "range_case.lib", root)
    if args.command == "bench-share":
        report = root / "build" / "signoff" / args.config / "report.json"
        return check_share(report, read_pending(root / "signoff" / "pending"),
                           args.output or root / "reports" / f"bench_share_{args.config}.md",
                           flow.shown_path(report, root))
    if args.command == "cost":
        output = args.output or root / "build" / "reports" / "cost.md"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(cost_report(root / "build"))
        print(output.read_text(), end="")
        return 0
    if args.command == "twins":
        hd = args.hd or root / "liberty" / "plain" / f"{NOMINAL_USE_CASE}.lib"
        hdll = args.hdll or root / "liberty" / "hdll" / f"{NOMINAL_USE_CASE}.lib"
        rows = twin_rows(hd, hdll, open_kit("sky130hd"))
        output = args.output or root / "reports" / "hdll" / "twins.md"
        print(write_twins(output, rows, (str(flow.shown_path(hd, root)), str(flow.shown_path(hdll, root)))), end="")
        return 0
    if args.command == "counter":
        return counter_command.counter(args.libraries, args.output or root / "build" / "reports" / "counter.md",
                                       args.jobs, root)
    return check_pending(args.file or root / "signoff" / "pending")


def interrupt(signum, frame):
    runner.stop()
    raise KeyboardInterrupt


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    # Ctrl-C stops the runner first, so that no worker thread starts another ngspice run on the way out
    handler = signal.getsignal(signal.SIGINT)
    if threading.current_thread() is threading.main_thread():
        signal.signal(signal.SIGINT, interrupt)
    try:
        return dispatch(args)
    except (KeyboardInterrupt, runner.Interrupted):
        runner.stop()
        print("odring: interrupted; unfinished runs are redone on the next start", file=sys.stderr)
        return 130
    except Exception as error:
        if args.debug:
            traceback.print_exc()
        else:
            print(f"odring: error: {error}", file=sys.stderr)
        return 1
    finally:
        if threading.current_thread() is threading.main_thread():
            signal.signal(signal.SIGINT, handler)


if __name__ == "__main__":
    sys.exit(main())
