"""The open list, signoff/pending: one row a line, a key and a plain reason."""

import re
from pathlib import Path

# accuracy gates never stand on the list
ACCURACY_KEYS = (
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^odring:(unseen|timed_path|kit_median)(:|$)"),
)
KEY = re.compile(r"^[\w*.-]+(:[^\s]+)*$")


class PendingError(ValueError):
    pass


def parse_pending(text: str, source: str = "signoff/pending") -> dict[str, str]:
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not KEY.match(fields[0]) or ":" not in fields[0]:
            raise PendingError(f"{source}:{number}: not a row of a key and a reason: {line!r}")
        if fields[0] in rows:
            raise PendingError(f"{source}:{number}: {fields[0]} is listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def read_pending(path: Path) -> dict[str, str]:
    if not Path(path).is_file():
        raise PendingError(f"{path} is missing")
    return parse_pending(Path(path).read_text(), str(path))


def own_rows(rows: dict[str, str]) -> dict[str, str]:
    return {key: reason for key, reason in rows.items() if key.startswith("odring:")}


def open_list_problems(expected: set, rows: dict, prefixes: tuple) -> list[str]:
    """Every miss stands on the open list, and no own row of these kinds outlives its miss."""
    listed = {key for key in rows if key.startswith(prefixes)}
    problems = [f"{key} is not on the open list" for key in sorted(expected - listed)]
    problems += [f"the open list holds {key}, which no longer misses" for key in sorted(listed - expected)]
    return problems


def rows_of_cells(rows: dict, tag: str, ringed: list, tabled: list) -> dict:
    """The rows that a run of these cells can judge: a stage 5 row of a cell it rings and a left-out row of a cell
    whose tables it makes, with every row of another kind or tag; a sample of some cells neither expects nor clears
    the rows of the others."""
    def kept(key: str) -> bool:
        if key.startswith(f"{tag}stage5:"):
            return key.removeprefix(f"{tag}stage5:") in ringed
        if key.startswith(f"{tag}left_out:"):
            return key.removeprefix(f"{tag}left_out:").split("/")[0] in tabled
        return True
    return {key: reason for key, reason in rows.items() if kept(key)}


def rows_text(rows: dict[str, str], source: str) -> str:
    """Rows in the open list's own form, each reason naming the run that gave it. A key or reason that would not
    read back as the same row fails."""
    shown = {key: f"{reason.strip()} ({source})" for key, reason in rows.items()}
    text = "".join(f"{key}  {shown[key]}\n" for key in sorted(shown))
    bad = [key for key, reason in rows.items() if not reason.strip() or "\n" in reason]
    if bad or parse_pending(text, source) != shown:
        raise PendingError(f"{source}: not rows of a key and a one-line reason: {sorted(bad) or sorted(rows)}")
    return text


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    return [key for key in rows if any(pattern.match(key) for pattern in ACCURACY_KEYS)]


def check_pending(path: Path) -> int:
    """Print the list; fail when an accuracy gate stands on it or a row is garbled."""
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"FAIL {error}")
        return 1
    print(f"{path}: {len(rows)} open rows")
    for key, reason in rows.items():
        print(f"  {key}  {reason}")
    gates = accuracy_rows(rows)
    for key in gates:
        print(f"FAIL {key} is an accuracy gate, which never stands on the open list")
    return 1 if gates else 0
