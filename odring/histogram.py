"""Error histograms against the kit's tables, per arc class, from signoff's reference table."""

import csv
import math
import statistics
import tomllib
from pathlib import Path

from .cells import get_cell

# signed error bins in percent, own against kit, and in ps for constraints, whose values cross zero
EDGES = (-60, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 60)
EDGES_PS = (-100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100)
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
FAMILIES = (("dlclkp", "clock gate"), ("sdlclkp", "clock gate"), ("dlx", "latch"), ("df", "flip-flop"),
            ("inv", "inverter"), ("buf", "buffer"), ("nand", "nand"), ("nor", "nor"), ("xor", "xor"))


class HistogramError(ValueError):
    pass


def family(cell: str) -> str:
    """Kind and output strength of a cell, as in "clock gate x4"."""
    short = cell.split("__")[-1]
    name = next((name for prefix, name in FAMILIES if short.startswith(prefix)), None)
    if name is None:
        raise HistogramError(f"{cell} belongs to no arc class")
    strength = short.rsplit("_", 1)[-1]
    return f"{name} x{strength}" if strength.isdigit() else name


def is_constraint(row: dict) -> bool:
    return row["table"].endswith("_constraint")


def arc_class(row: dict) -> str:
    if is_constraint(row):
        return f"{family(row['cell'])} {row['arc']} {row['timing_type']} {row['table']}"
    quantity = "delay" if row["table"].startswith("cell_") else "transition"
    return f"{family(row['cell'])} {row['arc']} {row['timing_type']} {quantity}"


def read_reference(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise HistogramError(f"{path} is missing")
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise HistogramError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise HistogramError(f"{path}:{number}: unreadable values {row}") from None
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise HistogramError(f"{path}:{number}: values must be finite: {row}")
            if is_constraint(row):
                row["error_ps"] = own - kit
            elif kit <= 0:
                raise HistogramError(f"{path}:{number}: a delay or transition of the kit must be positive: {row}")
            else:
                row["error_pct"] = 100.0 * (own - kit) / kit
            rows.append(row)
    if not rows:
        raise HistogramError(f"{path} has no entries")
    return rows


def bin_counts(errors: list[float], edges: tuple = EDGES) -> list[int]:
    """Counts below the first edge, between each pair of edges, and from the last edge up."""
    counts = [0] * (len(edges) + 1)
    for error in errors:
        counts[sum(error >= edge for edge in edges)] += 1
    return counts


def bin_labels(edges: tuple = EDGES) -> list[str]:
    return ([f"< {edges[0]}"] + [f"{low} to {high}" for low, high in zip(edges, edges[1:])]
            + [f">= {edges[-1]}"])


def classes(rows: list[dict], constraints: bool = False) -> dict[str, list[float]]:
    """Errors by arc class: delays and transitions in percent, or with constraints, setup, hold and pulse width
    in ps."""
    grouped: dict[str, list[float]] = {}
    for row in rows:
        if is_constraint(row) == constraints:
            grouped.setdefault(arc_class(row), []).append(row["error_ps" if constraints else "error_pct"])
    return dict(sorted(grouped.items()))


def class_lines(grouped: dict[str, list[float]], unit: str, edges: tuple) -> list[str]:
    shown = "%" if unit == "%" else " ps"
    lines = ["| arc class | entries | median abs error | median error | least | greatest |",
             "|---|---|---|---|---|---|"]
    for name, errors in grouped.items():
        lines.append(f"| {name} | {len(errors)} | {statistics.median(abs(e) for e in errors):.1f}{shown} | "
                     f"{statistics.median(errors):+.1f}{shown} | {min(errors):+.1f}{shown} | "
                     f"{max(errors):+.1f}{shown} |")
    lines += ["", f"Entries per bin of signed error ({unit}):", "",
              "| bin | " + " | ".join(grouped) + " |", "|---|" + "---|" * len(grouped)]
    counts = {name: bin_counts(errors, edges) for name, errors in grouped.items()}
    for index, label in enumerate(bin_labels(edges)):
        if any(counts[name][index] for name in grouped):
            lines.append(f"| {label} | " + " | ".join(str(counts[name][index]) for name in grouped) + " |")
    return lines


def library_cells(config: Path) -> list[str]:
    """The cells that a signoff configuration names under [library]."""
    if not Path(config).is_file():
        raise HistogramError(f"{config} is missing")
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HistogramError(f"{config}: no [library] cells ({error})") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise HistogramError(f"{config}: [library] cells is not a list of cell names")
    return cells


def missing_classes(grouped: dict[str, list[float]], cells: list[str]) -> list[str]:
    """The delay and transition classes of every arc of cells that hold no entry.

    A class is named family, arc, an optional when after @, timing type and quantity (latch x1 GATE-Q rising_edge
    delay, xor x1 A-X@!B combinational delay), so an arc is found by the ends of the name."""
    missing = []
    for cell in cells:
        for arc in get_cell(cell).arcs:
            start = f"{family(cell)} {arc.related_pin}-{arc.pin}"
            for quantity in ("delay", "transition"):
                end = f" {arc.timing_type} {quantity}"
                if not any(name.startswith((start + " ", start + "@")) and name.endswith(end) for name in grouped):
                    missing.append(f"{start}{end}")
    return sorted(set(missing))


# a report folder that is not a netlist view of hd, by what it holds
VIEW_TITLES = {"hdll": "hdll twins, plain view"}


def write_histograms(reference: Path, output: Path, view: str, corner: str, run: str,
                     cells: list[str] | None = None) -> str:
    """The report of every class; with cells, every delay and transition class of their arcs must hold entries."""
    rows = read_reference(reference)
    grouped = classes(rows)
    if not grouped:
        raise HistogramError(f"{reference} has no delay or transition entries")
    missing = missing_classes(grouped, cells or [])
    if missing:
        raise HistogramError(f"{reference} has no entry of {', '.join(missing)}")
    lines = [
        f"# Error against the kit, {VIEW_TITLES.get(view, f'{view} view')}, {corner}",
        "",
        f"Generated by odring.histogram from signoff's reference table of {run}. Do not edit.",
        "The error of an entry is (ours - kit) / kit, so a negative error means our table is faster than the kit's.",
        "",
    ] + class_lines(grouped, "%", EDGES)
    checks = classes(rows, constraints=True)
    if checks:
        lines += ["", "## Setup, hold and pulse width", "",
                  "A constraint can cross zero, so its error is ours - kit in ps; a negative error means our check is "
                  "looser than the kit's.", ""] + class_lines(checks, "ps", EDGES_PS)
    text = "\n".join(lines) + "\n"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text
