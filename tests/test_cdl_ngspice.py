"""The converted hdll cells in ngspice: one-point delays against hand-written X cards, the trial figures of the
field notes shown again, and the units checked by a hand calculation of inv_1's gate capacitance."""

import re
import subprocess

import pytest

from odring.capacitance import pin_capacitance
from odring.cells import get_cell
from odring.kit import kit_header, open_kit
from odring.views import view_kit

from conftest import CASES

pytestmark = pytest.mark.ngspice
HAND = CASES / "cdl" / "hand_x_cards.spice"
VDD = 1.8
# a straight input ramp from 0 to VDD, as in the trial of the field notes
RAMP = 100e-12
EPSILON_0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    return view_kit(open_kit("sky130hdll"), "plain", ["sdlclkp_4", "inv_1"], tmp_path_factory.mktemp("hdll"), 1)


def delay_deck(netlist, cell: str, load_f: float) -> str:
    """Rise and fall delay at 50% of VDD of inv_1 A to Y, or sdlclkp_4 CLK to GCLK with GATE high."""
    if cell == "inv_1":
        nets, measures = "in 0 0 vdd vdd out", ("fall", "rise")
    else:
        nets, measures = "in vdd 0 0 0 vdd vdd out", ("rise", "fall")
    output_first, output_second = measures
    return "\n".join([
        f"* {cell} into {load_f * 1e15:g} fF",
        '.lib "$models" tt'.replace("$models", str(open_kit("sky130hdll").models)),
        f'.include "{netlist}"',
        ".temp 25",
        f"vdd vdd 0 {VDD}",
        f"vin in 0 pwl(0 0 1n 0 {1e-9 + RAMP:.6g} {VDD} 3n {VDD} {3e-9 + RAMP:.6g} 0)",
        f"x1 {nets} sky130_fd_sc_hdll__{cell}",
        f"cload out 0 {load_f:g}",
        # one thread a run, as every deck of ours
        ".control",
        "set num_threads=1",
        "tran 1p 5n",
        f"meas tran first trig v(in) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} {output_first}=1",
        f"meas tran second trig v(in) val={VDD / 2} fall=1 targ v(out) val={VDD / 2} {output_second}=1",
        f"meas tran fall_transition trig v(out) val={0.8 * VDD:g} fall=1 targ v(out) val={0.2 * VDD:g} fall=1",
        ".endc",
        ".end",
    ])


def delays(netlist, cell: str, load_f: float, root, name: str) -> dict:
    deck = delay_deck(netlist, cell, load_f)
    values = {}
    for line in run_log(deck, root, name).splitlines():
        found = re.match(r"^(first|second|fall_transition)\s*=\s*([-+0-9.eE]+)", line)
        if found:
            values[found.group(1)] = float(found.group(2)) * 1e12
    assert set(values) == {"first", "second", "fall_transition"}, f"{name}: a delay did not read"
    # inv_1: first is the output's fall; sdlclkp_4: first is GCLK's rise
    return values


def run_log(deck: str, root, name: str) -> str:
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout[-2000:]
    return done.stdout


def variant(tmp_path, text: str, name: str):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell, load_f", [("inv_1", 5e-15), ("sdlclkp_4", 5e-15)])
def test_one_point_delays_agree_with_hand_written_x_cards(hdll, tmp_path, cell, load_f):
    converted = delays(hdll.cell_netlist, cell, load_f, tmp_path, f"{cell}_converted")
    hand = delays(HAND, cell, load_f, tmp_path, f"{cell}_hand")
    for edge in ("first", "second", "fall_transition"):
        assert converted[edge] == pytest.approx(hand[edge], abs=0.05), edge


def test_the_field_notes_trial_of_the_diffusion_parameters_and_the_multiplier(hdll, tmp_path):
    """The trial figures of the field notes shown again: inv_1 with and without sa, sb and sd, and sdlclkp_4 with
    its m=4 output stage written as mult=4.

    The notes do not give the trial's bench. inv_1's four delays come back within 0.1 ps with a 100 ps ramp from 0 to
    VDD. sdlclkp_4's figures are read here as GCLK's fall from 80% to 20% of VDD into 20 fF after CLK falls: 42.4 ps
    with m=4 and 94.5 ps with mult=4 in this bench, against 44.1 and 93.3 ps in the notes, so they are held to 5%."""
    kept = delays(hdll.cell_netlist, "inv_1", 5e-15, tmp_path, "inv_1_kept")
    assert kept["first"] == pytest.approx(46.7, abs=0.3) and kept["second"] == pytest.approx(72.8, abs=0.3)
    dropped = variant(tmp_path, re.sub(r" s[abd]=[0-9.]+", "", HAND.read_text()), "dropped")
    without = delays(dropped, "inv_1", 5e-15, tmp_path, "inv_1_dropped")
    assert without["first"] == pytest.approx(44.1, abs=0.3) and without["second"] == pytest.approx(81.0, abs=0.3)

    strong = delays(hdll.cell_netlist, "sdlclkp_4", 20e-15, tmp_path, "sdlclkp_4_m")
    weak = variant(tmp_path, re.sub(r" m=4 (.*?) mult=1", r" m=1 \1 mult=4", HAND.read_text()), "mult")
    assert HAND.read_text().count(" m=4 ") == 2 and weak.read_text().count(" mult=4") == 2
    single = delays(weak, "sdlclkp_4", 20e-15, tmp_path, "sdlclkp_4_mult")
    assert strong["fall_transition"] == pytest.approx(44.1, rel=0.05)
    assert single["fall_transition"] == pytest.approx(93.3, rel=0.05)


def oxide_thickness(models_text: str, model: str) -> float:
    """toxe of a model's bins in the combined library, which must all agree."""
    values = set(re.findall(r"\.model\s+%s\.\d+\s.*?toxe\s*=\s*([-+0-9.eE]+)" % re.escape(model), models_text,
                            re.S | re.I))
    assert len(values) == 1, (model, values)
    return float(values.pop())


def test_inv_1_input_capacitance_is_its_gate_area_times_cox(hdll, tmp_path):
    """The units by hand: W and L read as microns give inv_1's A about the gate area times the oxide capacitance.
    Read as metres or as nanometres, the capacitance would be off by many orders."""
    models = (hdll.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    # the CDL's inv_1: n 0.65 by 0.15 um on nshort_model, p 1.0 by 0.18 um on phighvt_model
    gate = (0.65e-6 * 0.15e-6 * EPSILON_0 * 3.9 / oxide_thickness(models, "nshort_model")
            + 1.0e-6 * 0.18e-6 * EPSILON_0 * 3.9 / oxide_thickness(models, "phighvt_model"))
    assert 2.0e-15 < gate < 2.6e-15
    measured = pin_capacitance(hdll, kit_header(hdll).thresholds, get_cell("inv_1"), "A", VDD, 25.0, tmp_path / "runs")
    for edge in ("rise", "fall"):
        assert measured[edge] * 1e-12 == pytest.approx(gate, rel=0.30), edge

