import pytest

from odring import capacitance
from odring.capacitance import CapacitanceError, pin_capacitance, pin_capacitances
from odring.cells import get_cell
from odring.runner import JobError, Result, parse_log

POINTS = [(1.8, 25.0), (1.6, -40.0)]


def fake_run(monkeypatch, tmp_path, charges: dict[str, dict[str, str]]):
    """Every capacitance run answers with a log that holds charges, {point label: {measure: printed value}}."""
    jobs = []

    def run_one(job, root, lock=None):
        jobs.append(job)
        lines = ["Circuit: * capacitance"]
        for label, values in charges.items():
            lines.append(f"odring point {label}")
            lines += [f"{name} = {value}" for name, value in values.items()]
        lines.append("odring end")
        return Result(job.name, tmp_path, parse_log("\n".join(lines) + "\n", job.name, tmp_path / "run.log"))

    monkeypatch.setattr(capacitance, "run_one", run_one)
    return jobs


def test_charge_over_swing_at_each_point(monkeypatch, tmp_path, kit, thresholds):
    jobs = fake_run(monkeypatch, tmp_path, {
        "25C_1v80": {"rise_charge": "-3.600000e-15", "fall_charge": "4.500000e-15"},
        "n40C_1v60": {"rise_charge": "-4.000000e-15", "fall_charge": "4.000000e-15"},
    })
    found = pin_capacitances(kit, thresholds, get_cell("inv_1"), "A", POINTS, tmp_path)

    # 3.6 fC over 1.8 V is 2.0 fF, and 4.5 fC is 2.5 fF; the source delivers the rising charge as negative
    assert found[1.8, 25.0] == {"rise": 0.002, "fall": 0.0025}
    assert found[1.6, -40.0] == {"rise": 0.0025, "fall": 0.0025}
    assert [job.name for job in jobs] == ["capacitance_inv_1_A_2points"]
    assert "odring point 25C_1v80" in jobs[0].deck and "odring point n40C_1v60" in jobs[0].deck


def test_garbled_charge_fails(monkeypatch, tmp_path, kit, thresholds):
    fake_run(monkeypatch, tmp_path, {
        "25C_1v80": {"rise_charge": "-3.600000e-15", "fall_charge": "4.500000e-15"},
        "n40C_1v60": {"rise_charge": "-4.000000e-15", "fall_charge": "garbled"},
    })
    with pytest.raises(JobError, match="no value fall_charge at point n40C_1v60"):
        pin_capacitances(kit, thresholds, get_cell("inv_1"), "A", POINTS, tmp_path)


def test_charge_of_the_wrong_sign_fails(monkeypatch, tmp_path, kit, thresholds):
    fake_run(monkeypatch, tmp_path, {
        "25C_1v80": {"rise_charge": "3.600000e-15", "fall_charge": "4.500000e-15"},
        "n40C_1v60": {"rise_charge": "-4.000000e-15", "fall_charge": "4.000000e-15"},
        "capacitance": {"rise_charge": "-3.600000e-15", "fall_charge": "-4.500000e-15"},
    })
    with pytest.raises(CapacitanceError,
                       match="capacitance_inv_1_A_2points at 25C_1v80: rise capacitance -0.002 pF is not positive"):
        pin_capacitances(kit, thresholds, get_cell("inv_1"), "A", POINTS, tmp_path)
    # the single point run gives the same message without the point
    with pytest.raises(CapacitanceError,
                       match="tables_inv_1_A_capacitance_25C_1v80: fall capacitance -0.0025 pF is not positive"):
        pin_capacitance(kit, thresholds, get_cell("inv_1"), "A", 1.8, 25.0, tmp_path)
