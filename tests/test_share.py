import json

import pytest

from conftest import CASES
from odring.share import ShareError, check_share, grid_items, worst


def report():
    return json.loads((CASES / "share_report.json").read_text())


def test_grid_items_only_and_nearest_side_state():
    items = {item["name"].split("/", 2)[2]: item for item in grid_items(report())}
    assert set(items) == {"delay/D-Q/rise", "slew/D-Q/rise"}
    # 100.49 against 100 is +0.49%, 49.745 against the nearer 50 is -0.51%
    assert items["delay/D-Q/rise"]["error_pct"] == pytest.approx(0.49)
    assert items["slew/D-Q/rise"]["error_pct"] == pytest.approx(-0.51)


def test_worst_in_both_orders():
    items = grid_items(report())
    assert worst(items)["name"].endswith("slew/D-Q/rise")
    assert worst(list(reversed(items)))["name"].endswith("slew/D-Q/rise")


def test_limit_and_open_list(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report()))
    key = "odring:bench_share:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/slew/D-Q/rise"
    assert check_share(path, {}) == 1
    assert check_share(path, {key: "0.51% over"}) == 0
    stale = "odring:bench_share:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/delay/D-Q/rise"
    assert check_share(path, {key: "over", stale: "over"}) == 1
    assert "no longer misses" in capsys.readouterr().out
    assert check_share(path, {key: "over", "odring:cell:dfrtp_2": "not built"}) == 0
    # a row of a cell that this report does not hold is another build's to clear
    other = "odring:bench_share:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/slew/B-Y/fall"
    assert check_share(path, {key: "over", other: "over"}) == 0


def test_missing_or_garbled_report_fails(tmp_path):
    assert check_share(tmp_path / "none.json", {}) == 1
    with pytest.raises(ShareError):
        grid_items({"checks": {}})
    broken = report()
    del broken["checks"]["arcs"]["items"][1]["ngspice_ps"]
    with pytest.raises(ShareError):
        grid_items(broken)
