import pytest

from odring.kit import KitError
from odring.tables import TablesError, characterise_cell
from odring.views import BENCH_CELLS, report_prefix, view_kit


def test_the_plain_view_is_the_kit_itself(kit, tmp_path):
    assert view_kit(kit, "plain", ["dlxtp_1"], tmp_path, 1) is kit
    assert not (tmp_path / "plain").exists()


def test_the_extracted_view_places_every_cell_from_one_file(kit, tmp_path):
    extracted = view_kit(kit, "extracted", ["dlxtp_1"], tmp_path, 4)
    assert extracted.view == "extracted" and extracted.kit_netlist == kit.kit_netlist
    combined = extracted.cell_netlist
    assert combined.parent == tmp_path / "extracted" and combined.name.startswith("sky130_fd_sc_hd.")
    text = combined.read_text()
    for cell in ("dlxtp_1",) + BENCH_CELLS:
        assert text.count(f".subckt sky130_fd_sc_hd__{cell} ") == 1
        assert (tmp_path / "extracted" / f"sky130_fd_sc_hd__{cell}.spice").is_file()
    # the extracted latch carries junction areas, which the kit's netlist does not
    assert " ad=" in text

    # the same layouts give the same file, left in place for runs that read it
    inode = combined.stat().st_ino
    again = view_kit(kit, "extracted", ["dlxtp_1"], tmp_path, 4)
    assert again.cell_netlist == combined and combined.stat().st_ino == inode


def test_an_unknown_view_or_a_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(KitError, match="unknown view 'layout'"):
        kit.in_view("layout", kit.kit_netlist)
    with pytest.raises(KitError, match="missing"):
        kit.in_view("extracted", tmp_path / "none.spice")


def test_tables_of_one_view_refuse_a_kit_in_another(kit, thresholds):
    with pytest.raises(TablesError, match="extracted view need the kit in that view"):
        characterise_cell(kit, thresholds, "inv_1", 1.8, 25, "tt_025C_1v80", view="extracted")


def test_open_list_rows_of_each_view():
    assert report_prefix("plain") == "odring:" and report_prefix("extracted") == "odring:extracted:"
