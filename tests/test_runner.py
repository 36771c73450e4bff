import pytest

from odring.runner import Job, JobError, parse_log, run_jobs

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
