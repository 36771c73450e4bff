"""Characterised data of one cell at one use case, in Liberty units (ns, pF)."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    # values[i][j] at index_1[i] (input transition) and index_2[j] (load)
    values: list[list[float]]


@dataclass
class ArcModel:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table] = field(default_factory=dict)
    inserted: dict[str, list[float]] = field(default_factory=dict)


@dataclass
class CellModel:
    cell: str
    use_case: str
    view: str
    arcs: list[ArcModel] = field(default_factory=list)
    # pin: {"rise": pF, "fall": pF}
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path: Path) -> "CellModel":
        data = json.loads(Path(path).read_text())
        arcs = []
        for arc in data.pop("arcs"):
            tables = {name: Table(**table) for name, table in arc.pop("tables").items()}
            arcs.append(ArcModel(tables=tables, **arc))
        return cls(arcs=arcs, **data)
