"""The netlist view of a run: the kit's plain SPICE, or our own extraction of every cell the decks place."""

import hashlib
import os
from pathlib import Path

from .extraction import extract_view
from .kit import Kit
from .loops import STAGE5_SIZES

# stage 0 and the inverters of the rings, the dummies and the clocked bench's driver and load
BENCH_CELLS = ("nand2_1", "inv_1") + STAGE5_SIZES


def report_prefix(view: str) -> str:
    """Own rows of the open list: odring:left_out:... for the plain view, odring:extracted:left_out:... else."""
    return "odring:" if view == "plain" else f"odring:{view}:"


def view_kit(kit: Kit, view: str, cells: list[str], build: Path, workers: int) -> Kit:
    """kit itself for the plain view; for the extracted view, the kit with every cell of cells and of the
    benches extracted afresh and checked against the kit's netlist.

    The decks include one file of all the subcircuits, named by its digest, so that a run cached on an
    earlier extraction is never taken for one of this."""
    if view == "plain":
        return kit
    folder = build / view
    names = sorted(set(cells) | set(BENCH_CELLS))
    paths = extract_view(kit, names, folder, workers)
    body = "".join(paths[name].read_text() for name in names)
    digest = hashlib.sha256(body.encode()).hexdigest()[:12]
    combined = folder / f"{kit.library}.{digest}.spice"
    text = f"* {view} view of {', '.join(names)}, written by odring.views from our Magic runs\n\n" + body
    # ngspice runs of another command may be reading the file, so it is replaced whole and only when it changes
    if not combined.is_file() or combined.read_text() != text:
        staged = combined.with_suffix(f".{os.getpid()}.tmp")
        staged.write_text(text)
        os.replace(staged, combined)
    return kit.in_view(view, combined)
