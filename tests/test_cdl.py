"""The CDL converter: every converted cell against the kit's CDL, read here on its own, and each input it refuses."""

import gzip
import re

import pytest

from odring.cdl import CdlError, cdl_blocks, convert, read_subckt
from odring.config import Config
from odring.kit import KitError, folder_name, kit_of_library, open_kit, read_kit_text
from odring.views import BENCH_CELLS, report_prefix, view_kit

from conftest import CASES, ROOT

CELLS = Config.load(ROOT / "configs" / "hdll.toml").cells
TEST_CDL = CASES / "cdl" / "cells.cdl"
DROPPED = {"topography", "area", "perim"}
# the sky130_fd_pr subcircuit of each CDL model, and the special nfet that takes the narrow n devices
NAMES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}


@pytest.fixture(scope="module")
def hdll():
    return open_kit("sky130hdll")


def cdl_devices(path, cell: str) -> tuple[list[str], dict]:
    """Ports and M cards of one subcircuit, read from the text with no help from odring.cdl."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"^\.SUBCKT %s (.*?)$(.*?)^\.ENDS" % re.escape(cell), text, re.M | re.S)
    assert found, cell
    devices = {}
    for line in found.group(2).splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            devices[fields[0][1:]] = (fields[1:5], fields[5], dict(field.split("=") for field in fields[6:]))
    return found.group(1).split(), devices


def spice_devices(text: str, cell: str) -> tuple[list[str], dict]:
    found = re.search(r"^\.subckt %s (.*?)$(.*?)^\.ends$" % re.escape(cell), text, re.M | re.S)
    assert found, cell
    devices = {}
    for line in found.group(2).strip().splitlines():
        fields = line.split()
        assert fields[0].startswith("X"), line
        devices[fields[0][1:]] = (fields[1:5], fields[5], dict(field.split("=") for field in fields[6:]))
    return found.group(1).split(), devices


def test_every_converted_cell_carries_the_cdl_port_order_and_every_device_parameter(hdll, tmp_path):
    converted = view_kit(hdll, "plain", CELLS, tmp_path, 1)
    text = converted.cell_netlist.read_text()
    names = sorted(set(CELLS) | set(BENCH_CELLS))
    assert len(re.findall(r"^\.subckt ", text, re.M)) == len(names)
    multiplied = 0
    for name in names:
        full = hdll.full_name(name)
        ports, devices = cdl_devices(hdll.kit_netlist, full)
        got_ports, got = spice_devices(text, full)
        assert got_ports == ports, full
        assert set(got) == set(devices), full
        for device, (nets, model, params) in devices.items():
            got_nets, subckt, got_params = got[device]
            assert got_nets == nets, (full, device)
            width = float(params["w"])
            assert subckt == (NAMES[model] if model == "pfet_01v8_hvt" or width >= 0.42
                              else "sky130_fd_pr__special_nfet_01v8"), (full, device)
            assert got_params == {key: value for key, value in params.items() if key not in DROPPED}, (full, device)
            assert {"m", "mult", "sa", "sb", "sd"} <= set(got_params)
            multiplied += int(params["m"]) > 1
    # sdlclkp_4's output stage is drawn with m=4 and kept so
    assert multiplied
    _, gate = spice_devices(text, "sky130_fd_sc_hdll__sdlclkp_4")
    assert gate["I660"][2]["m"] == "4" and gate["I660"][2]["mult"] == "1"


def test_a_device_with_fingers_and_parallel_devices_are_carried_as_drawn():
    text = convert(TEST_CDL, ["sky130_fd_sc_hdll__fingers", "sky130_fd_sc_hdll__parallel"], "cells.cdl")
    _, fingers = spice_devices(text, "sky130_fd_sc_hdll__fingers")
    assert fingers["MIN1"] == (["Y", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8",
                               {"m": "1", "w": "1.3", "l": "0.15", "mult": "1", "nf": "2", "sa": "0.265",
                                "sb": "0.265", "sd": "0.28"})
    assert fingers["MIP1"][2]["nf"] == "2" and fingers["MIP1"][2]["w"] == "2.0"
    _, parallel = spice_devices(text, "sky130_fd_sc_hdll__parallel")
    assert sorted(parallel) == ["MIN1", "MIN2", "MIP1"] and parallel["MIP1"][2]["m"] == "2"
    assert "topography" not in text and "area" not in text and "perim" not in text


@pytest.mark.parametrize("cell, message", [
    ("missing", "no subcircuit sky130_fd_sc_hdll__missing in"),
    ("diode", "subcircuit sky130_fd_sc_hdll__diode: dI7 is not a transistor"),
    ("unit", "subcircuit sky130_fd_sc_hdll__unit: device MMIN1: w=0.65u is not a plain positive number"),
    ("nowidth", "subcircuit sky130_fd_sc_hdll__nowidth: device MMIN1 gives no w"),
    ("narrow", "subcircuit sky130_fd_sc_hdll__narrow: device MIN1: nfet_01v8 W=0.3 µm is under every bin"),
    ("unknown", "subcircuit sky130_fd_sc_hdll__unknown: device MMIN1: parameter ad is neither carried"),
    ("model", "subcircuit sky130_fd_sc_hdll__model: device MMIN1 names model nfet_g5v0d10v5"),
    ("fraction", "subcircuit sky130_fd_sc_hdll__fraction: device MMIN1: m=1.5 is not a whole number"),
    ("twice", "subcircuit sky130_fd_sc_hdll__twice: device MMIN1: parameter w is given twice"),
    ("nets", "subcircuit sky130_fd_sc_hdll__nets: device MMIN1 has not four nets and a model"),
])
def test_a_missing_or_malformed_subcircuit_fails_with_its_name(cell, message):
    with pytest.raises(CdlError, match=re.escape(message)):
        read_subckt(TEST_CDL, f"sky130_fd_sc_hdll__{cell}")


@pytest.mark.parametrize("text, message", [
    (".SUBCKT sky130_fd_sc_hdll__a A Y\nMMIN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\n", "sky130_fd_sc_hdll__a has no .ENDS"),
    (".SUBCKT sky130_fd_sc_hdll__a A Y\n.SUBCKT sky130_fd_sc_hdll__b A Y\n.ENDS\n",
     "sky130_fd_sc_hdll__a has no .ENDS before the next .SUBCKT"),
    (".SUBCKT sky130_fd_sc_hdll__a A Y\n.ENDS sky130_fd_sc_hdll__b\n", "sky130_fd_sc_hdll__a ends as sky130_fd_sc_hdll__b"),
    ("+ w=1\n", "a continuation line outside a card"),
    ("MMIN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\n", "a card outside a subcircuit"),
    (".SUBCKT sky130_fd_sc_hdll__a A Y\n.ENDS\n.SUBCKT sky130_fd_sc_hdll__a A Y\n.ENDS\n",
     "sky130_fd_sc_hdll__a is given twice"),
])
def test_a_garbled_netlist_fails_where_it_is_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.cdl"
    path.write_text(text)
    with pytest.raises(CdlError, match=re.escape(message)):
        cdl_blocks(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CdlError, match="CDL netlist missing"):
        read_subckt(tmp_path / "none.cdl", "sky130_fd_sc_hdll__inv_1")


def test_a_kit_that_is_not_on_this_machine_fails_clearly():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; known: sky130hd, sky130hdll"):
        open_kit("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        folder_name("nokit", "plain")
    with pytest.raises(KitError, match="names no cell library of a kit"):
        kit_of_library("nokit__odring_plain_tt_025C_1v80")


def test_the_hdll_kit_has_no_twin_of_the_latch_and_the_clock_gate(hdll, tmp_path):
    for cell in ("dlxtp_1", "dlclkp_1"):
        with pytest.raises(CdlError, match=f"no subcircuit sky130_fd_sc_hdll__{cell} in"):
            view_kit(hdll, "plain", [cell], tmp_path, 1)


def test_the_hdll_kit_has_no_extracted_view_and_its_cdl_is_never_included_as_it_is(hdll, tmp_path):
    with pytest.raises(KitError, match="no layouts"):
        view_kit(hdll, "extracted", ["inv_1"], tmp_path, 1)
    with pytest.raises(KitError, match="converted to X cards first"):
        hdll.cell_netlist


def test_names_and_folders_of_each_kit():
    assert kit_of_library("sky130_fd_sc_hdll__odring_plain_tt_025C_1v80") == "sky130hdll"
    assert kit_of_library("sky130_fd_sc_hd__odring_extracted_tt_025C_1v80") == "sky130hd"
    assert [folder_name("sky130hd", view) for view in ("plain", "extracted")] == ["plain", "extracted"]
    assert folder_name("sky130hdll", "plain") == "hdll"
    assert report_prefix("hdll") == "odring:hdll:" and report_prefix("plain") == "odring:"


def test_the_hdll_liberty_reads_from_its_gzip_and_a_garbled_one_fails(hdll, tmp_path):
    assert "sky130_fd_sc_hdll__tt_025C_1v80" in read_kit_text(hdll.liberty("tt_025C_1v80"))[:200]
    garbled = tmp_path / "garbled.lib.gz"
    garbled.write_bytes(gzip.compress(b"library (x) {")[:12])
    with pytest.raises(KitError, match="does not read as gzipped text"):
        read_kit_text(garbled)
    with pytest.raises(KitError, match="kit file missing"):
        read_kit_text(tmp_path / "none.lib.gz")
