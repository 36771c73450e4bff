import pytest

from conftest import CASES
from odring.histogram import (EDGES_PS, HistogramError, bin_counts, bin_labels, classes, family, library_cells,
                              missing_classes, read_reference, write_histograms)


def test_classes_and_errors_of_a_small_table():
    grouped = classes(read_reference(CASES / "histogram_reference.csv"))
    # 80/100, 95/100 and 130/100 for the delay; 50/40 for the transition; 60/100 for the clock gate
    assert grouped["latch x1 D-Q combinational delay"] == pytest.approx([-20.0, -5.0, 30.0])
    assert grouped["latch x1 D-Q combinational transition"] == pytest.approx([25.0])
    assert grouped["clock gate x1 CLK-GCLK combinational delay"] == pytest.approx([-40.0])


def test_family_keeps_the_output_strength():
    assert family("sky130_fd_sc_hd__sdlclkp_4") == "clock gate x4"
    assert family("sky130_fd_sc_hd__dlclkp_1") == "clock gate x1"
    assert family("sky130_fd_sc_hd__dlxtn_2") == "latch x2"
    assert family("sky130_fd_sc_hd__dfrtp_2") == "flip-flop x2"
    assert family("sky130_fd_sc_hd__nand2_1") == "nand x1" and family("sky130_fd_sc_hd__xor2_1") == "xor x1"
    assert family("sky130_fd_sc_hd__inv_1") == "inverter x1" and family("sky130_fd_sc_hd__nor2_1") == "nor x1"
    assert family("sky130_fd_sc_hd__buf_1") == "buffer x1"
    with pytest.raises(HistogramError, match="no arc class"):
        family("sky130_fd_sc_hd__mux2_1")


def test_bin_edges_belong_to_the_upper_bin():
    labels = bin_labels()
    counts = dict(zip(labels, bin_counts([-5.01, -5.0, -0.01, 0.0, 60.0, -61.0])))
    assert counts["-10 to -5"] == 1
    assert counts["-5 to 0"] == 2
    assert counts["0 to 5"] == 1
    assert counts[">= 60"] == 1 and counts["< -60"] == 1


def test_report_medians_of_a_small_table(tmp_path):
    text = write_histograms(CASES / "histogram_reference.csv", tmp_path / "h.md", "plain", "tt_025C_1v80", "a test")
    # median of |-20|, |-5|, |30| is 20, median of the signed errors is -5
    assert "| latch x1 D-Q combinational delay | 3 | 20.0% | -5.0% | -20.0% | +30.0% |" in text


def test_garbled_or_missing_reference_fails(tmp_path):
    with pytest.raises(HistogramError):
        read_reference(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,D-Q,combinational,cell_rise,0 0,abc,100\n")
    with pytest.raises(HistogramError, match="unreadable"):
        read_reference(bad)
    bad.write_text("cell,arc\nx,D-Q\n")
    with pytest.raises(HistogramError, match="columns"):
        read_reference(bad)
    bad.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,D-Q,combinational,cell_rise,0 0,10,0\n")
    with pytest.raises(HistogramError, match="positive"):
        read_reference(bad)


def test_constraints_are_compared_in_ps_in_their_own_classes(tmp_path):
    rows = read_reference(CASES / "histogram_reference.csv")
    # -182.7 against -183.5, 49 against -20 and 21.2 against 30: +0.8, +69 and -8.8 ps
    checks = classes(rows, constraints=True)
    assert checks == {"latch x1 GATE-D hold_falling rise_constraint": pytest.approx([0.8, 69.0, -8.8])}
    assert "latch x1 GATE-D hold_falling rise_constraint" not in classes(rows)
    text = write_histograms(CASES / "histogram_reference.csv", tmp_path / "h.md", "plain", "tt_025C_1v80", "a test")
    assert "| latch x1 GATE-D hold_falling rise_constraint | 3 | 8.8 ps | +0.8 ps | -8.8 ps | +69.0 ps |" in text
    labels = bin_labels(EDGES_PS)
    counts = dict(zip(labels, bin_counts([0.8, 69.0, -8.8], EDGES_PS)))
    assert counts["0 to 5"] == 1 and counts["50 to 100"] == 1 and counts["-10 to -5"] == 1


def test_a_garbled_constraint_fails(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                   "sky130_fd_sc_hd__dlxtp_1,GATE-D,hold_falling,rise_constraint,0 0,nan,-20\n")
    with pytest.raises(HistogramError, match="finite"):
        read_reference(bad)


def test_every_class_of_the_library_cells_must_hold_entries(tmp_path):
    reference = CASES / "histogram_reference.csv"
    cells = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"]
    # the small table holds the latch's D to Q and the clock gate's delay only
    with pytest.raises(HistogramError) as caught:
        write_histograms(reference, tmp_path / "h.md", "extracted", "tt_025C_1v80", "a test", cells)
    message = str(caught.value)
    for name in ("latch x1 GATE-Q rising_edge delay", "latch x1 GATE-Q rising_edge transition",
                 "clock gate x1 CLK-GCLK combinational transition"):
        assert name in message
    assert "latch x1 D-Q combinational delay" not in message
    assert "clock gate x1 CLK-GCLK combinational delay," not in message
    assert not (tmp_path / "h.md").exists()

    whole = tmp_path / "whole.csv"
    lines = reference.read_text().splitlines()
    lines += ["sky130_fd_sc_hd__dlxtp_1,GATE-Q,rising_edge,cell_rise,0 0,90,100",
              "sky130_fd_sc_hd__dlxtp_1,GATE-Q,rising_edge,fall_transition,0 0,40,40",
              "sky130_fd_sc_hd__dlclkp_1,CLK-GCLK,combinational,rise_transition,0 0,20,25"]
    whole.write_text("\n".join(lines) + "\n")
    text = write_histograms(whole, tmp_path / "h.md", "extracted", "tt_025C_1v80", "a test", cells)
    assert "| latch x1 GATE-Q rising_edge transition | 1 | 0.0% | +0.0% | +0.0% | +0.0% |" in text
    # 20 against 25 is -20%, on the lower edge of the bin -20 to -10, which takes it
    assert "| clock gate x1 CLK-GCLK combinational transition | 1 | 20.0% | -20.0% | -20.0% | -20.0% |" in text
    header = next(line for line in text.splitlines() if line.startswith("| bin |"))
    column = [name.strip() for name in header.split("|")].index("clock gate x1 CLK-GCLK combinational transition")
    rows = {line.split("|")[1].strip(): line.split("|")[column].strip() for line in text.splitlines()
            if line.startswith("| ") and " to " in line.split("|")[1]}
    assert rows["-20 to -10"] == "1" and rows.get("-30 to -20", "0") == "0"


def test_a_class_with_a_when_counts_for_its_arc():
    grouped = {"xor x1 A-X@!B combinational delay": [1.0], "xor x1 A-X@!B combinational transition": [1.0],
               "xor x1 B-X@A combinational delay": [1.0], "xor x1 B-X@A combinational transition": [1.0]}
    assert missing_classes(grouped, ["sky130_fd_sc_hd__xor2_1"]) == []
    del grouped["xor x1 B-X@A combinational transition"]
    assert missing_classes(grouped, ["sky130_fd_sc_hd__xor2_1"]) == ["xor x1 B-X combinational transition"]


def test_library_cells_of_a_configuration(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('kind = "models"\n[library]\ncells = ["sky130_fd_sc_hd__dlxtp_1"]\n')
    assert library_cells(config) == ["sky130_fd_sc_hd__dlxtp_1"]
    config.write_text('kind = "models"\n')
    with pytest.raises(HistogramError, match="no \\[library\\] cells"):
        library_cells(config)
    config.write_text('[library\n')
    with pytest.raises(HistogramError):
        library_cells(config)
    with pytest.raises(HistogramError, match="missing"):
        library_cells(tmp_path / "none.toml")
