"""Our own Magic extraction of kit cells, held to the kit's netlist."""

import os
import re
import shutil
import subprocess
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit

MAGIC = "magic"
SCRIPT = Path(__file__).resolve().parents[1] / "magic" / "extract.tcl"
TIMEOUT = 120.0
LOG = "magic.log"
RAW_NETLIST = "magic.spice"

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.IGNORECASE)


class ExtractionError(RuntimeError):
    pass


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    parameters: dict[str, float] = field(default_factory=dict)

    @property
    def multiplier(self) -> float:
        return self.parameters.get("m", 1.0) * self.parameters.get("mult", 1.0)


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Transistor]
    capacitors: list[Capacitor]
    body: list[str]


@dataclass
class MergedDevice:
    model: str
    l: float
    gate: str
    bulk: str
    ends: frozenset[str]
    w: float
    fingers: float


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"{text!r} is not a number with a known unit suffix")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# reader

def _logical_lines(text: str, label: str) -> list[tuple[int, str]]:
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"{label} line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def _transistor(fields: list[str], where: str) -> Transistor:
    line = " ".join(fields)
    if len(fields) < 6 or any("=" in token for token in fields[1:6]) \
            or not all("=" in token for token in fields[6:]):
        raise ExtractionError(f"{where}: expected drain, gate, source, bulk and model, then parameters: {line}")
    parameters = {}
    for setting in fields[6:]:
        key, _, value = setting.partition("=")
        if not key or not value:
            raise ExtractionError(f"{where}: garbled parameter {setting!r}: {line}")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError as error:
            raise ExtractionError(f"{where}: {key} {error}: {line}") from None
    if "w" not in parameters or "l" not in parameters:
        raise ExtractionError(f"{where}: {fields[0]} has no w or no l: {line}")
    w = parameters.pop("w")
    l = parameters.pop("l")
    drain, gate, source, bulk, model = fields[1:6]
    return Transistor(fields[0], model, drain, gate, source, bulk, w, l, parameters)


def _capacitor(fields: list[str], where: str) -> Capacitor:
    if len(fields) != 4:
        raise ExtractionError(f"{where}: expected two nodes and a value: {' '.join(fields)}")
    try:
        value = spice_number(fields[3])
    except ValueError as error:
        raise ExtractionError(f"{where}: {error}: {' '.join(fields)}") from None
    return Capacitor(fields[0], fields[1], fields[2], value)


def read_subckt(source: str | os.PathLike, name: str) -> Subckt:
    """One subcircuit of a file, or of netlist text when given a string holding line breaks."""
    if isinstance(source, str) and "\n" in source:
        text, label = source, "netlist text"
    else:
        label = str(source)
        try:
            text = Path(source).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ExtractionError(f"cannot read {label}: {error}") from None

    lines = _logical_lines(text, label)
    start = next((index for index, (_, line) in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [name]), None)
    if start is None:
        raise ExtractionError(f"{label}: no subcircuit {name}")
    ports = lines[start][1].split()[2:]
    if any("=" in port for port in ports):
        raise ExtractionError(f"{label} line {lines[start][0]}: parameters on the .subckt line of {name}")

    devices, capacitors, body = [], [], []
    for number, line in lines[start + 1:]:
        fields = line.split()
        kind = fields[0][0].lower()
        where = f"{label} line {number}"
        if fields[0].lower() == ".ends":
            break
        if kind == "x":
            devices.append(_transistor(fields, where))
        elif kind == "c":
            capacitors.append(_capacitor(fields, where))
        else:
            raise ExtractionError(f"{where}: neither a transistor nor a capacitor in {name}: {line}")
        body.append(line)
    else:
        raise ExtractionError(f"{label}: subcircuit {name} has no .ends")
    return Subckt(name, ports, devices, capacitors, body)


# comparison

def merge_fingers(subckt: Subckt) -> list[MergedDevice]:
    merged: dict[tuple, MergedDevice] = {}
    for device in subckt.devices:
        ends = frozenset((device.drain, device.source))
        key = (device.model, round(device.l, 6), device.gate, device.bulk, ends)
        if key not in merged:
            merged[key] = MergedDevice(device.model, device.l, device.gate, device.bulk, ends, 0.0, 0.0)
        merged[key].w += device.w * device.multiplier
        merged[key].fingers += device.multiplier
    return list(merged.values())


def _sizes(subckt: Subckt) -> Counter:
    return Counter((device.model, round(device.w, 6), round(device.l, 6)) for device in merge_fingers(subckt))


def compare_with_kit(extracted: Subckt, kit: Subckt) -> list[str]:
    problems = []
    if extracted.ports != kit.ports:
        missing = [port for port in kit.ports if port not in extracted.ports]
        extra = [port for port in extracted.ports if port not in kit.ports]
        if missing:
            problems.append(f"ports missing from the extraction: {' '.join(missing)}")
        if extra:
            problems.append(f"ports not in the kit: {' '.join(extra)}")
        if not missing and not extra:
            problems.append(f"ports in the order {' '.join(extracted.ports)}, "
                            f"the kit has {' '.join(kit.ports)}")

    kit_sizes = _sizes(kit)
    extracted_sizes = _sizes(extracted)
    for key in sorted(kit_sizes.keys() | extracted_sizes.keys()):
        if kit_sizes[key] != extracted_sizes[key]:
            model, w, l = key
            problems.append(f"{model} W {w:g} L {l:g}: {kit_sizes[key]} in the kit, "
                            f"{extracted_sizes[key]} extracted")
    return problems


def net_capacitance(subckt: Subckt, net: str) -> float:
    """Every capacitor on the net, to ground and to other nets, in farads."""
    return sum(capacitor.value for capacitor in subckt.capacitors if net in (capacitor.first, capacitor.second))


# extraction

def tech_path(kit: Kit) -> Path:
    return kit.root / "libs.tech" / "magic" / f"{kit.root.name}.tech"


def short_name(kit: Kit, cell: str) -> str:
    return kit.full_name(cell).removeprefix(kit.library + "__")


def extract_cell(kit: Kit, cell: str, folder: str | os.PathLike) -> Path:
    full = kit.full_name(cell)
    layout = kit.layout(cell)
    tech = tech_path(kit)
    for path in (layout, tech, kit.kit_netlist):
        if not path.is_file():
            raise ExtractionError(f"{full}: missing {path}")
    kit_ports = read_subckt(kit.kit_netlist, full).ports

    # Magic writes its .ext beside the layout it loads, so it only ever sees a copy
    folder = Path(folder)
    if folder.resolve().is_relative_to(kit.root.resolve()):
        raise ExtractionError(f"{full}: run folder {folder} lies inside the kit")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(layout, folder / layout.name)

    # Magic run
    log = folder / LOG
    environment = dict(os.environ, EXTRACT_CELL=full, EXTRACT_TECH=str(tech), EXTRACT_OUTPUT=RAW_NETLIST)
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", os.devnull, str(SCRIPT)]
    try:
        with log.open("w") as handle:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except OSError as error:
        raise ExtractionError(f"{full}: cannot run {MAGIC}: {error} (log {log})") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{full}: Magic did not finish within {TIMEOUT:g} s, see {log}") from None
    if result.returncode:
        raise ExtractionError(f"{full}: Magic exited with status {result.returncode}, see {log}")

    # output checks
    raw = folder / RAW_NETLIST
    if not raw.is_file() or raw.stat().st_size == 0:
        raise ExtractionError(f"{full}: Magic wrote no netlist, see {log}")
    try:
        subckt = read_subckt(raw, full)
    except ExtractionError as error:
        raise ExtractionError(f"{error}, see {log}") from None
    if not subckt.devices:
        raise ExtractionError(f"{full}: Magic's netlist holds no transistor, see {log}")
    if sorted(subckt.ports) != sorted(kit_ports):
        raise ExtractionError(f"{full}: Magic's ports {' '.join(subckt.ports)} differ from the kit's "
                              f"{' '.join(kit_ports)}, see {log}")

    # Magic lists the capacitors in an order that changes from run to run, so they are sorted to keep
    # the file, and any digest of it, the same for the same layout.
    devices = [line for line in subckt.body if line[0] in "Xx"]
    pairs = sorted((*sorted(fields[1:3]), fields[3]) for fields in (line.split() for line in subckt.body)
                   if fields[0][0] in "Cc")
    capacitors = [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(pairs)]

    # the kit's port order, so the subcircuit drops into a deck in place of the kit's
    output = folder / f"{full}.spice"
    output.write_text("\n".join([f"* {full} extracted by Magic from {layout.name}",
                                 f".subckt {full} {' '.join(kit_ports)}", *devices, *capacitors, ".ends", ""]))
    return output


def extract_view(kit: Kit, cells: list[str], folder: str | os.PathLike, workers: int = 1) -> dict[str, Path]:
    folder = Path(folder)
    names = list(dict.fromkeys(short_name(kit, cell) for cell in cells))
    if not names:
        raise ExtractionError("no cells to extract")

    def run(cell: str) -> tuple[Path | None, list[str]]:
        full = kit.full_name(cell)
        try:
            path = extract_cell(kit, cell, folder / "runs" / cell)
            return path, compare_with_kit(read_subckt(path, full), read_subckt(kit.kit_netlist, full))
        except ExtractionError as error:
            return None, [str(error)]

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = dict(zip(names, pool.map(run, names)))
    problems = [f"{cell}: {problem}" for cell in names for problem in results[cell][1]]
    if problems:
        raise ExtractionError("extraction of the view failed:\n" + "\n".join(problems))

    # named as signoff fills {cell}, by the full name
    views = {}
    for cell in names:
        views[cell] = folder / f"{kit.full_name(cell)}.spice"
        staged = views[cell].with_suffix(f".{os.getpid()}.tmp")
        shutil.copyfile(results[cell][0], staged)
        os.replace(staged, views[cell])
    return views
