"""Yosys mapping of our small designs on one of our libraries, with synth/map.tcl."""

import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .liberty_reader import parse_groups, unquote
from .netlist import Netlist, read_netlist

SYNTH = Path(__file__).resolve().parent.parent / "synth"
SCRIPT = SYNTH / "map.tcl"


@dataclass(frozen=True)
class Design:
    name: str
    source: Path
    # cells that the design needs, by their short names
    needs: tuple
    # whether logic is left for abc after dfflibmap
    logic: bool = True


# The first design whose cells a library holds is mapped on it. ABC takes a library of three combinational
# cells at least, one of them a buffer, so the twisted ring needs a gate that it does not use.
DESIGNS = (
    Design("counter", SYNTH / "counter.v", ("dfrtp_2", "inv_1", "nand2_1", "nor2_1", "xor2_1", "buf_1")),
    Design("twisted_ring", SYNTH / "twisted_ring.v", ("dfrtp_2", "inv_1", "nand2_1", "buf_1")),
    Design("register", SYNTH / "register.v", ("dfrtp_2",), logic=False),
    Design("latches", SYNTH / "latches.v", ("dlxtp_1",), logic=False),
)


class MappingError(RuntimeError):
    pass


@dataclass
class Mapped:
    design: Design
    library: Path
    netlist_path: Path
    netlist: Netlist
    log: Path


def library_cells(path: Path) -> list[str]:
    """Cell names of a Liberty file, in order."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path} is missing")
    library = parse_groups(path.read_text(), str(path)).find("library")
    if len(library) != 1:
        raise MappingError(f"{path}: not one library group")
    return [unquote(cell.args[0]) for cell in library[0].find("cell")]


def choose_design(cells: list[str]) -> Design:
    held = {cell.split("__")[-1] for cell in cells}
    for design in DESIGNS:
        if set(design.needs) <= held:
            return design
    raise MappingError(f"no design of ours maps on {', '.join(sorted(held)) or 'an empty library'}")


# Yosys's own warnings and errors; ABC's log lines start with "ABC:" and are its chatter
PROBLEM = re.compile(r"^(warning|error)\b", re.I)
YOSYS = ("yosys",)
# Yosys 0.69 keeps its ABC process and talks to it through pipes, and both wait on each other for good with no CPU
# when ABC does not end a command (below, at TMPDIR); a map takes about a second. A run that has not ended in
# HANG_SECONDS is stopped with its ABC and run again, up to ATTEMPTS runs in all; then it fails.
HANG_SECONDS = 300
ATTEMPTS = 2


def run_yosys(environment: dict, folder: Path) -> tuple[int, str, list[str]]:
    """Exit status and output of the map script, and a note for each run that was stopped as hung."""
    notes = []
    for attempt in range(1, ATTEMPTS + 1):
        process = subprocess.Popen([*YOSYS, "-c", str(SCRIPT)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
        try:
            output, _ = process.communicate(timeout=HANG_SECONDS)
            return process.returncode, output, notes
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            notes.append(f"odring: yosys run {attempt} of {ATTEMPTS} had not ended after {HANG_SECONDS} s and was "
                         "stopped with its ABC process")
    raise MappingError(f"yosys did not end within {HANG_SECONDS} s in any of {ATTEMPTS} runs in {folder}")


def map_design(library: Path, folder: Path, design: Design | None = None) -> Mapped:
    """Map the library's design in a folder of its own; a Yosys error or warning, or a cell that is not the
    library's, fails."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    cells = library_cells(library)
    design = design or choose_design(cells)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path, log = folder / f"{design.name}.v", folder / "yosys.log"
    # ABC's converted library cache lives under TMPDIR, and two runs must not share it. ABC reads the command that
    # sources its script through readline, and with no TERM (CI runs under env -i) a command longer than a line of
    # 80 columns never ends: a pytest folder made it about 100 characters and the map hung. So each run gets a short
    # folder of its own under the system's temporary folder.
    with tempfile.TemporaryDirectory(prefix="odring-abc-") as scratch:
        environment = dict(os.environ, ODRING_LIBERTY=str(Path(library).resolve()), ODRING_DESIGN=str(design.source),
                           ODRING_TOP=design.name, ODRING_NETLIST=str(netlist_path.resolve()),
                           ODRING_ABC=str(int(design.logic)), TMPDIR=scratch)
        status, output, notes = run_yosys(environment, folder)
    log.write_text("".join(f"{note}\n" for note in notes) + output)
    problems = [line for line in output.splitlines() if PROBLEM.match(line)]
    if status != 0 or problems:
        raise MappingError(f"yosys failed to map {design.name} on {library} (exit {status}): "
                           f"{'; '.join(problems) or 'see ' + str(log)}")
    netlist = read_netlist(netlist_path)
    foreign = sorted(set(netlist.cells()) - set(cells))
    if foreign:
        raise MappingError(f"{netlist_path}: cells that {library} does not hold: {', '.join(foreign)}")
    return Mapped(design, Path(library), netlist_path, netlist, log)
