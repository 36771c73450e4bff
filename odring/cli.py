"""odring command line."""

import argparse
import os
import sys
from pathlib import Path

from . import flow
from .histogram import write_histograms
from .pending import check_pending, read_pending
from .share import check_share


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="odring")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise, check, and write Liberty and reports")
    run.add_argument("--config", type=Path, default=Path("configs/default.toml"))

    loop = commands.add_parser("check-loop", help="loop against direct on one cell at one point")
    loop.add_argument("--cell", required=True)
    loop.add_argument("--vdd", type=float, default=1.8)
    loop.add_argument("--temp", type=float, default=25.0)

    loading = commands.add_parser("check-loading", help="matched loading of the two generated ring decks")
    loading.add_argument("--cell", required=True)

    pending = commands.add_parser("pending", help="print the open list; fail on an accuracy gate in it")
    pending.add_argument("--file", type=Path, default=Path("signoff/pending"))

    histogram = commands.add_parser("histogram", help="error histograms per arc class from signoff's reference table")
    histogram.add_argument("--config", default="hd_plain", help="signoff configuration name")
    histogram.add_argument("--view", default="plain")
    histogram.add_argument("--corner", default="tt_025C_1v80")

    share = commands.add_parser("bench-share", help="our table values against signoff's runs at its grid points")
    share.add_argument("--config", default="hd_plain", help="signoff configuration name")

    args = parser.parse_args(argv)
    if args.command == "run":
        return flow.run_main(args.config, args.jobs)
    if args.command == "check-loop":
        return flow.check_loop(args.cell, args.vdd, args.temp, args.jobs, Path("build/runs"))
    if args.command == "check-loading":
        return flow.check_loading(args.cell)
    if args.command == "histogram":
        reference = Path("build/signoff") / args.config / "models" / f"reference.{args.corner}.csv"
        output = Path("reports") / f"kit_histogram_{args.view}_{args.corner}.md"
        print(write_histograms(reference, output, args.view, args.corner, f"signoff run signoff/{args.config}.toml"))
        return 0
    if args.command == "bench-share":
        report = Path("build/signoff") / args.config / "report.json"
        return check_share(report, read_pending(Path("signoff/pending")),
                           Path("reports") / f"bench_share_{args.config}.md")
    return check_pending(args.file)


if __name__ == "__main__":
    sys.exit(main())
