import signal
import subprocess
import sys
import threading
import time

import pytest

from conftest import ROOT
from odring import runner
from odring.runner import Interrupted, Job, JobError, parse_log, read_partial, run_jobs

GOOD = """Circuit: * odring test
odring point 25C_1v80
t0_d_rise           =  2.370760e-10 targ=  6.425861e-10 trig=  4.055100e-10
r5                  =  4.693262e-09
odring end
"""


def test_values_per_point():
    points = parse_log(GOOD)
    assert points["25C_1v80"]["t0_d_rise"] == pytest.approx(2.37076e-10)
    assert points["25C_1v80"]["r5"] == pytest.approx(4.693262e-09)


def test_failed_measure_fails():
    text = GOOD.replace("odring end", "Error: measure  r40  when(WHEN) : out of interval\n"
                        " meas tran r40 when v(n0)=0.9 rise=40 failed!\nodring end")
    with pytest.raises(JobError, match="failure"):
        parse_log(text)


def test_truncated_log_fails():
    with pytest.raises(JobError, match="did not finish"):
        parse_log(GOOD.replace("odring end\n", ""))


def test_repeated_point_fails():
    with pytest.raises(JobError, match="repeated"):
        parse_log(GOOD.replace("odring end", "odring point 25C_1v80\nodring end"))


def test_missing_value_names_the_log(tmp_path):
    deck = "* odring test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet va = v(a)\necho \"odring point p\"\nprint va\necho \"odring end\"\n.endc\n.end\n"
    result = run_jobs([Job("plain", deck)], 1, tmp_path, progress=False)["plain"]
    assert result.value("p", "va") == pytest.approx(1.0)
    with pytest.raises(JobError, match="run.log"):
        result.value("p", "nothing")


@pytest.mark.ngspice
def test_failed_measure_in_ngspice_fails(tmp_path):
    deck = ("* odring test\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\necho \"odring point p\"\n"
            "meas tran never when v(a)=5 rise=1\necho \"odring end\"\n.endc\n.end\n")
    with pytest.raises(JobError, match="never"):
        run_jobs([Job("bad", deck)], 1, tmp_path, progress=False)


# logs read past failed measures

FAILED_MEASURE = ("Error: measure  rise_output  when(WHEN) : out of interval\n"
                  " meas tran rise_output when v(q)=0.9 rise=1 td=3.7n failed!\n")
PARTIAL = GOOD.replace("r5 ", FAILED_MEASURE + "r5 ")


def test_partial_reads_past_a_failed_measure():
    points = parse_log(PARTIAL, partial=True)
    assert points["25C_1v80"] == pytest.approx({"t0_d_rise": 2.37076e-10, "r5": 4.693262e-09})


def test_a_failed_measure_fails_a_full_read():
    with pytest.raises(JobError, match="line 4 of run.log: Error: measure  rise_output"):
        parse_log(PARTIAL)


@pytest.mark.parametrize("line", [
    "Error: no such vector q",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"q\"",
    "tran simulation(s) aborted",
])
def test_partial_still_fails_on_other_errors(line):
    with pytest.raises(JobError, match="failure at line 4"):
        parse_log(GOOD.replace("r5 ", line + "\nr5 "), partial=True)


def test_an_abort_gives_a_reason_with_its_run_and_time():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 7.26667e-09, timestep = 2e-24: trouble with node "vin_clk#branch"'
    with pytest.raises(JobError, match="failure at line 4") as caught:
        parse_log(GOOD.replace("r5 ", line + "\nr5 "), "sweep_0_1")
    assert caught.value.reason == f"sweep_0_1: ngspice stopped at 7.26667 ns, {line}"


@pytest.mark.ngspice
def test_failed_jobs_give_a_reason_without_log_lines(tmp_path):
    deck = ("* odring test\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\necho \"odring point p\"\n"
            "meas tran never when v(a)=5 rise=1\necho \"odring end\"\n.endc\n.end\n")
    with pytest.raises(JobError, match="line") as caught:
        run_jobs([Job("bad", deck)], 1, tmp_path, progress=False)
    reason = caught.value.reason
    assert reason.startswith("1 of 1 jobs failed: bad: ngspice reported ") and "never" in reason
    assert "line" not in reason and str(tmp_path) not in reason and "\n" not in reason


def test_partial_needs_the_end_mark():
    with pytest.raises(JobError, match="did not finish"):
        parse_log(PARTIAL.replace("odring end\n", ""), partial=True)


def test_partial_read_of_a_job_never_run(tmp_path):
    with pytest.raises(JobError, match="no run.log"):
        read_partial(Job("never_run", "* odring never run\n"), tmp_path)


@pytest.mark.ngspice
def test_partial_read_of_a_failed_ngspice_run(tmp_path):
    deck = ("* odring test\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\necho \"odring point p\"\n"
            "meas tran never when v(a)=5 rise=1\nmeas tran late find v(a) at=1.5n\necho \"odring end\"\n.endc\n.end\n")
    job = Job("bad", deck)
    with pytest.raises(JobError, match="never"):
        run_jobs([job], 1, tmp_path, progress=False)
    result = read_partial(job, tmp_path)
    assert result.value("p", "late") == pytest.approx(1.0)
    with pytest.raises(JobError, match="no value never"):
        result.value("p", "never")


# cached runs

SMALL = ("* odring small deck\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\n"
         + "".join(f"alter v1 dc={volts}\nop\nlet vb = v(b)\necho \"odring point p{volts}\"\nprint vb\n"
                   for volts in (1, 2, 3))
         + "echo \"odring end\"\n.endc\n.end\n")


def finished(tmp_path):
    result = run_jobs([Job("small", SMALL)], 1, tmp_path, progress=False)["small"]
    assert [result.value(f"p{volts}", "vb") for volts in (1, 2, 3)] == pytest.approx([0.5, 1.0, 1.5])
    return result.log


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: "",
    lambda text: text.replace("odring end", ""),
    lambda text: text.replace("1.000000e+00", "1.001000e+00", 1),
])
def test_a_damaged_cached_log_is_run_again(tmp_path, capsys, damage):
    log = finished(tmp_path)
    text = log.read_text()
    assert "1.000000e+00" in text
    log.write_text(damage(text))
    result = run_jobs([Job("small", SMALL)], 1, tmp_path, progress=False)["small"]
    assert "is damaged" in capsys.readouterr().err
    assert result.value("p2", "vb") == pytest.approx(1.0, abs=1e-9)
    assert log.read_text() == text


def test_an_intact_cached_log_is_not_run_again(tmp_path, capsys):
    log = finished(tmp_path)
    stamp = log.stat().st_mtime_ns
    run_jobs([Job("small", SMALL)], 1, tmp_path, progress=False)
    assert log.stat().st_mtime_ns == stamp and "damaged" not in capsys.readouterr().err


# interrupts

@pytest.fixture
def sleeping(monkeypatch):
    # each fake run marks its start in its folder and sleeps
    monkeypatch.setattr(runner, "SIMULATOR", (sys.executable, "-c",
                                               "import time; open('started', 'w').close(); time.sleep(20)"))
    yield
    runner.STOP.clear()


def test_an_interrupt_starts_no_further_job(tmp_path, sleeping):
    jobs = [Job(f"sleep{number}", f"* odring sleep {number}\n") for number in range(8)]
    outcome = {}

    def run():
        try:
            run_jobs(jobs, 2, tmp_path, progress=False)
        except JobError as error:
            outcome["error"] = error

    thread = threading.Thread(target=run)
    thread.start()
    deadline = time.monotonic() + 10
    while len(list(tmp_path.glob("*/started"))) < 2 and time.monotonic() < deadline:
        time.sleep(0.05)
    assert len(list(tmp_path.glob("*/started"))) == 2
    runner.stop()
    thread.join(timeout=5)
    assert not thread.is_alive()
    assert isinstance(outcome["error"], Interrupted)
    assert len(list(tmp_path.glob("*/started"))) == 2
    assert not list(tmp_path.glob("*/done"))


def test_a_ctrl_c_stops_the_command_within_seconds(tmp_path):
    script = f"""
import sys
from pathlib import Path
from odring import cli, runner
from odring.runner import Job, run_jobs

def sleepers(args):
    run_jobs([Job(f"sleep{{number}}", f"* odring sleep {{number}}") for number in range(8)], 2, Path({str(tmp_path)!r}),
             progress=False)
    return 0

runner.SIMULATOR = (sys.executable, "-c", "import time; open('started', 'w').close(); time.sleep(20)")
cli.dispatch = sleepers
sys.exit(cli.main(["pending"]))
"""
    process = subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, stderr=subprocess.PIPE, text=True)
    deadline = time.monotonic() + 20
    while len(list(tmp_path.glob("*/started"))) < 2 and time.monotonic() < deadline:
        time.sleep(0.05)
    process.send_signal(signal.SIGINT)
    started = time.monotonic()
    code = process.wait(timeout=10)
    assert time.monotonic() - started < 5
    assert code == 130 and "interrupted" in process.stderr.read()
    assert len(list(tmp_path.glob("*/started"))) == 2


def test_a_shared_lock_limits_runs_across_calls(monkeypatch, tmp_path):
    running, peak, guard = [0], [0], threading.Lock()

    def fake_run(job, root):
        with guard:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with guard:
            running[0] -= 1
        return runner.Result(job.name, tmp_path)

    monkeypatch.setattr(runner, "run_job", fake_run)

    def two_stages(lock):
        peak[0] = 0
        stages = [threading.Thread(target=run_jobs, args=([Job(f"{stage}{k}", "") for k in range(3)], 3, tmp_path,
                                                          False, lock)) for stage in "ab"]
        for thread in stages:
            thread.start()
        for thread in stages:
            thread.join()
        return peak[0]

    assert two_stages(threading.Semaphore(2)) == 2
    # without the lock each call keeps to its own three workers only
    assert two_stages(None) > 2


# a bisection deck's abort on the last step at its stop

ABORT_LOG = """\
odring point s0
 Reference value :  8.11837e-09doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 5e-24: trouble with node "vin_d#branch"

tran simulation(s) aborted

q_end               =  1.8
odring end
"""


def test_an_abort_at_a_stop_time_loses_no_value():
    # 12.01037 ns is printed to six digits
    points = parse_log(ABORT_LOG.format(time="1.20104e-08"), measures_may_fail=True, stops=(12.01037e-9,))
    assert points == {"s0": {"q_end": 1.8}}


def test_an_abort_off_the_stop_times_fails():
    # 0.02 ps away from the stop is past the six printed digits
    with pytest.raises(JobError, match="Timestep too small"):
        parse_log(ABORT_LOG.format(time="1.20106e-08"), measures_may_fail=True, stops=(12.01037e-9,))
    with pytest.raises(JobError, match="Timestep too small"):
        parse_log(ABORT_LOG.format(time="1.20104e-08"), measures_may_fail=True)
    # a second abort line without its stop is still a failure
    text = ABORT_LOG.format(time="1.20104e-08").replace("q_end", "tran simulation(s) aborted\nq_end", 1)
    with pytest.raises(JobError, match="aborted"):
        parse_log(text, measures_may_fail=True, stops=(12.01037e-9,))
