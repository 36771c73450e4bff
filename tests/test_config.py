import pytest

from conftest import CASES
from odring.config import Config, ConfigError

CONFIGS = CASES / "configs"


def test_good_config_reads():
    config = Config.load(CONFIGS / "good.toml")
    assert config.cells == ["dlxtp_1", "dlclkp_1"] and config.loop_supplies == [1.6, 1.8, 1.95]


@pytest.mark.parametrize("case, words", [
    ("process_ff", ["process", "'ff'", "accepted: tt"]),
    ("use_cases_empty", ["use_cases", "at least one"]),
    ("cells_empty", ["cells", "at least one", "dlxtp_1"]),
    ("cell_twice", ["cells", "dlxtp_1 is listed twice"]),
    ("use_case_unknown", ["use_cases", "'tt_150C_1v80'", "accepted: tt_025C_1v80"]),
        ("use_case_without_sweep", ["use_cases", "tt_125C_1v95 needs a [sweep]"]),
        ("sweep_unknown_arc", ["sweep.arcs", "'dlxtp_1/Q->D'", "dlxtp_1/D->Q"]),
        ("sweep_temps_not_fit_grid", ["sweep.temps", "20, 30, 45, 60, 70"]),
        ("sweep_added_temp_on_grid", ["sweep.added_temps", "45 °C is not inside"]),
        ("sweep_added_temp_at_the_edge", ["sweep.added_temps", "70 °C is not inside"]),
        ("sweep_noise_arc_unswept", ["sweep.noise_arcs", "'dlclkp_1/CLK->GCLK'", "dlxtp_1/D->Q"]),
        ("sweep_positions_garbled", ["sweep.index_1", "[4, 3]"]),
        ("sweep_unseen_supply_outside", ["sweep.unseen_supplies", "1.95"]),
        ("sweep_without_nominal_supply", ["sweep.supplies", "1.80"]),
    ("use_case_garbled", ["use_cases", "'typical'"]),
    ("view_unknown", ["view", "'layout'", "accepted: plain, extracted"]),
    ("hdll_extracted", ["view", "'extracted': sky130hdll has no layouts", "accepted: plain"]),
    ("cell_unknown", ["cells", "'nocell'", "dlclkp_1"]),
    ("kit_unknown", ["kit", "'nokit'", "sky130hd"]),
    ("key_unknown", ["views", "unknown key"]),
    ("key_missing", ["missing key process"]),
    ("supply_out_of_range", ["loops.supplies", "2.5", "1.6 to 1.95"]),
    ("temp_out_of_range", ["loops.temps", "400", "-40 to 125"]),
    ("temp_not_a_number", ["loops.temps", "nan"]),
    ("garbled", ["not valid TOML"]),
    ("sample_unknown_arc", ["tables.refine", "'dlxtn_2/G->Q'", "dlxtn_2/GATE_N->Q"]),
    ("sample_grids_not_liberty", ["tables.grids", "'liberty/plain'"]),
    ("sample_without_grids", ["tables", "exactly refine and grids"]),
    ("sample_table_cell_outside", ["tables.cells", "'sdlclkp_4'", "dlxtp_1, dlclkp_1, dlxtn_2, dfrtp_2"]),
    ("sample_flip_flop_untabled", ["tables.cells", "must hold dfrtp_2", "clocked bench"]),
    ("sample_steps_untabled", ["tables.steps", "'dlclkp_1/CLK->GCLK'", "dfrtp_2/CLK->Q"]),
    ("sample_swept_untabled", ["tables.cells", "must hold dlclkp_1", "dlclkp_1/CLK->GCLK"]),
    ("constraints_unknown_table", ["constraints.tables", "'dlxtp_1/D/hold_rising/rise_constraint'",
                                   "dlxtp_1/D/hold_falling/rise_constraint"]),
    ("constraints_positions_garbled", ["constraints.index_1", "[2, 3]", "positions from 0 to 2"]),
    ("constraints_supply_unswept", ["constraints.supplies", "1.7 V is not one of the sweep's", "1.6, 1.8, 1.95"]),
    ("constraints_unknown_key", ["constraints.temps", "unknown key"]),
    ("constraints_seeds_not_liberty", ["constraints.seeds", "['liberty/plain']", "distinct Liberty files"]),
    ("constraints_seeds_twice", ["constraints.seeds", "distinct Liberty files"]),
])
def test_bad_config_names_file_and_key(case, words):
    path = CONFIGS / f"{case}.toml"
    with pytest.raises(ConfigError) as caught:
        Config.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ") and "\n" not in message
    for word in words:
        assert word in message


def test_sample_reads():
    config = Config.load(CONFIGS / "sample.toml")
    assert config.refine == ["dlxtn_2/GATE_N->Q", "dlclkp_1/CLK->GCLK"]
    assert config.grids == "liberty/plain/tt_025C_1v80.lib"
    assert Config.load(CONFIGS / "good.toml").refine is None



def test_a_sample_may_take_every_grid_from_its_library():
    config = Config.load(CONFIGS / "sample_no_refine.toml")
    assert config.refine == [] and config.view == "extracted"
    assert config.grids == "liberty/extracted/tt_025C_1v80.lib"


def test_sample_makes_the_tables_of_some_cells():
    config = Config.load(CONFIGS / "sample_table_cells.toml")
    assert config.tabled == ["dlxtp_1", "dfrtp_2"]
    assert config.step_arcs == ["dlxtp_1/GATE->Q", "dfrtp_2/CLK->Q"]
    whole = Config.load(CONFIGS / "good.toml")
    assert whole.tabled == whole.cells and whole.step_arcs is None


def test_missing_config_fails(tmp_path):
    with pytest.raises(ConfigError, match="no such configuration file"):
        Config.load(tmp_path / "none.toml")


def test_sweep_reads():
    config = Config.load(CONFIGS / "sweep_good.toml")
    assert config.sweep.arcs == ("dlxtp_1/D->Q",)
    assert config.sweep.positions == ((4, 5, 6), (0, 1, 2))
    assert config.sweep.unseen_supplies == (1.6, 1.875, 1.95)
    assert config.sweep.added_temps == (25.0, 65.0)
    assert config.sweep.entry_temps == (20.0, 25.0, 30.0, 45.0, 60.0, 65.0, 70.0)
    assert config.sweep.noise_arcs == ("dlxtp_1/D->Q",)
    assert not config.full_sweep
    assert Config.load(CONFIGS / "good.toml").sweep is None


def test_release_sweeps_everything():
    assert Config.load(CONFIGS.parents[2] / "configs" / "default.toml").full_sweep
    assert not Config.load(CONFIGS.parents[2] / "configs" / "ci.toml").full_sweep


def test_constraints_read():
    config = Config.load(CONFIGS / "constraints_good.toml")
    plan = config.constraints
    assert plan.tables == ("dlxtp_1/D/hold_falling/rise_constraint", "dlclkp_1/CLK/min_pulse_width/fall_constraint")
    assert (plan.index_1, plan.index_2) == ((0, 2), (1,))
    assert plan.fit_supplies(config.sweep) == (1.6, 1.95) and plan.unseen_at(config.sweep) == (1.95,)
    assert Config.load(CONFIGS / "sweep_good.toml").constraints is None
    assert plan.seeds == ()
    assert Config.load(CONFIGS.parents[2] / "configs" / "ci.toml").constraints.seeds == (
        "liberty/plain/sample/tt_025C_1v80.lib",)


LEFT_OUT = """
[[left_out]]
use_case = "tt_125C_1v95"
cell = "dlclkp_1"
reason = "a low CLK pulse 5% over the table still fails (signoff run signoff/hd_plain_corners.toml)"
"""


def with_left_out(tmp_path, text: str):
    path = tmp_path / "config.toml"
    path.write_text((CONFIGS / "sweep_good.toml").read_text() + text)
    return Config.load(path)


def test_a_cell_left_out_of_a_use_case_by_the_configuration(tmp_path):
    config = with_left_out(tmp_path, LEFT_OUT)
    assert config.left_out == [("tt_125C_1v95", "dlclkp_1", "a low CLK pulse 5% over the table still fails "
                                                              "(signoff run signoff/hd_plain_corners.toml)")]
    assert Config.load(CONFIGS / "sweep_good.toml").left_out == []


@pytest.mark.parametrize("text, words", [
    (LEFT_OUT.replace("tt_125C_1v95", "tt_025C_1v80"), ["left_out.use_case", "'tt_025C_1v80'"]),
    (LEFT_OUT.replace("tt_125C_1v95", "tt_n40C_1v60"), ["left_out.use_case", "'tt_n40C_1v60'"]),
    (LEFT_OUT.replace('"dlclkp_1"', '"nor2_1"'), ["left_out.cell", "'nor2_1'"]),
    (LEFT_OUT.replace('reason = "a low', 'reason = " "\nother = "a low'), ["left_out", "exactly"]),
    (LEFT_OUT.replace("a low CLK pulse 5% over the table still fails (signoff run signoff/hd_plain_corners.toml)",
                      " "), ["left_out.reason", "empty"]),
    (LEFT_OUT + LEFT_OUT, ["left_out", "given twice"]),
])
def test_a_garbled_left_out_entry_fails(tmp_path, text, words):
    with pytest.raises(ConfigError) as error:
        with_left_out(tmp_path, text)
    assert all(word in str(error.value) for word in words)


def test_each_kit_and_view_builds_in_a_folder_of_its_own():
    from conftest import ROOT
    folders = {name: Config.load(ROOT / "configs" / f"{name}.toml").folder
               for name in ("default", "extracted", "hdll", "ci", "ci_extracted", "ci_hdll")}
    assert folders == {"default": "plain", "extracted": "extracted", "hdll": "hdll", "ci": "plain",
                       "ci_extracted": "extracted", "ci_hdll": "hdll"}
    # the hdll twins' nominal build commits its reports, and its CI sample does not
    built = {name: Config.load(ROOT / "configs" / f"{name}.toml").full_build
             for name in ("default", "extracted", "hdll", "ci", "ci_extracted", "ci_hdll")}
    assert built == {"default": True, "extracted": True, "hdll": True, "ci": False, "ci_extracted": False,
                     "ci_hdll": False}
