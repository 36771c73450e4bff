from pathlib import Path

import pytest

from odring.checks import Comparison
from odring.counter import SETTING, LibraryRun, counter, library_kit, library_view, print_verdicts, write_report
from odring.timing import TimingError
from odring.path_bench import PathResult


def result(name: str, arrival_error: float, stage_error_ps: float = 0.0) -> PathResult:
    stages = [Comparison(f"{name}/_1_/CLK->Q/rise", 300.0 + stage_error_ps, 300.0),
              Comparison(f"{name}/_2_/A->Y/fall", 30.0, 30.0)]
    return PathResult(name, stages, Comparison(f"{name}/arrival", 330.0 * (1 + arrival_error), 330.0, 10.0, 0.0))


def run(library: str, design: str, results=(), problems=()) -> LibraryRun:
    return LibraryRun(Path(library), design, {"sky130_fd_sc_hd__dfrtp_2": 4}, 1.8, 25.0,
                      {item.name: None for item in results}, list(results), list(problems))


def test_verdicts_and_status(tmp_path, capsys):
    shown = {Path(name): name for name in ("a.lib", "b.lib", "c.lib", "d.lib")}
    passing = [run("a.lib", "counter", [result("longest", 0.05), result("shortest", -0.02)]), run("b.lib", "register")]
    assert print_verdicts(passing, shown) == 0
    assert print_verdicts([run("c.lib", "counter", [result("longest", 0.101)])], shown) == 1
    assert print_verdicts([run("c.lib", "counter", [result("longest", 0.0, 15.1)])], shown) == 1
    assert print_verdicts([run("d.lib", "", problems=["mapping: no design of ours maps on inv_1"])], shown) == 1
    printed = capsys.readouterr().out
    assert "FAIL counter d.lib: mapping" in printed and "mapped b.lib: register, 4 cells" in printed


def test_the_report_names_the_design_and_the_worst_path(tmp_path):
    shown = {Path("a.lib"): "a.lib", Path("b.lib"): "b.lib"}
    runs = [run("a.lib", "counter", [result("longest", 0.03), result("output", -0.06)]), run("b.lib", "latches")]
    output = tmp_path / "counter.md"
    write_report(output, runs, shown, SETTING)
    text = output.read_text()
    assert "| a.lib | counter | 4 dfrtp_2 | 2 | -6.00% (output/arrival) | pass |" in text
    assert "| b.lib | latches | 4 dfrtp_2 | 0 |  | mapped |" in text
    assert "| _2_/A->Y/fall | 30.00 | 30.00 |" in text


def test_no_library_fails(tmp_path):
    (tmp_path / "build").mkdir()
    assert counter(None, tmp_path / "counter.md", 1, tmp_path) == 1


def test_the_view_of_a_library_comes_from_its_name(tmp_path):
    library = tmp_path / "a.lib"
    library.write_text('library ("sky130_fd_sc_hd__odring_extracted_tt_025C_1v80") {\n  time_unit : "1ns";\n}\n')
    assert library_view(library) == "extracted"
    library.write_text('library ("sky130_fd_sc_hd__tt_025C_1v80") {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(TimingError, match="does not name its netlist view"):
        library_view(library)


def test_each_library_opens_the_kit_its_name_gives(tmp_path):
    from conftest import ROOT
    kits = {}
    hd = library_kit(ROOT / "liberty" / "plain" / "tt_025C_1v80.lib", kits, tmp_path)
    assert hd.name == "sky130hd" and hd.netlist is None
    hdll = library_kit(ROOT / "liberty" / "hdll" / "tt_025C_1v80.lib", kits, tmp_path)
    assert hdll.name == "sky130hdll" and hdll.cell_netlist.parent == tmp_path / "sky130hdll"
    text = hdll.cell_netlist.read_text()
    for cell in ("dlxtn_2", "sdlclkp_4", "dfrtp_2", "xor2_1", "inv_2"):
        assert f".subckt sky130_fd_sc_hdll__{cell} " in text
    assert set(kits) == {"sky130hd", "sky130hdll"}


def test_a_library_of_no_kit_is_a_problem_of_its_run(tmp_path, capsys):
    from conftest import ROOT
    library = tmp_path / "nokit.lib"
    text = (ROOT / "liberty" / "hdll" / "tt_025C_1v80.lib").read_text()
    library.write_text(text.replace("sky130_fd_sc_hdll__odring_plain_tt_025C_1v80", "nokit__odring_plain_tt_025C_1v80", 1))
    assert counter([library], tmp_path / "counter.md", 1, tmp_path) == 1
    assert "kit: library nokit__odring_plain_tt_025C_1v80 names no cell library of a kit" in capsys.readouterr().out
