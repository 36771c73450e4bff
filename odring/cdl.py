"""A kit's CDL netlist as ngspice subcircuits of X cards on the sky130_fd_pr models.

The hdll CDL declares each transistor on an M card, as nfet_01v8 or pfet_01v8_hvt, with W and L in microns and
layout parameters. The combined model library sets scale to 1u and models each transistor as a subcircuit, so a
device becomes an X card with the same four nets and W and L as the CDL gives them. The continuous nfet_01v8 model
has no bin under 0.42 µm, and the latches' 0.36 µm transmission-gate devices would fail to load on it; they take
sky130_fd_pr__special_nfet_01v8, whose bins run from 0.36 to 0.42 µm, as the hd kit's own netlists do for the same
devices. m, mult, sa, sb, sd and nf
are carried over as given: m is the instance multiplier that scales the device, mult on the sky130_fd_pr
subcircuit scales only its mismatch, and sa, sb and sd move the delays by 5% to 11% (fifth round of the design
review, V5). topography, area and perim have no parameter on the model subcircuits and are dropped, which is also
what signoff's CDL reader does.
"""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# CDL model: (least W in microns, sky130_fd_pr subcircuit) from the widest down, by the bins of the combined library
MODELS = {"nfet_01v8": ((0.42, "sky130_fd_pr__nfet_01v8"), (0.36, "sky130_fd_pr__special_nfet_01v8")),
          "pfet_01v8_hvt": ((0.42, "sky130_fd_pr__pfet_01v8_hvt"),)}
# carried over as the CDL gives them, in this order
CARRIED = ("m", "w", "l", "mult", "nf", "sa", "sb", "sd")
DROPPED = ("topography", "area", "perim")
REQUIRED = ("w", "l")
# every value is a plain number, because a unit suffix would be read in metres before the models' scale; these
# are counts
WHOLE = ("m", "mult", "nf")
PLAIN_NUMBER = re.compile(r"^(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class CdlError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    # drain, gate, source and bulk
    nets: tuple
    model: str
    params: tuple  # (name, value) in the CDL's order, dropped ones left out

    @property
    def subckt(self) -> str:
        """The sky130_fd_pr subcircuit whose bins hold the device's width."""
        width = float(dict(self.params)["w"])
        for least, name in MODELS[self.model]:
            if width >= least:
                return name
        raise CdlError(f"device {self.name}: {self.model} W={width:g} µm is under every bin of the models "
                       f"({', '.join(f'{name} from {least:g} µm' for least, name in MODELS[self.model])})")

    def card(self) -> str:
        given = dict(self.params)
        values = " ".join(f"{name}={given[name]}" for name in CARRIED if name in given)
        return f"X{self.name} {' '.join(self.nets)} {self.subckt} {values}"


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    def text(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.card() for device in self.devices]
        lines.append(".ends")
        return "\n".join(lines)


@lru_cache(maxsize=None)
def cdl_blocks(path: Path) -> dict:
    """Each subcircuit's cards, continuation lines joined, by name; the file's structure is checked whole."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"CDL netlist missing: {path}")
    blocks, current, cards = {}, None, []
    lines = path.read_text().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if line.startswith("+"):
            if current is None or not cards:
                raise CdlError(f"{path}:{number}: a continuation line outside a card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{path}:{number}: subcircuit {current} has no .ENDS before the next .SUBCKT")
            if len(fields) < 2:
                raise CdlError(f"{path}:{number}: a .SUBCKT with no name")
            current, cards = fields[1], [(number, line)]
        elif keyword == ".ENDS":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS outside a subcircuit")
            if len(fields) > 1 and fields[1] != current:
                raise CdlError(f"{path}:{number}: subcircuit {current} ends as {fields[1]}")
            if current in blocks:
                raise CdlError(f"{path}:{number}: subcircuit {current} is given twice")
            blocks[current] = tuple(cards)
            current, cards = None, []
        elif current is None:
            raise CdlError(f"{path}:{number}: a card outside a subcircuit: {raw!r}")
        else:
            cards.append((number, line))
    if current is not None:
        raise CdlError(f"{path}: subcircuit {current} has no .ENDS")
    return blocks


def parse_device(cell: str, number: int, card: str, source: str) -> Device:
    where = f"{source}:{number}: subcircuit {cell}"
    fields = card.split()
    if not fields[0].upper().startswith("M"):
        raise CdlError(f"{where}: {fields[0]} is not a transistor (M card), and only transistors are converted")
    if len(fields) < 6:
        raise CdlError(f"{where}: device {fields[0]} has not four nets and a model: {card!r}")
    name, nets, model = fields[0][1:], tuple(fields[1:5]), fields[5]
    if model not in MODELS:
        raise CdlError(f"{where}: device {fields[0]} names model {model}; known: {', '.join(MODELS)}")
    params = []
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise CdlError(f"{where}: device {fields[0]}: {field!r} is not a parameter as name=value")
        if key in DROPPED:
            continue
        if key not in CARRIED:
            raise CdlError(f"{where}: device {fields[0]}: parameter {key} is neither carried ({', '.join(CARRIED)}) "
                           f"nor dropped ({', '.join(DROPPED)})")
        if key in dict(params):
            raise CdlError(f"{where}: device {fields[0]}: parameter {key} is given twice")
        if not PLAIN_NUMBER.match(value) or float(value) <= 0 and key not in ("sa", "sb", "sd"):
            raise CdlError(f"{where}: device {fields[0]}: {key}={value} is not a plain positive number")
        if key in WHOLE and float(value) != int(float(value)):
            raise CdlError(f"{where}: device {fields[0]}: {key}={value} is not a whole number")
        params.append((key, value))
    missing = [key for key in REQUIRED if key not in dict(params)]
    if missing:
        raise CdlError(f"{where}: device {fields[0]} gives no {', '.join(missing)}")
    device = Device(name, nets, model, tuple(params))
    try:
        device.subckt
    except CdlError as error:
        raise CdlError(f"{where}: {error}") from None
    return device


def read_subckt(path: Path, cell: str) -> Subckt:
    """One subcircuit of the CDL, every device checked; a missing or malformed one fails with its name."""
    blocks = cdl_blocks(Path(path))
    if cell not in blocks:
        raise CdlError(f"no subcircuit {cell} in {path}")
    (_, header), *cards = blocks[cell]
    ports = tuple(header.split()[2:])
    if not ports:
        raise CdlError(f"{path}: subcircuit {cell} has no ports")
    devices = tuple(parse_device(cell, number, card, str(path)) for number, card in cards)
    if not devices:
        raise CdlError(f"{path}: subcircuit {cell} has no device")
    names = [device.name for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CdlError(f"{path}: subcircuit {cell} gives device {', '.join(twice)} twice")
    return Subckt(cell, ports, devices)


def convert(path: Path, cells: list[str], source: str) -> str:
    """The subcircuits of cells (full names) as ngspice X cards, in the given order, under a header naming source."""
    body = "\n\n".join(read_subckt(path, cell).text() for cell in cells)
    return (f"* {', '.join(cell.split('__')[-1] for cell in cells)} of {source}, converted to X cards of the "
            f"sky130_fd_pr models by odring.cdl; W, L, sa, sb and sd in microns under the models' scale of 1u\n\n"
            f"{body}\n")
