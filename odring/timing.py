"""OpenSTA on a mapped design with sta/counter.tcl: a propagated clock, the limit checks, the path reports and SDF
written and read back."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .sta_report import StaReportError, TimedPath, read_paths

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "counter.tcl"
# the SDF carries five digits in ns, so a read-back arrival may move by rounding in each stage
SDF_TOLERANCE_NS = 2e-5
PROBLEM = re.compile(r"\b(warning|error)\b", re.I)


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    # ns, as table transitions
    clock_ramp: float
    input_ramp: float
    # pF on each output port
    load: float


def run_sta(library: Path, netlist: Path, top: str, setting: Setting, report: Path, sdf_out: Path | None = None,
            sdf_in: Path | None = None) -> dict[str, TimedPath]:
    """One OpenSTA run; a failed check of the script, an error or a warning in its output fails."""
    if shutil.which("sta") is None:
        raise TimingError("sta is not on PATH")
    environment = dict(os.environ, ODRING_LIBERTY=str(Path(library).resolve()),
                       ODRING_NETLIST=str(Path(netlist).resolve()), ODRING_TOP=top,
                       ODRING_CLOCK_RAMP=f"{setting.clock_ramp:.6g}", ODRING_INPUT_RAMP=f"{setting.input_ramp:.6g}",
                       ODRING_LOAD=f"{setting.load:.6g}", ODRING_REPORT=str(Path(report).resolve()))
    environment.pop("ODRING_SDF_OUT", None)
    environment.pop("ODRING_SDF_IN", None)
    if sdf_out is not None:
        environment["ODRING_SDF_OUT"] = str(Path(sdf_out).resolve())
    if sdf_in is not None:
        environment["ODRING_SDF_IN"] = str(Path(sdf_in).resolve())
    report.unlink(missing_ok=True)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=report.parent,
                          env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    report.with_suffix(".log").write_text(output)
    problems = [line for line in output.splitlines() if PROBLEM.search(line) or line.startswith("ODRING FAIL")]
    if done.returncode != 0 or problems:
        raise TimingError(f"OpenSTA on {netlist} with {library} (exit {done.returncode}): "
                          f"{'; '.join(problems) or output.strip()[-400:] or 'no output'}")
    try:
        return read_paths(report)
    except StaReportError as error:
        raise TimingError(str(error)) from None


def same_arrivals(written: dict[str, TimedPath], read_back: dict[str, TimedPath]) -> list[str]:
    """Where the run on the read-back SDF parts from the run that wrote it."""
    problems = []
    if set(written) != set(read_back):
        problems.append(f"paths {sorted(written)} against {sorted(read_back)}")
    for name in sorted(set(written) & set(read_back)):
        first, second = written[name], read_back[name]
        if [step.pin for step in first.steps] != [step.pin for step in second.steps]:
            problems.append(f"{name}: the read-back path runs through other pins")
            continue
        for one, other in zip(first.steps, second.steps):
            if abs(one.time - other.time) > SDF_TOLERANCE_NS * len(first.steps):
                problems.append(f"{name}: {one.pin} arrives at {one.time:.5f} ns, {other.time:.5f} ns from the SDF")
    return problems
