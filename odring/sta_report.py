"""Timed paths from the report_checks text that sta/counter.tcl writes with OpenSTA 3.1.0."""

import re
from dataclasses import dataclass
from pathlib import Path

# data arrival time against the last pin row, and the summary rows against the path (ns)
TOLERANCE = 1e-5

SECTION = re.compile(r"ODRING PATH (\S+)")
FAILED = "ODRING FAIL"
HEADERS = {
    "Startpoint": ("startpoint", re.compile(r"Startpoint: (\S+) \(.+\)")),
    "Endpoint": ("endpoint", re.compile(r"Endpoint: (\S+) \(.+\)")),
    "Path Group": ("group", re.compile(r"Path Group: (\S+)")),
    "Path Type": ("kind", re.compile(r"Path Type: (max|min)")),
}
COLUMN_HEADER = re.compile(r"(Fanout) +(Cap) +(Slew) +(Delay) +(Time) +(Description)")
COLUMNS = ("Fanout", "Cap", "Slew", "Delay", "Time")
RULE = re.compile(r"-+")
FANOUT = re.compile(r"\d+")
NUMBER = re.compile(r"-?\d+\.\d+")
EDGES = {"^": "rise", "v": "fall"}
PORT_PIN = re.compile(r"(\S+) \((in|out)\)")
CELL_PIN = re.compile(r"(\S+/[^\s/]+) \((\S+)\)")

# labelled rows
CLOCK = re.compile(r"clock \S+ \((rise|fall) edge\)|clock network delay \((propagated|ideal)\)"
                   r"|clock source latency|clock reconvergence pessimism")
INPUT_DELAY = "input external delay"
CHECK = re.compile(r"library (setup|hold) time|output external delay")
ARRIVAL = "data arrival time"
REQUIRED = "data required time"
SLACK = re.compile(r"slack \((MET|VIOLATED)\)")


class StaReportError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    pin: str
    # None for a port
    cell: str | None
    # "in" or "out" for a port
    port: str | None
    edge: str
    fanout: int | None
    cap: float | None
    slew: float | None
    delay: float
    time: float

    @property
    def instance(self) -> str | None:
        return None if self.cell is None else self.pin.rsplit("/", 1)[0]

    @property
    def pin_name(self) -> str:
        return self.pin if self.cell is None else self.pin.rsplit("/", 1)[1]


@dataclass(frozen=True)
class TimedPath:
    name: str
    startpoint: str
    endpoint: str
    group: str
    kind: str
    steps: tuple[Step, ...]
    # (label, delay, time) rows ahead of the first pin row
    clock_rows: tuple[tuple[str, float, float], ...]
    arrival: float
    required: float
    slack: float
    met: bool
    # (label, delay, time) rows of the required part ahead of the data required time
    required_rows: tuple[tuple[str, float, float], ...] = ()

    @property
    def stages(self) -> list[tuple[Step, Step]]:
        """Cell arcs as (input row, output row) pairs, the launching register's CLK and Q first.

        An output row is told by its Fanout, which OpenSTA prints on driving pins only. The parser has
        checked that each one follows a row of its own instance.
        """
        return [(self.steps[index - 1], step) for index, step in enumerate(self.steps)
                if index and step.fanout is not None]


@dataclass(frozen=True)
class Columns:
    # where Fanout, Cap, Slew, Delay and Time end, numbers being right-aligned under them
    ends: tuple[int, ...]
    description: int


@dataclass(frozen=True)
class Row:
    fanout: int | None
    cap: float | None
    slew: float | None
    delay: float | None
    time: float | None
    edge: str | None
    description: str


def fault(where: str, what: str, line: str) -> StaReportError:
    return StaReportError(f"{where}: {what}: {line!r}")


def read_columns(line: str) -> Columns:
    match = COLUMN_HEADER.fullmatch(line)
    return Columns(tuple(match.end(index) for index in range(1, 6)), match.start(6))


def read_row(where: str, line: str, columns: Columns) -> Row:
    if len(line) <= columns.description:
        raise fault(where, "not a row of the path", line)

    values = []
    start = 0
    for column, end in zip(COLUMNS, columns.ends):
        field = line[start:end]
        token = field.strip()
        if not token:
            values.append(None)
        elif field[-1] == " " or " " in token or (start and field[0] != " "):
            raise fault(where, f"the {column} field is not one number under its header", line)
        elif not (FANOUT if column == "Fanout" else NUMBER).fullmatch(token):
            raise fault(where, f"the {column} field is not a number", line)
        else:
            values.append(int(token) if column == "Fanout" else float(token))
        start = end

    edge = line[start:columns.description].strip()
    description = line[columns.description:]
    if edge not in ("", *EDGES) or description != description.strip():
        raise fault(where, "not a row of the path", line)
    return Row(*values, EDGES.get(edge), description)


def pin_fields(where: str, line: str, row: Row) -> tuple[str, str | None, str | None]:
    """The pin, its cell and its port direction."""
    port = PORT_PIN.fullmatch(row.description)
    if port:
        return port[1], None, port[2]
    cell = CELL_PIN.fullmatch(row.description)
    if cell:
        return cell[1], cell[2], None
    raise fault(where, "not a pin with its cell or port direction", line)


def parse_section(name: str, start: int, lines: list[tuple[int, str]], source: str) -> TimedPath:
    headers = {}
    columns = None
    steps, clock_rows, required_rows = [], [], []
    arrival = required = slack = met = None
    part = "arrival"

    for number, line in lines:
        where = f"{source}:{number}"
        if not line.strip():
            continue
        if part == "done":
            raise fault(where, f"text after the slack of path {name}", line)

        # path header
        if columns is None:
            if COLUMN_HEADER.fullmatch(line):
                columns = read_columns(line)
                continue
            title = line.split(":", 1)[0]
            match = HEADERS[title][1].fullmatch(line) if title in HEADERS else None
            if not match:
                raise fault(where, "not a line of a path header", line)
            if HEADERS[title][0] in headers:
                raise fault(where, f"a second {title} line", line)
            headers[HEADERS[title][0]] = match[1]
            continue
        if RULE.fullmatch(line):
            continue

        row = read_row(where, line, columns)
        if row.time is None:
            raise fault(where, "a row without a Time", line)

        # pin rows
        if row.edge:
            pin, cell, port = pin_fields(where, line, row)
            if part == "required":
                if required is not None:
                    raise fault(where, "a pin row after the data required time", line)
                continue
            if row.delay is None:
                raise fault(where, "a pin row without a Delay", line)
            step = Step(pin, cell, port, row.edge, row.fanout, row.cap, row.slew, row.delay, row.time)
            if steps and step.fanout is not None and (step.instance is None or step.instance != steps[-1].instance):
                raise fault(where, "a driving pin that does not follow an input of its own cell", line)
            steps.append(step)
            continue

        # labelled rows
        label = row.description
        if (row.fanout, row.cap, row.slew) != (None, None, None):
            raise fault(where, "a labelled row with a Fanout, Cap or Slew", line)
        total = label in (ARRIVAL, REQUIRED) or SLACK.fullmatch(label) is not None
        if total != (row.delay is None):
            raise fault(where, "a Delay where none belongs" if total else "a labelled row without a Delay", line)

        if part == "arrival":
            if label == ARRIVAL:
                if not steps:
                    raise fault(where, f"path {name} has no pin rows", line)
                if abs(row.time - steps[-1].time) > TOLERANCE:
                    raise fault(where, f"not the last pin row's time {steps[-1].time:.5f}", line)
                arrival = row.time
                part = "required"
            elif not steps and (CLOCK.fullmatch(label) or label == INPUT_DELAY):
                clock_rows.append((label, row.delay, row.time))
            else:
                raise fault(where, "not a row of the data arrival part", line)
        elif label == REQUIRED:
            if required is None:
                required = row.time
            elif abs(row.time - required) > TOLERANCE:
                raise fault(where, f"not the data required time {required:.5f}", line)
        elif required is None and (CLOCK.fullmatch(label) or CHECK.fullmatch(label)):
            required_rows.append((label, row.delay, row.time))
        elif required is not None and label == ARRIVAL:
            # the summary shows the arrival subtracted, for hold as for setup
            if abs(row.time + arrival) > TOLERANCE:
                raise fault(where, f"not the data arrival time {arrival:.5f} subtracted", line)
        elif required is not None and SLACK.fullmatch(label):
            slack, met = row.time, label == "slack (MET)"
            part = "done"
        else:
            raise fault(where, "not a row of the data required part", line)

    # whole section
    where = f"{source}:{start}"
    for title, (key, _) in HEADERS.items():
        if key not in headers:
            raise StaReportError(f"{where}: path {name} has no {title} line")
    if columns is None:
        raise StaReportError(f"{where}: path {name} has no column header")
    if not steps:
        raise StaReportError(f"{where}: path {name} has no pin rows")
    if arrival is None:
        raise StaReportError(f"{where}: path {name} has no data arrival time")
    if slack is None:
        raise StaReportError(f"{where}: path {name} has no slack")
    return TimedPath(name, headers["startpoint"], headers["endpoint"], headers["group"], headers["kind"],
                     tuple(steps), tuple(clock_rows), arrival, required, slack, met, tuple(required_rows))


def parse_paths(text: str, source: str = "report") -> dict[str, TimedPath]:
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if FAILED in line:
            raise fault(f"{source}:{number}", "the STA script failed", line)
    if not text.strip():
        raise StaReportError(f"{source}: the report is empty")

    # split into sections
    sections = []
    for number, line in enumerate(lines, 1):
        match = SECTION.fullmatch(line)
        if match:
            sections.append((number, match[1], []))
        elif sections:
            sections[-1][2].append((number, line))
        elif line.strip():
            raise fault(f"{source}:{number}", "text before the first ODRING PATH line", line)

    paths = {}
    for start, name, section in sections:
        if name in paths:
            raise StaReportError(f"{source}:{start}: path {name} is reported twice")
        paths[name] = parse_section(name, start, section, source)
    return paths


def read_paths(path) -> dict[str, TimedPath]:
    if not Path(path).is_file():
        raise StaReportError(f"{path} is missing")
    return parse_paths(Path(path).read_text(), str(path))
