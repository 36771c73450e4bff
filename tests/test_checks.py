import math

import pytest

from odring.checks import Comparison, worst


def test_five_percent_edge():
    assert Comparison("a", 104.9, 100.0).passed
    assert not Comparison("a", 105.1, 100.0).passed
    assert Comparison("a", 95.1, 100.0).passed
    assert not Comparison("a", 94.9, 100.0).passed


def test_two_ps_floor_on_short_delays():
    assert Comparison("a", 21.9, 20.0).passed
    assert not Comparison("a", 22.1, 20.0).passed
    assert Comparison("a", 20.0, 20.0).limit_ps == 2.0
    assert Comparison("a", 100.0, 100.0).limit_ps == pytest.approx(5.0)


def test_worst_in_both_orders():
    small, large = Comparison("small", 101.0, 100.0), Comparison("large", 96.0, 100.0)
    assert worst([small, large]).name == "large"
    assert worst([large, small]).name == "large"


def test_worst_weighs_the_floor():
    # 1.5 ps on 20 ps uses 75% of the 2 ps floor, 4 ps on 200 ps only 40%
    short, long = Comparison("short", 21.5, 20.0), Comparison("long", 204.0, 200.0)
    assert worst([short, long]).name == "short"
    assert worst([long, short]).name == "short"


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        Comparison("a", math.nan, 100.0)
    with pytest.raises(ValueError):
        Comparison("a", 100.0, None)
