"""The netlist view of a run: the kit's plain SPICE or its CDL converted to X cards, or our own extraction of every
cell the decks place."""

import hashlib
import os
from pathlib import Path

from .cdl import convert
from .extraction import extract_view
from .kit import Kit, KitError
from .loops import STAGE5_SIZES

# stage 0 and the inverters of the rings, the dummies and the clocked bench's driver and load
BENCH_CELLS = ("nand2_1", "inv_1") + STAGE5_SIZES


def report_prefix(folder: str) -> str:
    """Own rows of the open list: odring:left_out:... for hd's plain view, odring:extracted:left_out:... or
    odring:hdll:left_out:... for the others."""
    return "odring:" if folder == "plain" else f"odring:{folder}:"


def replace_text(path: Path, text: str) -> None:
    """ngspice runs of another command may be reading the file, so it is replaced whole and only when it changes."""
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        staged = path.with_suffix(f".{os.getpid()}.tmp")
        staged.write_text(text)
        os.replace(staged, path)


def converted_kit(kit: Kit, cells: list[str], build: Path) -> Kit:
    """A kit that gives its cells as CDL (sky130hdll), with every cell of cells and of the benches converted to
    X cards, in a file named by its digest."""
    names = sorted(set(cells) | set(BENCH_CELLS))
    text = convert(kit.kit_netlist, [kit.full_name(name) for name in names], kit.kit_netlist.name)
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = build / kit.name / f"{kit.library}.{digest}.spice"
    replace_text(path, text)
    return kit.in_view("plain", path)


def view_kit(kit: Kit, view: str, cells: list[str], build: Path, workers: int) -> Kit:
    """kit itself for the plain view; for the extracted view, the kit with every cell of cells and of the
    benches extracted afresh and checked against the kit's netlist.

    The decks include one file of all the subcircuits, named by its digest, so that a run cached on an
    earlier extraction is never taken for one of this. A kit that gives its cells as CDL has the plain view only,
    converted from its CDL."""
    if kit.beside is not None:
        if view != "plain":
            raise KitError(f"{kit.name} has no layouts of its cells, so no {view} view")
        return converted_kit(kit, cells, build)
    if view == "plain":
        return kit
    folder = build / view
    names = sorted(set(cells) | set(BENCH_CELLS))
    paths = extract_view(kit, names, folder, workers)
    body = "".join(paths[name].read_text() for name in names)
    digest = hashlib.sha256(body.encode()).hexdigest()[:12]
    combined = folder / f"{kit.library}.{digest}.spice"
    text = f"* {view} view of {', '.join(names)}, written by odring.views from our Magic runs\n\n" + body
    replace_text(combined, text)
    return kit.in_view(view, combined)
