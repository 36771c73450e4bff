"""The cells we characterise, with their arcs and the states that hold each arc open."""

from dataclasses import dataclass, field, replace


def arc_key(cell: str, related_pin: str, pin: str) -> str:
    return f"{cell.split('__')[-1]}/{related_pin}->{pin}"


@dataclass(frozen=True)
class DelayArc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    # side pins held during the arc, as "vdd" or "0"
    side: dict = field(default_factory=dict)
    # for an edge arc, the data pin that sets the new output value
    data_pin: str | None = None
    # set by the cell that holds the arc
    cell: str = ""

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def key(self) -> str:
        """The arc's name in left-out lists, Liberty comments and the open list (dlxtp_1/GATE->Q)."""
        if not self.cell:
            raise ValueError(f"arc {self.name} belongs to no cell")
        return arc_key(self.cell, self.related_pin, self.pin)

    @property
    def is_edge(self) -> bool:
        return self.timing_type in ("rising_edge", "falling_edge")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    arcs: tuple
    # loop arc: input and output of the structure under test, and its side pins
    loop_input: str | None = None
    loop_side: dict = field(default_factory=dict)
    kind: str = "latch"
    # output strength, x1 for the _1 cells
    drive: int = 1
    # clock gate scan enable, ORed with the enable ahead of the latch
    test_pin: str | None = None

    def __post_init__(self):
        # the dataclass is frozen, so each arc learns its cell here, once
        object.__setattr__(self, "arcs", tuple(replace(arc, cell=self.name) for arc in self.arcs))

    @property
    def loop_arc(self) -> DelayArc:
        """The arc that the rings measure."""
        for arc in self.arcs:
            if (arc.related_pin, arc.pin) == (self.loop_input, self.output):
                return arc
        raise ValueError(f"{self.name} has no arc from {self.loop_input} to {self.output} for the rings")


CELLS = {
    "dlxtp_1": Cell(
        name="dlxtp_1",
        inputs=("D", "GATE"),
        output="Q",
        arcs=(
            DelayArc("D", "Q", "combinational", "positive_unate", side={"GATE": "vdd"}),
            DelayArc("GATE", "Q", "rising_edge", "non_unate", data_pin="D"),
        ),
        loop_input="D",
        loop_side={"GATE": "vdd"},
        kind="latch",
    ),
    "dlxtn_2": Cell(
        name="dlxtn_2",
        inputs=("D", "GATE_N"),
        output="Q",
        arcs=(
            DelayArc("D", "Q", "combinational", "positive_unate", side={"GATE_N": "0"}),
            DelayArc("GATE_N", "Q", "falling_edge", "non_unate", data_pin="D"),
        ),
        loop_input="D",
        loop_side={"GATE_N": "0"},
        kind="latch",
        drive=2,
    ),
    "dlclkp_1": Cell(
        name="dlclkp_1",
        inputs=("CLK", "GATE"),
        output="GCLK",
        arcs=(
            DelayArc("CLK", "GCLK", "combinational", "positive_unate", side={"GATE": "vdd"}),
        ),
        loop_input="CLK",
        loop_side={"GATE": "vdd"},
        kind="clock_gate",
    ),
    "sdlclkp_4": Cell(
        name="sdlclkp_4",
        inputs=("CLK", "GATE", "SCE"),
        output="GCLK",
        arcs=(
            DelayArc("CLK", "GCLK", "combinational", "positive_unate", side={"GATE": "vdd", "SCE": "0"}),
        ),
        loop_input="CLK",
        loop_side={"GATE": "vdd", "SCE": "0"},
        kind="clock_gate",
        drive=4,
        test_pin="SCE",
    ),
}


def get_cell(name: str) -> Cell:
    short = name.split("__")[-1]
    if short not in CELLS:
        raise ValueError(f"unknown cell {name!r}; known cells: {', '.join(CELLS)}")
    return CELLS[short]
