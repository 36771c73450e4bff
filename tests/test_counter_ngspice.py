import os
import subprocess

import pytest

from conftest import CASES, ROOT, workers
from odring.counter import SETTING
from odring.netlist import read_netlist
from odring.path_bench import build_bench, run_benches
from odring.sta_report import read_paths
from odring.timing import run_sta

pytestmark = pytest.mark.ngspice

NETLIST = CASES / "counter" / "counter_nominal.v"


@pytest.mark.xdist_group("ngspice")
def test_every_counter_path_meets_its_bench_at_the_nominal_point(kit, thresholds, tmp_path):
    """The committed nominal library and the mapped counter: each reported path within 10% of its bench and each
    stage within 5% or 2 ps."""
    library = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
    paths = run_sta(library, NETLIST, "counter", SETTING, tmp_path / "paths.txt")
    netlist = read_netlist(NETLIST)
    benches = [build_bench(kit, thresholds, path, netlist, 1.8, 25.0, SETTING.clock_ramp, SETTING.input_ramp,
                           SETTING.load) for path in paths.values()]
    results = run_benches(benches, workers(), tmp_path / "runs")
    failed = [item.name for result in results for item in result.stages + [result.arrival] if not item.passed]
    assert [result.name for result in results] == ["longest", "shortest", "output"]
    assert failed == []


@pytest.mark.xdist_group("ngspice")
@pytest.mark.xfail(strict=True, reason="listed miss: nor2_1's B to Y rise into xor2_1's B runs 12.9% slower in "
                   "its bench than OpenSTA reads it, because xor2_1's B loads the stage more than its pin "
                   "capacitance and nand2_1's falling edge is not a ramp (doc/design.rst)")
def test_the_rising_nor2_1_stage_into_xor2_1_meets_its_bound_at_the_nominal_point(kit, thresholds, tmp_path):
    """A path that OpenSTA does not report at the nominal point, found by a probe of the longest path at
    tt_125C_1v60: Q0 rising, nand2_1 falling, nor2_1 and xor2_1 rising, on the committed nominal library."""
    library = ROOT / "liberty" / "plain" / "tt_025C_1v80.lib"
    report = tmp_path / "nor_rise.txt"
    environment = dict(os.environ, ODRING_LIBERTY=str(library), ODRING_NETLIST=str(NETLIST),
                       ODRING_REPORT=str(report))
    subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "sta" / "nor_rise_path.tcl")],
                   env=environment, check=True, capture_output=True, text=True)
    path = read_paths(report)["nor_rise"]
    bench = build_bench(kit, thresholds, path, read_netlist(NETLIST), 1.8, 25.0, SETTING.clock_ramp,
                        SETTING.input_ramp, SETTING.load)
    [result] = run_benches([bench], workers(), tmp_path / "runs")
    assert [stage.name.split("/")[1] for stage in result.stages] == ["_14_", "_09_", "_10_", "_12_"]
    assert result.passed, [(item.name, round(item.error_pct, 2)) for item in result.stages if not item.passed]
