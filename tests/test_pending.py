import pytest

from odring.pending import (PendingError, accuracy_rows, check_pending, open_list_problems, own_rows, parse_pending,
                            rows_of_cells, rows_text)


def test_rows_and_own_rows():
    rows = parse_pending("hd_plain:faults  not all faults are built\nodring:cell:dlxtn_2  not built yet\n\n")
    assert rows["hd_plain:faults"] == "not all faults are built"
    assert list(own_rows(rows)) == ["odring:cell:dlxtn_2"]


def test_garbled_rows_fail():
    with pytest.raises(PendingError):
        parse_pending("odring:cell:dlxtn_2\n")
    with pytest.raises(PendingError):
        parse_pending("no_colon_key  a reason\n")
    with pytest.raises(PendingError, match="twice"):
        parse_pending("odring:a  one\nodring:a  two\n")


def test_accuracy_gates_are_found():
    rows = parse_pending("hd_plain:reference:tt_025C_1v80/plain  32%\nodring:unseen:dlxtp_1  6%\n"
                         "hd_plain:liberty:tt_100C_1v80/present  left out\nodring:timed_path:counter  12%\n")
    assert accuracy_rows(rows) == ["hd_plain:reference:tt_025C_1v80/plain", "odring:unseen:dlxtp_1",
                                   "odring:timed_path:counter"]


def test_check_fails_on_a_gate_and_on_a_missing_file(tmp_path, capsys):
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.write_text("odring:cell:dlxtn_2  not built yet\n")
    bad.write_text("hd_plain:reference  kit median 28%\n")
    assert check_pending(good) == 0
    assert check_pending(bad) == 1
    assert check_pending(tmp_path / "none") == 1
    assert "accuracy gate" in capsys.readouterr().out


def test_the_run_rows_read_back_as_the_open_list_holds_them():
    rows = {"odring:range_cut:tt_n40C_1v60:inv_1/A->Y": "written with cell_fall A transition to 0.651 of 1.5",
            "odring:corner_left_out:tt_125C_1v60:nor2_1": "left out of tt_125C_1v60 whole"}
    text = rows_text(rows, "odring run, configs/default.toml")
    assert text.splitlines()[0].startswith("odring:corner_left_out:tt_125C_1v60:nor2_1  left out")
    assert parse_pending(text) == {key: f"{reason} (odring run, configs/default.toml)" for key, reason in rows.items()}


def test_a_run_row_that_would_not_read_back_fails():
    for rows in ({"odring:range_cut:x": "two\nlines"}, {"odring:range_cut:x": " "}, {"odring range_cut": "reason"},
                 {"norow": "reason"}):
        with pytest.raises(PendingError):
            rows_text(rows, "odring run")


def test_a_sample_judges_only_the_rows_of_its_own_cells():
    rows = {"odring:hdll:stage5:dlxtn_2": "gap", "odring:hdll:stage5:sdlclkp_4": "gap",
            "odring:hdll:left_out:nor2_1/A->Y": "miss", "odring:hdll:left_out:inv_1": "miss",
            "odring:stage5:sdlclkp_4": "hd's own", "odring:hdll:twin:dlxtp_1": "no twin"}
    judged = rows_of_cells(rows, "odring:hdll:", ["dlxtn_2"], ["dlxtn_2", "inv_1"])
    assert sorted(judged) == ["odring:hdll:left_out:inv_1", "odring:hdll:stage5:dlxtn_2", "odring:hdll:twin:dlxtp_1",
                              "odring:stage5:sdlclkp_4"]
    # a row of a cell that the run rings still fails when the miss is gone, and one it does not ring is not judged
    prefixes = ("odring:hdll:stage5:", "odring:hdll:left_out:")
    assert open_list_problems({"odring:hdll:left_out:inv_1"}, judged, prefixes) == [
        "the open list holds odring:hdll:stage5:dlxtn_2, which no longer misses"]
    assert open_list_problems({"odring:hdll:stage5:dlxtn_2", "odring:hdll:left_out:inv_1"}, judged, prefixes) == []
    # the whole build rings both loop cells and judges both rows
    assert len(rows_of_cells(rows, "odring:hdll:", ["dlxtn_2", "sdlclkp_4"], ["nor2_1", "inv_1"])) == len(rows)
