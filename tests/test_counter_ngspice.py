import pytest

from conftest import CASES, ROOT, workers
from odring.counter import SETTING
from odring.netlist import read_netlist
from odring.path_bench import build_bench, run_benches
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
