import pytest

from conftest import CASES, ROOT
from odring import cli, flow
from odring.step_rule import STEP_FRACTION


@pytest.fixture
def root(tmp_path):
    (tmp_path / "configs").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("odring:cell:dlxtn_2  not built yet\n")
    return tmp_path


def error_line(capsys) -> str:
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err and captured.err.count("\n") == 1, captured.err
    return captured.err


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_jobs_must_be_positive(capsys, value):
    with pytest.raises(SystemExit) as caught:
        cli.main(["--jobs", value, "run"])
    assert caught.value.code == 2
    assert "--jobs" in error_line(capsys)


@pytest.mark.parametrize("options, words", [
    (["--vdd", "0"], "supply 0 V is outside 1.60 to 1.95 V"),
    (["--vdd", "-1.8"], "supply -1.8 V"),
    (["--vdd", "nan"], "supply nan V is not a number"),
    (["--temp", "400"], "ask for an extrapolation"),
    (["--temp", "-41"], "outside -40 to 125"),
])
def test_a_point_outside_the_models_is_refused_before_any_run(root, capsys, options, words):
    assert cli.main(["--root", str(root), "check-loop", "--cell", "dlxtp_1", *options]) == 1
    assert words in error_line(capsys)
    assert not (root / "build").exists()


def test_an_asked_for_extrapolation_is_marked(root, capsys, monkeypatch):
    monkeypatch.setattr(flow, "check_loop", lambda *args: 0)
    assert cli.main(["--root", str(root), "check-loop", "--cell", "dlxtp_1", "--temp", "150", "--extrapolate"]) == 0
    assert "150 °C is outside -40 to 125 °C, so this is an extrapolation of the models" in capsys.readouterr().out


@pytest.mark.parametrize("command", ["check-loop", "check-loading"])
def test_an_unknown_cell_is_named(root, capsys, command):
    assert cli.main(["--root", str(root), command, "--cell", "nocell"]) == 1
    assert "unknown cell 'nocell'; known cells: dlxtp_1, dlxtn_2, dlclkp_1, sdlclkp_4, dfrtp_2" in error_line(capsys)


@pytest.mark.parametrize("command", ["check-loop", "check-loading"])
def test_a_cell_outside_the_rings_is_refused(root, capsys, command):
    assert cli.main(["--root", str(root), command, "--cell", "xor2_1"]) == 1
    assert "xor2_1 does not sit in a ring" in error_line(capsys)
    assert not (root / "build").exists()


def test_a_flip_flop_needs_the_nominal_clocked_point(root, capsys):
    path = CASES / "configs" / "flip_flop_without_nominal.toml"
    assert cli.main(["--root", str(root), "run", "--config", str(path)]) == 1
    assert "[loops] must hold 1.80 V and 25 °C" in error_line(capsys)
    assert not (root / "build").exists()


def test_a_garbled_config_is_one_line_naming_the_file(root, capsys):
    path = CASES / "configs" / "garbled.toml"
    assert cli.main(["--root", str(root), "run", "--config", str(path)]) == 1
    assert f"odring: error: {path}: not valid TOML" in error_line(capsys)
    assert not (root / "build").exists()


def test_a_garbled_open_list_stops_the_job_before_any_run(root, capsys):
    (root / "signoff" / "pending").write_text("odring:cell:dlxtn_2\n")
    assert cli.main(["--root", str(root), "run", "--config", str(CASES / "configs" / "good.toml")]) == 1
    assert "not a row of a key and a reason" in error_line(capsys)
    assert not (root / "build").exists()


def test_paths_resolve_from_the_project_root(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.project_root(None) == ROOT
    assert cli.main(["pending"]) == 0
    assert "signoff/pending" in capsys.readouterr().out
    assert list(tmp_path.iterdir()) == []


def test_a_root_that_is_not_the_project_is_refused(tmp_path, capsys):
    assert cli.main(["--root", str(tmp_path), "run"]) == 1
    assert "is not the odring project" in error_line(capsys)
    assert list(tmp_path.iterdir()) == []


def test_debug_shows_the_traceback(root, capsys):
    assert cli.main(["--debug", "--root", str(root), "check-loading", "--cell", "nocell"]) == 1
    assert "Traceback" in capsys.readouterr().err


def test_written_reports_name_paths_from_the_root(root, tmp_path):
    report = root / "build" / "signoff" / "hd_plain" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text((CASES / "share_report.json").read_text())
    cli.main(["--root", str(root), "bench-share"])
    text = (root / "reports" / "bench_share_hd_plain.md").read_text()
    assert "from build/signoff/hd_plain/report.json." in text and str(tmp_path) not in text
    assert flow.shown_path(root / "configs" / "default.toml", root).as_posix() == "configs/default.toml"
    assert flow.shown_path(tmp_path.parent / "elsewhere.toml", root).as_posix() == "elsewhere.toml"


def test_step_check_takes_the_adopted_fraction(root, monkeypatch):
    seen = {}
    monkeypatch.setattr(flow, "check_steps",
                        lambda root, fraction, jobs, reference, arcs: seen.update(fraction=fraction, arcs=arcs) or 0)
    assert cli.main(["--root", str(root), "step-check"]) == 0
    assert seen["fraction"] == STEP_FRACTION == 0.01 and seen["arcs"] is None
    assert cli.main(["--root", str(root), "step-check", "--fraction", "0.02"]) == 0 and seen["fraction"] == 0.02
    assert cli.main(["--root", str(root), "step-check", "--arc", "dlxtp_1/D->Q", "--arc", "inv_1/A->Y"]) == 0
    assert seen["arcs"] == ["dlxtp_1/D->Q", "inv_1/A->Y"]


def test_step_check_of_an_unknown_arc_is_refused_before_any_run(capsys):
    # the project's own configuration, and an arc it does not hold
    assert cli.main(["--root", str(ROOT), "step-check", "--arc", "dlxtp_1/D->X"]) == 1
    assert "no arc dlxtp_1/D->X" in error_line(capsys)
