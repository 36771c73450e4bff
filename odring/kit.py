"""Access to the process kit: models, cell netlists, LEF and the shipped Liberty header."""

import gzip
import os
import re
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from .liberty_reader import Group, KitHeader, parse_groups, parse_header, split_args, table_index, unquote

LIBRARY = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
# kit: (PDK folder of the device models, cell library, whether the library is installed beside the PDK folder
# with cdl/, lef/ and nldm/ rather than under its libs.ref)
KITS = {"sky130hd": ("sky130A", LIBRARY, False), "sky130hdll": ("sky130A", HDLL, True)}
# netlist views: the kit's own SPICE, or our extraction of its layouts
VIEWS = ("plain", "extracted")
# a kit other than sky130hd keeps its builds, reports and open-list rows under its short name
KIT_FOLDERS = {"sky130hd": "", "sky130hdll": "hdll"}
# the shipped corner whose header our libraries and benches follow
HEADER_CORNER = "tt_025C_1v80"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str
    # subcircuits that every deck includes in place of the kit's netlist
    netlist: Path | None = None
    view: str = "plain"
    # the folder of a library installed beside the PDK folder (sky130_fd_sc_hdll); None for one under libs.ref
    beside: Path | None = None

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def kit_netlist(self) -> Path:
        """The kit's own netlist: SPICE that the decks include, or, beside the PDK, CDL that odring.cdl converts."""
        if self.beside is not None:
            return self.beside / "cdl" / f"{self.library}.cdl"
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def cell_netlist(self) -> Path:
        if self.netlist is None and self.beside is not None:
            raise KitError(f"{self.name} gives its cells as CDL ({self.kit_netlist}); decks need them converted "
                           "to X cards first (odring.cdl)")
        return self.netlist or self.kit_netlist

    def layout(self, cell: str) -> Path:
        if self.beside is not None:
            raise KitError(f"{self.name} has no Magic layouts of its cells, so it has no extracted view")
        return self.root / "libs.ref" / self.library / "mag" / f"{self.full_name(cell)}.mag"

    def in_view(self, view: str, netlist: Path) -> "Kit":
        """The same kit with every cell taken from netlist."""
        if view not in VIEWS:
            raise KitError(f"unknown view {view!r}; known: {', '.join(VIEWS)}")
        if not Path(netlist).is_file():
            raise KitError(f"netlist of the {view} view missing: {netlist}")
        return replace(self, netlist=Path(netlist), view=view)

    @property
    def lef(self) -> Path:
        if self.beside is not None:
            return self.beside / "lef" / f"{self.library}_merged.lef"
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    def liberty(self, corner: str) -> Path:
        if self.beside is not None:
            return self.beside / "nldm" / f"{self.library}__{corner}.lib.gz"
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib"

    def full_name(self, cell: str) -> str:
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"


def open_kit(name: str = "sky130hd") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    variant, library, beside = KITS[name]
    kit = Kit(name, Path(pdk_root) / variant, library, beside=Path(pdk_root) / library if beside else None)
    for path in (kit.models, kit.kit_netlist, kit.lef):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return kit


def folder_name(kit: str, view: str) -> str:
    """Build and report folder of a run, and the tag of its own open-list rows: plain or extracted for sky130hd,
    hdll for sky130hdll's plain view."""
    if kit not in KIT_FOLDERS:
        raise KitError(f"unknown kit {kit!r}; known: {', '.join(sorted(KIT_FOLDERS))}")
    tag = KIT_FOLDERS[kit]
    if not tag:
        return view
    return tag if view == "plain" else f"{tag}_{view}"


def kit_of_library(library: str) -> str:
    """The kit whose cells a library of ours holds, from its name (sky130_fd_sc_hdll__odring_plain_...)."""
    for name, (_, cells, _) in KITS.items():
        if library.startswith(f"{cells}__"):
            return name
    raise KitError(f"library {library} names no cell library of a kit; known: "
                   f"{', '.join(cells for _, cells, _ in KITS.values())}")


def read_kit_text(path: Path) -> str:
    """A kit file's text; the libraries installed beside the PDK ship their Liberty gzipped."""
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    if path.suffix == ".gz":
        try:
            return gzip.decompress(path.read_bytes()).decode()
        except (OSError, EOFError, UnicodeDecodeError) as error:
            raise KitError(f"{path} does not read as gzipped text ({error})") from None
    return path.read_text()


@lru_cache(maxsize=None)
def _subckt_lines(netlist: Path) -> dict[str, list[str]]:
    ports, current = {}, None
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            current = ports[fields[1]] = fields[2:]
        elif current is not None and line.startswith("+"):
            current += line[1:].split()
        else:
            current = None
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


def liberty_header(kit: Kit, corner: str = HEADER_CORNER) -> str:
    """Text of the shipped library up to its first cell group."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    found = re.search(r"^[ \t]*cell[ \t]*\(", _kit_text(path), re.M)
    if not found:
        raise KitError(f"no cell group in {path}")
    return _kit_text(path)[:found.start()]


def kit_header(kit: Kit, corner: str = HEADER_CORNER) -> KitHeader:
    """Units, thresholds and operating conditions of a shipped library, read once for benches and writer."""
    return parse_header(liberty_header(kit, corner), kit.liberty(corner).name.removesuffix(".gz"))


@lru_cache(maxsize=None)
def _kit_text(path: Path) -> str:
    return read_kit_text(path)


@lru_cache(maxsize=None)
def _kit_cell(path: Path, full: str) -> Group:
    text = _kit_text(path)
    start = re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(full), text)
    if not start:
        raise KitError(f"no cell {full} in {path}")
    # the last cell runs on into the library's closing brace, which first_only leaves unread
    following = re.compile(r"\n\s*cell\s*\(").search(text, start.end())
    body = text[start.start():following.start() if following else len(text)]
    return parse_groups(body, f"{path.name} cell {full}", first_only=True).groups[0]


def kit_breakpoints(kit: Kit, cell: str, pin: str, related_pin: str, table: str,
                    corner: str = HEADER_CORNER) -> tuple[list[float], list[float]]:
    """index_1 and index_2 of one shipped table; its values are never read."""
    group = _kit_cell(kit.liberty(corner), kit.full_name(cell))
    pins = group.find("pin", pin)
    if not pins:
        raise KitError(f"no pin {pin} on {cell} in the kit Liberty")
    for timing in pins[0].find("timing"):
        if unquote(timing.simple.get("related_pin", "")) != related_pin:
            continue
        for found in timing.find(table):
            indices = dict(found.complex)
            if "index_1" in indices and "index_2" in indices:
                return table_index(found)
    raise KitError(f"no {table} table of {cell} {related_pin} to {pin} in the kit Liberty")


def kit_constraint_index(kit: Kit, cell: str, check, table: str,
                         corner: str = HEADER_CORNER) -> tuple[list[float], list[float]]:
    """index_1 and index_2 (empty for a pulse width) of one shipped constraint table; its values are never read."""
    group = _kit_cell(kit.liberty(corner), kit.full_name(cell))
    pins = group.find("pin", check.pin)
    if not pins:
        raise KitError(f"no pin {check.pin} on {cell} in the kit Liberty")
    for timing in pins[0].find("timing"):
        if (unquote(timing.simple.get("related_pin", "")) != check.related_pin
                or timing.simple.get("timing_type", "").strip('"') != check.timing_type):
            continue
        for found in timing.find(table):
            indices = dict(found.complex)
            first = [float(value) for value in split_args(indices["index_1"])[0].split(",")]
            second = ([float(value) for value in split_args(indices["index_2"])[0].split(",")]
                      if "index_2" in indices else [])
            return first, second
    raise KitError(f"no {check.timing_type} {table} table of {cell} {check.related_pin} to {check.pin} "
                   "in the kit Liberty")


def kit_pin_limit(kit: Kit, cell: str, pin: str, name: str, corner: str = HEADER_CORNER) -> float | None:
    """A pin's max_capacitance or max_transition in the shipped library, or None where it gives none."""
    group = _kit_cell(kit.liberty(corner), kit.full_name(cell))
    pins = group.find("pin", pin)
    if not pins:
        raise KitError(f"no pin {pin} on {cell} in the kit Liberty")
    value = pins[0].simple.get(name)
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{cell} pin {pin}: {name} {value!r} is not a number") from None
