import hashlib
import re
import shutil
import stat

import pytest

from conftest import CASES
from odring import extraction
from odring.extraction import (ExtractionError, compare_with_kit, extract_cell, extract_view, merge_fingers,
                               net_capacitance, read_subckt, tech_path)
from odring.kit import Kit

EXTRACTED = CASES / "extracted"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
INV2 = "sky130_fd_sc_hd__inv_2"


def kit_subckt(kit, cell):
    return read_subckt(kit.kit_netlist, kit.full_name(cell))


def pair(*devices):
    return read_subckt("\n".join([".subckt pair A B Y V", *devices, ".ends", ""]), "pair")


@pytest.fixture(scope="module")
def dlxtp_run(kit, tmp_path_factory):
    return extract_cell(kit, "dlxtp_1", tmp_path_factory.mktemp("extraction") / "dlxtp_1")


# netlist comparison

def test_extracted_netlist_agrees_with_the_kit(kit):
    assert compare_with_kit(read_subckt(EXTRACTED / "dlxtp_1.spice", DLXTP), kit_subckt(kit, "dlxtp_1")) == []


def test_changed_width_is_reported(kit):
    extracted = read_subckt(EXTRACTED / "dlxtp_1_width.spice", DLXTP)
    assert compare_with_kit(extracted, kit_subckt(kit, "dlxtp_1")) == [
        "sky130_fd_pr__nfet_01v8 W 0.55 L 0.15: 0 in the kit, 1 extracted",
        "sky130_fd_pr__nfet_01v8 W 0.65 L 0.15: 2 in the kit, 1 extracted"]


def test_missing_port_is_reported(kit):
    extracted = read_subckt(EXTRACTED / "dlxtp_1_port.spice", DLXTP)
    assert compare_with_kit(extracted, kit_subckt(kit, "dlxtp_1")) == ["ports missing from the extraction: Q"]


def test_port_order_is_reported(kit):
    extracted = read_subckt(EXTRACTED / "dlxtp_1.spice", DLXTP)
    extracted.ports = extracted.ports[1:] + extracted.ports[:1]
    assert compare_with_kit(extracted, kit_subckt(kit, "dlxtp_1")) == [
        "ports in the order GATE VGND VNB VPB VPWR Q D, the kit has D GATE VGND VNB VPB VPWR Q"]


def test_two_fingers_equal_one_device_of_their_width(kit):
    merged = read_subckt(EXTRACTED / "inv_2_merged.spice", INV2)
    fingers = read_subckt(EXTRACTED / "inv_2.spice", INV2)
    assert len(fingers.devices) == 4 and len(merged.devices) == 2
    assert compare_with_kit(fingers, merged) == []
    assert compare_with_kit(merged, kit_subckt(kit, "inv_2")) == []
    assert sorted((device.w, device.fingers) for device in merge_fingers(fingers)) == [(1.3, 2), (2.0, 2)]


def test_multiplier_counts_as_fingers():
    two = pair("X0 Y A V V nfet w=0.65 l=0.15", "X1 V A Y V nfet w=0.65 l=0.15")
    one = pair("X0 Y A V V nfet w=0.65 l=0.15 m=2")
    assert compare_with_kit(one, two) == []
    assert [device.fingers for device in merge_fingers(one)] == [2]


def test_devices_on_other_gates_stay_apart():
    apart = pair("X0 Y A V V nfet w=0.65 l=0.15", "X1 Y B V V nfet w=0.65 l=0.15")
    wide = pair("X0 Y A V V nfet w=1.3 l=0.15")
    assert compare_with_kit(apart, wide) == ["nfet W 0.65 L 0.15: 0 in the kit, 2 extracted",
                                             "nfet W 1.3 L 0.15: 1 in the kit, 0 extracted"]


@pytest.mark.parametrize("width, problems", [("0.4200004", 0), ("0.4200016", 2)])
def test_widths_agree_to_a_micro_micron(width, problems):
    kit = pair("X0 Y A V V nfet w=420000u l=150000u")
    assert len(compare_with_kit(pair(f"X0 Y A V V nfet w={width} l=0.15"), kit)) == problems


# reader

def test_values_in_both_scales():
    subckt = pair("X0 Y A V V nfet w=420000u l=1e+06u ad=0.0864 m=2", "X1 Y A V V nfet w=0.42 l=1",
                  "C0 A B 0.51763f", "C1 A Y 0")
    first, second = subckt.devices
    assert (first.w, first.l) == (pytest.approx(0.42), pytest.approx(1.0))
    assert (second.w, second.l) == (0.42, 1.0)
    assert first.parameters == {"ad": 0.0864, "m": 2.0}
    assert [capacitor.value for capacitor in subckt.capacitors] == [pytest.approx(0.51763e-15), 0.0]


def test_garbled_device_line_fails():
    with pytest.raises(ExtractionError, match=r"dlxtp_1_garbled\.spice line 10: expected drain, gate, source"):
        read_subckt(EXTRACTED / "dlxtp_1_garbled.spice", DLXTP)


@pytest.mark.parametrize("line, reason", [
    ("X0 Y A V V nfet w=0.42x l=0.15", "w '0.42x' is not a number with a known unit suffix"),
    ("X0 Y A V V nfet w=0.42", "X0 has no w or no l"),
    ("X0 Y A V V nfet w=0.42 l=", "garbled parameter 'l='"),
    ("X0 Y A V nfet w=0.42 l=0.15", "expected drain, gate, source, bulk and model"),
    ("C0 A 0.5f", "expected two nodes and a value"),
    ("C0 A B 0.5q", "'0.5q' is not a number"),
    ("R0 A B 100", "neither a transistor nor a capacitor"),
])
def test_garbled_lines_fail(line, reason):
    with pytest.raises(ExtractionError, match=re.escape(f"netlist text line 2: ") + ".*" + re.escape(reason)):
        pair(line)


def test_missing_subcircuit_fails():
    with pytest.raises(ExtractionError, match="no subcircuit sky130_fd_sc_hd__nokit"):
        read_subckt(EXTRACTED / "dlxtp_1.spice", "sky130_fd_sc_hd__nokit")
    with pytest.raises(ExtractionError, match="cannot read .*absent.spice"):
        read_subckt(EXTRACTED / "absent.spice", DLXTP)
    with pytest.raises(ExtractionError, match="subcircuit pair has no .ends"):
        read_subckt(".subckt pair A\nX0 A A A A nfet w=1 l=1\n", "pair")


def test_net_capacitance_takes_grounded_and_coupling():
    subckt = pair("C0 A B 1f", "C1 A V 2f", "C2 B V 4f")
    assert net_capacitance(subckt, "A") == pytest.approx(3e-15)
    assert net_capacitance(subckt, "Y") == 0.0


# Magic runs, each under a second

def test_extraction_matches_the_committed_case(kit, dlxtp_run):
    assert dlxtp_run.name == f"{DLXTP}.spice"
    assert (dlxtp_run.parent / "magic.log").is_file()
    assert dlxtp_run.read_text() == (EXTRACTED / "dlxtp_1.spice").read_text()
    assert compare_with_kit(read_subckt(dlxtp_run, DLXTP), kit_subckt(kit, "dlxtp_1")) == []


def test_extract_view_writes_one_file_a_cell(kit, tmp_path):
    views = extract_view(kit, ["inv_1", "sky130_fd_sc_hd__nand2_1"], tmp_path, workers=2)
    assert views == {"inv_1": tmp_path / "sky130_fd_sc_hd__inv_1.spice",
                     "nand2_1": tmp_path / "sky130_fd_sc_hd__nand2_1.spice"}
    assert read_subckt(views["nand2_1"], "sky130_fd_sc_hd__nand2_1").ports == ["A", "B", "VGND", "VNB", "VPB",
                                                                               "VPWR", "Y"]


def tree(root):
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
            for path in sorted(root.rglob("*"))}


def test_extraction_leaves_a_read_only_kit_unchanged(kit, tmp_path):
    stand_in = Kit(kit.name, tmp_path / kit.root.name, kit.library)
    for source, target in ((kit.layout("inv_1"), stand_in.layout("inv_1")), (tech_path(kit), tech_path(stand_in))):
        target.parent.mkdir(parents=True)
        shutil.copyfile(source, target)
    cell = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends$", kit.kit_netlist.read_text(), re.M | re.S)
    stand_in.kit_netlist.parent.mkdir(parents=True)
    stand_in.kit_netlist.write_text(cell.group(0) + "\n")
    before = tree(stand_in.root)

    writable = stat.S_IWUSR | stat.S_IWGRP | stat.S_IWOTH
    paths = [stand_in.root, *stand_in.root.rglob("*")]
    for path in paths:
        path.chmod(path.stat().st_mode & ~writable)
    try:
        output = extract_cell(stand_in, "inv_1", tmp_path / "run")
    finally:
        for path in paths:
            path.chmod(path.stat().st_mode | stat.S_IWUSR)

    # root ignores the write bits, so the digests, not the permissions, show the kit was never written
    assert tree(stand_in.root) == before
    assert not list(stand_in.root.rglob("*.ext"))
    assert (tmp_path / "run" / "sky130_fd_sc_hd__inv_1.ext").is_file()
    assert compare_with_kit(read_subckt(output, "sky130_fd_sc_hd__inv_1"), kit_subckt(kit, "inv_1")) == []


# failed runs

def test_cell_without_layout_fails(kit, tmp_path):
    with pytest.raises(ExtractionError, match=r"missing .*sky130_fd_sc_hd__nocell_1\.mag"):
        extract_cell(kit, "nocell_1", tmp_path / "run")


def test_run_folder_inside_the_kit_fails(kit):
    with pytest.raises(ExtractionError, match="lies inside the kit"):
        extract_cell(kit, "inv_1", kit.root / "runs")


def test_garbled_layout_fails_with_the_log_named(kit, tmp_path):
    stand_in = Kit(kit.name, tmp_path / kit.root.name, kit.library)
    for target in (stand_in.layout("inv_1"), tech_path(stand_in)):
        target.parent.mkdir(parents=True)
    stand_in.layout("inv_1").write_text("magic\ntech sky130A\n<< garbled\n")
    shutil.copyfile(tech_path(kit), tech_path(stand_in))
    shutil.copytree(kit.kit_netlist.parent, stand_in.kit_netlist.parent)
    with pytest.raises(ExtractionError, match=r"Magic exited with status 1, see .*run/magic\.log"):
        extract_cell(stand_in, "inv_1", tmp_path / "run")
    assert "Magic wrote no sky130_fd_sc_hd__inv_1.ext" in (tmp_path / "run" / "magic.log").read_text()


@pytest.mark.parametrize("tool, reason", [("true", "Magic wrote no netlist, see .*magic.log"),
                                          ("false", "Magic exited with status 1, see .*magic.log"),
                                          ("nomagic", "cannot run nomagic")])
def test_magic_without_output_fails(kit, tmp_path, monkeypatch, tool, reason):
    monkeypatch.setattr(extraction, "MAGIC", tool)
    with pytest.raises(ExtractionError, match=reason):
        extract_cell(kit, "inv_1", tmp_path / "run")


def test_magic_time_out_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "TIMEOUT", 0.01)
    with pytest.raises(ExtractionError, match=r"did not finish within 0.01 s, see .*magic\.log"):
        extract_cell(kit, "inv_1", tmp_path / "run")


def test_mismatched_cell_fails_the_view(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "compare_with_kit",
                        lambda extracted, kit: ["sky130_fd_pr__nfet_01v8 W 0.65 L 0.15: 1 in the kit, 0 extracted"])
    with pytest.raises(ExtractionError, match="inv_1: sky130_fd_pr__nfet_01v8 W 0.65"):
        extract_view(kit, ["inv_1"], tmp_path)
    assert not (tmp_path / "sky130_fd_sc_hd__inv_1.spice").exists()


# wiring capacitance of one net against a hand calculation

def extract_style(tech, style):
    """Fields of every line of the tech file's extract section that applies to one style, e.g. ngspice()."""
    name, variant = re.fullmatch(r"(\w+)(\(\w*\))", style).groups()
    section = re.search(r"^extract\s*$(.*?)^end\s*$", tech, re.M | re.S).group(1)
    lines, current, active = [], None, True
    for line in section.splitlines():
        fields = line.split("#")[0].split()
        if fields[:1] == ["style"]:
            current, active = fields[1], True
        elif fields[:1] == ["variants"]:
            active = fields[1] == "*" or variant in fields[1].split(",")
        elif fields and current == name and active:
            lines.append(fields)
    return lines


# resistance classes of the wiring and the layer of their capacitance lines
CAPACITANCE_LAYER = {"(allpolynonres)/active": "*poly", "(allli)/locali": "allli", "(allm1)/metal1": "allm1",
                     "(allm2)/metal2": "allm2"}


def test_net_capacitance_against_a_hand_calculation(kit, dlxtp_run):
    net = "a_713_21#"
    ext = (dlxtp_run.parent / f"{DLXTP}.ext").read_text()
    header = dict(re.findall(r"^(style|scale|resistclasses) (.*)$", ext, re.M))
    node = re.search(rf'^node "{re.escape(net)}" \S+ \S+ \S+ \S+ \S+ (.*)$', ext, re.M).group(1).split()
    lines = extract_style(tech_path(kit).read_text(), header["style"])

    # The scale line gives one Magic unit in centimicrons, multiplied by the style's lambda. Every transistor's
    # L of 30 units coming out at 0.15 um bears the unit out.
    assert {fields[0]: fields[1] for fields in lines if fields[0] in ("units", "lambda")} \
        == {"units": "microns", "lambda": "1E6"}
    unit = float(header["scale"].split()[2]) / 1e6 / 100
    assert unit == 0.005
    extracted = read_subckt(dlxtp_run, DLXTP)
    assert {round(int(length) * unit, 6) for length in re.findall(r" l=(\d+) ", ext)} \
        == {device.l for device in extracted.devices} == {0.15}

    # the node line holds an area and a perimeter for every resistance class, in the order of the resist lines
    classes = [fields for fields in lines if fields[0] == "resist" and fields[2] != "None"]
    assert [int(fields[2]) for fields in classes] == [int(value) for value in header["resistclasses"].split()]
    assert len(node) == 2 * len(classes)
    area_capacitance = {fields[1]: float(fields[-1]) for fields in lines if fields[0] == "defaultareacap"}
    fringe_capacitance = {fields[1]: float(fields[-1]) for fields in lines if fields[0] == "defaultperimeter"}

    # Diffusion is left out because the junction model of each transistor (ad, as, pd, ps) carries it.
    terms = {}
    for index, fields in enumerate(classes):
        area = int(node[2 * index]) * unit ** 2
        perimeter = int(node[2 * index + 1]) * unit
        if (area or perimeter) and not re.search(r"diff|sd", fields[1]):
            layer = CAPACITANCE_LAYER[fields[1]]
            terms[layer] = (area, area_capacitance[layer], perimeter, fringe_capacitance[layer])

    # layer   area um2   aF/um2   area aF   perimeter um   aF/um   fringe aF
    # poly    0.90645    106.13    96.20    11.57          55.27   639.47
    # li      0.74645     36.99    27.61     6.65          40.70   270.66
    # sum                         123.81                           910.13   1033.94 aF in all
    assert terms == {"*poly": (pytest.approx(0.90645), 106.13, pytest.approx(11.57), 55.27),
                     "allli": (pytest.approx(0.74645), 36.99, pytest.approx(6.65), 40.70)}
    area_only = sum(area * per_area for area, per_area, _, _ in terms.values())
    estimate = area_only + sum(perimeter * per_length for _, _, perimeter, per_length in terms.values())
    assert area_only == pytest.approx(123.81, abs=0.01)
    assert estimate == pytest.approx(1033.94, abs=0.01)

    # Magic's total of the net, grounded and coupling capacitors together, is 1132.4 aF (the estimate is 8.7 % low)
    total = net_capacitance(extracted, net) * 1e18
    assert total == pytest.approx(1132.4, abs=0.1)
    assert estimate == pytest.approx(total, rel=0.2)
    assert area_only < total / 2
