"""Access to the process kit: models, cell netlists, LEF and the shipped Liberty header."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KITS = {"sky130hd": ("sky130A", LIBRARY)}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def cell_netlist(self) -> Path:
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def lef(self) -> Path:
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    def liberty(self, corner: str) -> Path:
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib"

    def full_name(self, cell: str) -> str:
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"


def open_kit(name: str = "sky130hd") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    variant, library = KITS[name]
    kit = Kit(name, Path(pdk_root) / variant, library)
    for path in (kit.models, kit.cell_netlist, kit.lef):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return kit


@lru_cache(maxsize=None)
def _subckt_lines(netlist: Path) -> dict[str, list[str]]:
    ports = {}
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            ports[fields[1]] = fields[2:]
    return ports


def subckt_ports(kit: Kit, cell: str, netlist: Path | None = None) -> list[str]:
    full = kit.full_name(cell)
    ports = _subckt_lines(netlist or kit.cell_netlist).get(full)
    if ports is None:
        raise KitError(f"no subcircuit {full} in {netlist or kit.cell_netlist}")
    return ports


@lru_cache(maxsize=None)
def _lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    sizes = {}
    macro = None
    for line in lef.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["MACRO"]:
            macro = fields[1]
        elif macro and fields[:1] == ["SIZE"]:
            sizes[macro] = (float(fields[1]), float(fields[3]))
        elif fields[:1] == ["END"] and len(fields) > 1 and fields[1] == macro:
            macro = None
    return sizes


def cell_area(kit: Kit, cell: str) -> float:
    full = kit.full_name(cell)
    size = _lef_sizes(kit.lef).get(full)
    if size is None:
        raise KitError(f"no MACRO {full} with a SIZE in {kit.lef}")
    return round(size[0] * size[1], 6)


def liberty_header(kit: Kit, corner: str = "tt_025C_1v80") -> str:
    """Text of the shipped library up to its first cell group."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    lines = []
    with path.open() as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines)
            lines.append(line)
    raise KitError(f"no cell group in {path}")


@lru_cache(maxsize=None)
def _cell_text(path: Path, full: str) -> str:
    text = path.read_text()
    start = re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(full), text)
    if not start:
        raise KitError(f"no cell {full} in {path}")
    following = re.compile(r'\n\s*cell\s*\(').search(text, start.end())
    return text[start.start():following.start() if following else len(text)]


def kit_breakpoints(kit: Kit, cell: str, pin: str, related_pin: str, table: str,
                    corner: str = "tt_025C_1v80") -> tuple[list[float], list[float]]:
    """index_1 and index_2 of one shipped table; its values are never read."""
    body = _cell_text(kit.liberty(corner), kit.full_name(cell))
    pin_match = re.search(r'\n\s*pin\s*\(\s*"?%s"?\s*\)' % re.escape(pin), body)
    if not pin_match:
        raise KitError(f"no pin {pin} on {cell} in the kit Liberty")
    pin_body = body[pin_match.end():]
    next_pin = re.search(r'\n\s*pin\s*\(', pin_body)
    pin_body = pin_body[:next_pin.start() if next_pin else len(pin_body)]
    for group in re.split(r'\n\s*timing\s*\(\s*\)', pin_body)[1:]:
        related = re.search(r'related_pin\s*:\s*"([^"]+)"', group)
        if not related or related.group(1) != related_pin:
            continue
        found = re.search(r'\b%s\s*\([^)]*\)\s*\{(.*?)\}' % re.escape(table), group, re.S)
        if not found:
            continue
        indices = [
            [float(value) for value in re.search(r'%s\s*\(\s*"([^"]+)"' % key, found.group(1)).group(1).split(",")]
            for key in ("index_1", "index_2")
        ]
        return indices[0], indices[1]
    raise KitError(f"no {table} table of {cell} {related_pin} to {pin} in the kit Liberty")
