"""A mapped gate-level netlist as Yosys writes it with write_verilog -noattr -noexpr."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)

    def cells(self) -> dict[str, int]:
        counts = {}
        for instance in self.instances.values():
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return dict(sorted(counts.items()))

    def sinks(self, net: str, outputs: dict) -> list[tuple[str, str]]:
        """Every (instance, pin) that net drives, and ("", port) for an output port, given each cell's outputs."""
        found = [(instance.name, pin) for instance in self.instances.values()
                 for pin, connected in instance.pins.items()
                 if connected == net and pin not in outputs[instance.cell]]
        found += [("", port) for port in self.outputs if port == net]
        return found


DECLARATION = re.compile(r"^(input|output|wire)\s+(\[\d+:\d+\]\s+)?([\w\\$\[\]]+)\s*;$")
INSTANCE = re.compile(r"^([\w\\$]+)\s+([\w\\$]+)\s*\($")
CONNECTION = re.compile(r"^\.(\w+)\(([^()]*)\),?$")
BUS = re.compile(r"^\[(\d+):(\d+)\]\s+$")


def bits(name: str, width: str | None) -> list[str]:
    if not width:
        return [name]
    high, low = (int(value) for value in BUS.match(width).groups())
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def parse_netlist(text: str, source: str = "netlist") -> Netlist:
    """One flat module of cell instances; an assign, a second module or any unknown line fails."""
    netlist, current, ended = None, None, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//") or line.startswith("/*") and line.endswith("*/"):
            continue
        where = f"{source}:{number}"
        if ended:
            raise NetlistError(f"{where}: text after endmodule: {raw!r}")
        if current is not None:
            connection = CONNECTION.match(line)
            if connection:
                pin, net = connection.groups()
                if not net.strip():
                    raise NetlistError(f"{where}: pin {pin} of {current[1]} is left open")
                current[2][pin] = net.strip()
                continue
            if line == ");":
                cell, name, pins = current
                if name in netlist.instances:
                    raise NetlistError(f"{where}: instance {name} is given twice")
                netlist.instances[name] = Instance(name, cell, pins)
                current = None
                continue
            raise NetlistError(f"{where}: not a pin connection: {raw!r}")
        if line.startswith("module "):
            if netlist is not None:
                raise NetlistError(f"{where}: a second module")
            found = re.match(r"^module\s+([\w\\$]+)\s*\(.*\);$", line)
            if not found:
                raise NetlistError(f"{where}: not a module header: {raw!r}")
            netlist = Netlist(found.group(1))
            continue
        if netlist is None:
            raise NetlistError(f"{where}: text before the module: {raw!r}")
        if line == "endmodule":
            if not netlist.instances:
                raise NetlistError(f"{source}: module {netlist.module} has no instance")
            ended = True
            continue
        declaration = DECLARATION.match(line)
        if declaration:
            kind, width, name = declaration.groups()
            if kind == "input":
                netlist.inputs += bits(name, width)
            elif kind == "output":
                netlist.outputs += bits(name, width)
            continue
        instance = INSTANCE.match(line)
        if instance:
            current = (instance.group(1), instance.group(2), {})
            continue
        raise NetlistError(f"{where}: not a declaration or an instance: {raw!r}")
    if not ended:
        raise NetlistError(f"{source}: no endmodule")
    return netlist


def read_netlist(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return parse_netlist(path.read_text(), str(path))
