import pytest

from odring.capacitance import pin_capacitance
from odring.cells import get_cell
from odring.decks import Point, batch_deck, instance, side_net
from odring.runner import Job, run_jobs

pytestmark = pytest.mark.ngspice
CURRENT = 1e-6


def current_deck(kit, cell_name, pin, held):
    """The pin charged and then discharged by a constant current, a second way to read charge over swing."""
    cell = get_cell(cell_name)
    nets = {pin: "pin", cell.output: "out"}
    nets.update({other: side_net(level) for other, level in held.items()})
    body = "\n".join([
        f"idrive 0 pin pwl(0 0 0.2n 0 0.201n {CURRENT:g} 8n {CURRENT:g} 8.001n {-CURRENT:g})",
        # the leak only gives the pin a DC path for the operating point
        "rleak pin 0 10G",
        instance(kit, "xcell", cell_name, nets),
    ])
    measures = ["meas tran t_rise trig at=0.2005n targ v(pin) val=1.8 rise=1",
                "meas tran t_fall trig v(pin) val=1.8 td=8n fall=1 targ v(pin) val=0 td=8n fall=1"]
    return batch_deck(kit, f"{cell_name} {pin} constant-current charge", "", body,
                      [Point("current", 1.8, 25.0, 24.0, measures)])


@pytest.mark.parametrize("cell_name, pin, held", [("dlxtp_1", "D", {"GATE": "vdd"}), ("dlclkp_1", "CLK", {"GATE": "vdd"}),
                                                  ("dfrtp_2", "D", {"CLK": "0", "RESET_B": "vdd"})])
def test_charge_over_swing_agrees_with_a_constant_current_run(kit, thresholds, shared_runs, cell_name, pin, held):
    name = f"current_{cell_name}_{pin}"
    result = run_jobs([Job(name, current_deck(kit, cell_name, pin, held))], 1, shared_runs, progress=False)[name]
    charge = pin_capacitance(kit, thresholds, get_cell(cell_name), pin, 1.8, 25.0, shared_runs)
    second = {edge: CURRENT * result.value("current", f"t_{edge}") / 1.8 * 1e12 for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert charge[edge] == pytest.approx(second[edge], rel=0.02)
