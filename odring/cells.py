"""The cells we characterise, with their arcs and the states that hold each arc open."""

from dataclasses import dataclass, field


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
}


def get_cell(name: str) -> Cell:
    short = name.split("__")[-1]
    if short not in CELLS:
        raise KeyError(f"no cell description for {name}")
    return CELLS[short]
