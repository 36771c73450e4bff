import pytest

from odring.cost import CostError, cost_report, read_steps, run_costs


def run(build, where: str, seconds: str | None, done: bool = True):
    folder = build / where
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* a deck\n")
    if seconds is not None:
        (folder / "seconds").write_text(seconds)
    if done:
        (folder / "done").write_text("0\n")


def test_runs_are_summed_by_kind_with_the_longest(tmp_path):
    build = tmp_path / "build"
    run(build, "runs/tables_dlxtp_1_D_Q_25C_1v80_0_0-aa", "10.5\n")
    run(build, "runs/tables_inv_1_A_Y_25C_1v80_0_0-bb", "30.0\n")
    run(build, "runs/tables_inv_1_A_Y_25C_1v80_1_0-cc", "20.0\n", done=False)
    run(build, "runs/constraints_dfrtp_2_1.800-dd", "90.0\n")
    run(build, "runs/constraints_dlxtp_1_1.800-ee", "95.0\n")
    run(build, "unseen/runs/ring_dlxtp_1_test-ff", "7.0\n")
    run(build, "unseen/runs/unseen_written_inv_1_A_Y_1.600V_0_0-hh", "4.0\n")
    run(build, "runs/written_inv_1_A_Y_1.600V_0_0-ii", "5.0\n")
    run(build, "counter/plain/tt_025C_1v80/runs/path_longest_25C_1v80-gg", "3.0\n")
    kinds = run_costs(build)
    assert (kinds["nominal tables"].runs, kinds["nominal tables"].seconds) == (3, 60.5)
    assert kinds["nominal tables"].unread == 1
    # the longer of two unequal runs, whichever comes first
    tables = kinds["nominal tables"]
    assert (tables.longest, tables.longest_name) == (30.0, "tables_inv_1_A_Y_25C_1v80_0_0")
    assert kinds["constraints"].longest_name == "constraints_dlxtp_1_1.800"
    assert kinds["unseen runs"].seconds == 11.0 and kinds["counter path benches"].runs == 1
    assert kinds["sweep of written breakpoints"].seconds == 5.0
    (build / "timings.json").write_text('{"tables": 466.7, "sweep": 866.8}')
    (build / "ci_steps.tsv").write_text("tests\t139\nmain job, CI sample\t1486\n")
    text = cost_report(build)
    assert "| all | 9 | 1 | 264 | | |" in text
    assert "| tables | 467 |" in text and "| whole | 1625 |" in text


def test_an_unknown_untimed_or_garbled_cost_fails(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(CostError, match="run the main job first"):
        run_costs(build)
    run(build, "runs/tables_inv_1_A_Y_25C_1v80_0_0-aa", "1.0\n")
    run(build, "runs/mystery_inv_1-bb", "1.0\n")
    with pytest.raises(CostError, match="no kind of run starts with 'mystery'"):
        run_costs(build)
    (build / "runs" / "mystery_inv_1-bb" / "deck.sp").unlink()
    run(build, "runs/tables_inv_1_A_Y_25C_1v80_1_0-cc", "one second\n")
    with pytest.raises(CostError, match="run time is missing or unreadable"):
        run_costs(build)
    (build / "runs" / "tables_inv_1_A_Y_25C_1v80_1_0-cc" / "seconds").write_text("2.0\n")
    run(build, "elsewhere/runs/tables_inv_1-dd", "1.0\n")
    with pytest.raises(CostError, match="outside the folders"):
        run_costs(build)
    steps = tmp_path / "steps.tsv"
    steps.write_text("tests\t139\nmain job 1486\n")
    with pytest.raises(CostError, match="steps.tsv:2: not a step"):
        read_steps(steps)
