"""The cells we characterise, with their arcs and the states that hold each arc open."""

from dataclasses import dataclass, field, replace


def arc_key(cell: str, related_pin: str, pin: str, sense: str = "") -> str:
    """dlxtp_1/GATE->Q, or xor2_1/A->X/negative_unate where a cell has two arcs on the same pins."""
    key = f"{cell.split('__')[-1]}/{related_pin}->{pin}"
    return f"{key}/{sense}" if sense else key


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
    # set by the cell that holds the arc, with the sense as a variant where two arcs share their pins
    cell: str = ""
    variant: str = ""

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def key(self) -> str:
        """The arc's name in left-out lists, Liberty comments and the open list (dlxtp_1/GATE->Q)."""
        if not self.cell:
            raise ValueError(f"arc {self.name} belongs to no cell")
        return arc_key(self.cell, self.related_pin, self.pin, self.variant)

    @property
    def identity(self) -> tuple[str, str, str]:
        return identity(self)

    @property
    def is_edge(self) -> bool:
        return self.timing_type in ("rising_edge", "falling_edge")


@dataclass(frozen=True)
class ConstraintArc:
    """A setup, hold or pulse width check of pin against related_pin, with the tables it writes."""
    pin: str
    related_pin: str
    timing_type: str
    # rise_constraint and fall_constraint, named by the constrained pin's edge (the pulse's first edge)
    tables: tuple
    cell: str = ""

    @property
    def key(self) -> str:
        """dlxtp_1/D/hold_falling, dlxtp_1/GATE/min_pulse_width"""
        if not self.cell:
            raise ValueError(f"constraint {self.pin} {self.timing_type} belongs to no cell")
        return f"{self.cell.split('__')[-1]}/{self.pin}/{self.timing_type}"

    @property
    def is_pulse(self) -> bool:
        return self.timing_type == "min_pulse_width"


def identity(arc) -> tuple[str, str, str]:
    """What tells two arcs of one cell apart, for a description or a model of an arc."""
    return arc.related_pin, arc.pin, arc.timing_sense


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
    # Liberty function of a combinational output
    function: str = ""
    # inputs held at these levels wherever nothing else sets them (an asynchronous clear kept off)
    inactive: dict = field(default_factory=dict)
    # Liberty clear of a flip-flop
    clear: str = ""
    constraints: tuple = ()

    def __post_init__(self):
        # the dataclass is frozen, so each arc learns its cell here, once
        pairs = [(arc.related_pin, arc.pin) for arc in self.arcs]
        shared = {pair for pair in pairs if pairs.count(pair) > 1}
        arcs = tuple(replace(arc, cell=self.name,
                             variant=arc.timing_sense if (arc.related_pin, arc.pin) in shared else "")
                     for arc in self.arcs)
        if len({arc.identity for arc in arcs}) != len(arcs):
            raise ValueError(f"{self.name}: two arcs share their pins and sense")
        object.__setattr__(self, "arcs", arcs)
        checks = tuple(replace(check, cell=self.name) for check in self.constraints)
        if len({check.key for check in checks}) != len(checks):
            raise ValueError(f"{self.name}: two constraints share their pin and type")
        object.__setattr__(self, "constraints", checks)

    @property
    def has_loop(self) -> bool:
        return self.loop_input is not None

    @property
    def loop_arc(self) -> DelayArc:
        """The arc that the rings measure."""
        if not self.has_loop:
            raise ValueError(f"{self.name} does not sit in a ring")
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
        constraints=(
            ConstraintArc("D", "GATE", "setup_falling", ("rise_constraint", "fall_constraint")),
            ConstraintArc("D", "GATE", "hold_falling", ("rise_constraint", "fall_constraint")),
            ConstraintArc("GATE", "GATE", "min_pulse_width", ("rise_constraint",)),
        ),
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
        constraints=(
            ConstraintArc("D", "GATE_N", "setup_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("D", "GATE_N", "hold_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("GATE_N", "GATE_N", "min_pulse_width", ("fall_constraint",)),
        ),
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
        constraints=(
            ConstraintArc("GATE", "CLK", "setup_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("GATE", "CLK", "hold_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("CLK", "CLK", "min_pulse_width", ("fall_constraint",)),
        ),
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
        constraints=(
            ConstraintArc("GATE", "CLK", "setup_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("GATE", "CLK", "hold_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("CLK", "CLK", "min_pulse_width", ("fall_constraint",)),
        ),
    ),
    "dfrtp_2": Cell(
        name="dfrtp_2",
        inputs=("CLK", "D", "RESET_B"),
        output="Q",
        arcs=(
            DelayArc("CLK", "Q", "rising_edge", "non_unate", side={"RESET_B": "vdd"}, data_pin="D"),
        ),
        kind="flip_flop",
        drive=2,
        inactive={"RESET_B": "vdd"},
        clear="!RESET_B",
        constraints=(
            ConstraintArc("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint")),
            ConstraintArc("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint")),
        ),
    ),
    "inv_1": Cell(
        name="inv_1",
        inputs=("A",),
        output="Y",
        arcs=(DelayArc("A", "Y", "combinational", "negative_unate"),),
        kind="combinational",
        function="(!A)",
    ),
    # the buffer that ABC's reader needs before it maps on a library
    "buf_1": Cell(
        name="buf_1",
        inputs=("A",),
        output="X",
        arcs=(DelayArc("A", "X", "combinational", "positive_unate"),),
        kind="combinational",
        function="(A)",
    ),
    "nand2_1": Cell(
        name="nand2_1",
        inputs=("A", "B"),
        output="Y",
        arcs=(
            DelayArc("A", "Y", "combinational", "negative_unate", side={"B": "vdd"}),
            DelayArc("B", "Y", "combinational", "negative_unate", side={"A": "vdd"}),
        ),
        kind="combinational",
        function="(!A) | (!B)",
    ),
    "nor2_1": Cell(
        name="nor2_1",
        inputs=("A", "B"),
        output="Y",
        arcs=(
            DelayArc("A", "Y", "combinational", "negative_unate", side={"B": "0"}),
            DelayArc("B", "Y", "combinational", "negative_unate", side={"A": "0"}),
        ),
        kind="combinational",
        function="(!A&!B)",
    ),
    # each input is positive unate with the other low and negative unate with it high
    "xor2_1": Cell(
        name="xor2_1",
        inputs=("A", "B"),
        output="X",
        arcs=(
            DelayArc("A", "X", "combinational", "positive_unate", side={"B": "0"}),
            DelayArc("A", "X", "combinational", "negative_unate", side={"B": "vdd"}),
            DelayArc("B", "X", "combinational", "positive_unate", side={"A": "0"}),
            DelayArc("B", "X", "combinational", "negative_unate", side={"A": "vdd"}),
        ),
        kind="combinational",
        function="(A&!B) | (!A&B)",
    ),
}


def get_cell(name: str) -> Cell:
    short = name.split("__")[-1]
    if short not in CELLS:
        raise ValueError(f"unknown cell {name!r}; known cells: {', '.join(CELLS)}")
    return CELLS[short]
