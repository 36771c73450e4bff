import pytest

from conftest import CASES
from odring.sta_report import StaReportError, parse_paths, read_paths

COUNTER = CASES / "sta" / "counter_nominal.txt"
REGISTER = CASES / "sta" / "register_nominal.txt"


def test_both_reports_parse():
    for path in (COUNTER, REGISTER):
        paths = read_paths(path)
        assert list(paths) == ["longest", "shortest", "output"]
        assert all(timed.met and timed.group == "clk" for timed in paths.values())


def test_counter_longest_path_stages():
    path = read_paths(COUNTER)["longest"]
    assert (path.startpoint, path.endpoint, path.kind) == ("_14_", "_17_", "max")
    assert path.clock_rows[0] == ("clock clk (rise edge)", 0.0, 0.0)
    arcs = [(output.instance, start.pin_name, output.pin_name, output.edge) for start, output in path.stages]
    assert arcs == [("_14_", "CLK", "Q", "fall"), ("_09_", "A", "Y", "rise"), ("_10_", "B", "Y", "fall"),
                    ("_12_", "B", "X", "fall")]
    delays = [output.delay for _, output in path.stages]
    assert delays == [0.30655, 0.07768, 0.04143, 0.08817]
    assert path.arrival == 0.51383
    assert abs(sum(delays) - path.arrival) <= 1e-5
    assert path.stages[0][1].cell == "sky130_fd_sc_hd__dfrtp_2" and path.stages[0][1].fanout == 4


def test_shortest_path_is_a_hold_check():
    path = read_paths(COUNTER)["shortest"]
    assert path.kind == "min"
    assert ("library hold time", -0.02184, -0.02184) in path.required_rows
    assert (path.required, path.slack) == (-0.02184, 0.33318)


def test_output_path_ends_at_a_port():
    path = read_paths(COUNTER)["output"]
    last = path.steps[-1]
    assert path.endpoint == "q[0]"
    assert (last.pin, last.pin_name, last.instance, last.cell, last.port) == ("q[0]", "q[0]", None, None, "out")
    assert ("output external delay", 0.0, 20.0) in path.required_rows


def test_garbled_reports_fail(tmp_path):
    text = COUNTER.read_text()
    unknown = text.replace("(propagated)\n", "(propagated)\nWarning: 2 nets are not annotated\n", 1)
    with pytest.raises(StaReportError, match=r"counter:11: not a row of the path: 'Warning"):
        parse_paths(unknown, "counter")
    with pytest.raises(StaReportError, match="Delay field is not a number"):
        parse_paths(text.replace("0.30655    0.30655 v _14_/Q", "0.3o655    0.30655 v _14_/Q", 1))
    with pytest.raises(StaReportError):
        parse_paths(text.replace("   0.51383   data arrival time\n", "", 1))
    with pytest.raises(StaReportError, match="no data arrival time"):
        parse_paths(text.split("   0.51383   data arrival time\n")[0])
    with pytest.raises(StaReportError, match="twice"):
        parse_paths(text.replace("ODRING PATH shortest", "ODRING PATH longest"))
    for empty in ("", "\n\n"):
        with pytest.raises(StaReportError, match="empty"):
            parse_paths(empty)
    with pytest.raises(StaReportError, match="failed"):
        parse_paths(text + "ODRING FAIL limits\n")
    with pytest.raises(StaReportError, match="missing"):
        read_paths(tmp_path / "none.txt")
