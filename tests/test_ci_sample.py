import tomllib

from conftest import ROOT
from odring.cells import CELLS
from odring.config import NOMINAL_USE_CASE, Config
from odring.model import NOMINAL
from odring.use_cases import swept_cells

CI = Config.load(ROOT / "configs" / "ci.toml")
HDLL_CI = Config.load(ROOT / "configs" / "ci_hdll.toml")
HDLL = Config.load(ROOT / "configs" / "hdll.toml")
KINDS = {"latch", "clock_gate", "flip_flop", "combinational"}


def kind(key: str) -> str:
    return CELLS[key.split("/")[0]].kind


def signoff(name: str) -> dict:
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def full(names) -> list[str]:
    return [f"sky130_fd_sc_hd__{name}" for name in names]


def test_every_loop_cell_rings_at_the_nominal_point():
    assert {name for name, cell in CELLS.items() if cell.has_loop} <= set(CI.cells)
    assert NOMINAL[0] in CI.loop_supplies and NOMINAL[1] in CI.loop_temps


def test_the_clocked_bench_and_the_tables_hold_every_kind():
    assert "dfrtp_2" in CI.tabled
    assert {CELLS[name].kind for name in CI.tabled} == KINDS
    assert {kind(key) for key in CI.step_arcs} == KINDS
    assert CI.refine


def test_the_sweep_holds_a_whole_latch_and_a_clock_gate():
    plan = CI.sweep
    assert {"latch", "clock_gate"} <= {kind(key) for key in plan.arcs}
    # the flip-flop's clock to Q is left to make release, which sweeps every arc, and its setup and hold run here
    assert any(kind(name) == "flip_flop" for name in CI.constraints.tables)
    assert Config.load(ROOT / "configs" / "default.toml").full_sweep
    assert any(CELLS[name].kind == "latch" for name in swept_cells(plan, CI.tabled))
    assert plan.rings and all(CELLS[name].has_loop for name in plan.rings)
    # an unseen supply between fit supplies judges the interpolation in supply
    assert any(vdd not in plan.supplies for vdd in plan.unseen_supplies)
    assert plan.unseen_temps == (-40.0, 125.0)
    assert [name for name in CI.use_cases if name != NOMINAL_USE_CASE]


def test_signoff_judges_what_the_sample_builds():
    nominal, corners = signoff("hd_plain_sample"), signoff("hd_plain_sample_corners")
    assert nominal["library"]["cells"] == full(CI.tabled)
    assert [corner["name"] for corner in nominal["corner"]] == [NOMINAL_USE_CASE]
    assert nominal["rebuilt"][0]["committed"] == "liberty/plain/sample/tt_025C_1v80.lib"
    assert corners["library"]["cells"] == full(swept_cells(CI.sweep, CI.tabled))
    assert sorted(corner["name"] for corner in corners["corner"]) == sorted(
        name for name in CI.use_cases if name != NOMINAL_USE_CASE)


def test_every_planted_fault_runs_in_ci():
    patches = {path.relative_to(ROOT).as_posix() for path in (ROOT / "tests" / "faults").glob("*.patch")}
    planted = [fault["patch"] for name in ("hd_plain_sample", "hdll_plain_sample") for fault in signoff(name)["fault"]]
    assert patches and sorted(planted) == sorted(patches)
    script = (ROOT / ".ci" / "run").read_text()
    assert "for config in hd_plain_sample hd_plain_sample_corners" in script
    assert "hdll_plain_sample" in script and "make run CONFIG=configs/ci_hdll.toml" in script
    assert "odring step-check --config configs/ci.toml" in script
    assert "make run CONFIG=configs/ci.toml" in script


def test_each_clocked_kind_has_a_constraint_table_through_its_fit():
    plan = CI.constraints
    assert sorted(set(kind(name) for name in plan.tables)) == ["clock_gate", "flip_flop", "latch"]
    # the flip-flop's setup and hold, so that the timed design's shortest path ends on a hold check
    assert {"dfrtp_2/D/setup_rising/rise_constraint", "dfrtp_2/D/hold_rising/rise_constraint"} <= set(plan.tables)
    # the clock gate's hold that a runt GCLK breaks, and at least one hold and one setup
    assert "dlclkp_1/GATE/hold_rising/fall_constraint" in plan.tables
    assert {name.split("/")[2].split("_")[0] for name in plan.tables} >= {"setup", "hold"}
    # two or more related ramps, so that a use case's table has two breakpoints in its first index
    assert len(plan.index_1) >= 2 and len(plan.index_2) >= 1
    # every use case of the sample is judged by unseen bisection at its own supply
    for name in CI.use_cases:
        if name != NOMINAL_USE_CASE:
            vdd = float(name.split("_")[2].replace("v", "."))
            assert vdd in plan.fit_supplies(CI.sweep) and vdd in plan.unseen_at(CI.sweep)


def test_the_extracted_sample_is_the_view_that_signoff_judges():
    extracted = Config.load(ROOT / "configs" / "ci_extracted.toml")
    release = Config.load(ROOT / "configs" / "extracted.toml")
    config = signoff("hd_extracted")
    assert extracted.view == release.view == "extracted" and extracted.tabled == release.tabled
    assert config["library"]["cells"] == full(extracted.tabled)
    assert config["library"]["extracted"] == "build/extracted/{cell}.spice"
    assert [corner["name"] for corner in config["corner"]] == [NOMINAL_USE_CASE]
    assert config["corner"][0]["lib"] == ["build/lib/extracted/tt_025C_1v80.lib"]
    assert NOMINAL[0] in extracted.loop_supplies and NOMINAL[1] in extracted.loop_temps


def test_the_hdll_sample_rings_a_loop_cell_and_tables_the_twisted_ring():
    assert HDLL_CI.kit == "sky130hdll" and HDLL_CI.use_cases == [NOMINAL_USE_CASE]
    assert [name for name in HDLL_CI.cells if CELLS[name].has_loop]
    assert {"dfrtp_2", "inv_1", "nand2_1", "buf_1"} <= set(HDLL_CI.tabled)
    assert set(HDLL_CI.cells) <= set(HDLL.cells) and HDLL_CI.grids == "liberty/hdll/tt_025C_1v80.lib"
    # the flip-flop's setup and hold, so that the twisted ring's shortest path ends on a hold check
    assert {"dfrtp_2/D/setup_rising/rise_constraint", "dfrtp_2/D/hold_rising/rise_constraint"} <= set(
        HDLL_CI.constraints.tables)


def test_signoff_judges_what_the_hdll_builds_make():
    sample, release = signoff("hdll_plain_sample"), signoff("hdll_plain")
    assert sample["kit"] == release["kit"] == "sky130hdll"
    assert sample["library"]["cells"] == [f"sky130_fd_sc_hdll__{name}" for name in HDLL_CI.tabled]
    assert release["library"]["cells"] == [f"sky130_fd_sc_hdll__{name}" for name in HDLL.tabled]
    assert sample["rebuilt"][0]["committed"] == "liberty/hdll/sample/tt_025C_1v80.lib"
    assert release["rebuilt"][0]["committed"] == "liberty/hdll/tt_025C_1v80.lib"
