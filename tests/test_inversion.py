import math

import pytest

from odring.inversion import find_in_rows, find_inversion

TEMPS = [20.0, 30.0, 45.0, 60.0, 70.0]


def parabola(vertex, curvature=0.002, floor=100.0):
    return [floor + curvature * (temp - vertex) ** 2 for temp in TEMPS]


def test_minimum_in_the_last_interval():
    for vertex in (65.0, 67.0):
        found = find_inversion(TEMPS, parabola(vertex), 0.1)
        assert found.kind == "inversion" and not found.at_end
        assert found.minimum_temp == pytest.approx(vertex, abs=0.5)
        assert found.minimum_ps == pytest.approx(100.0)
        assert found.depth_ps == pytest.approx(0.002 * (20.0 - vertex) ** 2)


def test_minimum_inside():
    found = find_inversion(TEMPS, parabola(40.0), 0.1)
    assert found.kind == "inversion"
    assert found.minimum_temp == pytest.approx(40.0)
    assert found.depth_ps == pytest.approx(0.8)
    assert found.describe() == "inversion, minimum at 40.0 °C (0.80 ps below 20 °C)"


def test_rising_and_falling():
    rising = find_inversion(TEMPS, [10.0 + 0.1 * temp for temp in TEMPS], 0.1)
    assert (rising.kind, rising.minimum_temp, rising.minimum_ps, rising.depth_ps) == ("none", 20.0, 12.0, 0.0)
    assert rising.describe() == "none, delay rises from 20 °C"

    for delays in ([20.0 - 0.1 * temp for temp in TEMPS], parabola(90.0)):
        falling = find_inversion(TEMPS, delays, 0.1)
        assert falling.kind == "inversion" and falling.at_end
        assert falling.minimum_temp == 70.0
        assert falling.minimum_ps == pytest.approx(delays[-1])
        assert "minimum at or past 70 °C" in falling.describe()


def test_flat_limit():
    # the depth is 400 times the curvature, against a limit of 0.2 ps
    flat = find_inversion(TEMPS, parabola(40.0, curvature=0.19 / 400), 0.1)
    assert flat.kind == "flat"
    assert flat.describe() == "flat within 0.20 ps"
    assert find_inversion(TEMPS, parabola(40.0, curvature=0.21 / 400), 0.1).kind == "inversion"


def test_smallest_in_both_orders():
    assert find_inversion(TEMPS, [2.0, 2.1, 3.0, 4.0, 5.0], 0.01).kind == "none"
    assert find_inversion(TEMPS, [2.1, 2.0, 3.0, 4.0, 5.0], 0.01).kind == "inversion"

    last = find_inversion(TEMPS, [5.0, 4.0, 2.3, 2.1, 2.0], 0.01)
    assert last.at_end and last.minimum_temp == 70.0
    inner = find_inversion(TEMPS, [5.0, 4.0, 2.3, 2.0, 2.1], 0.01)
    assert not inner.at_end and 60.0 < inner.minimum_temp < 61.0


def test_vertex_by_hand():
    # slopes (9 - 10) / 15 = -1/15 and (9.5 - 9) / 15 = 1/30, curvature (1/30 + 1/15) / 30 = 1/300
    # vertex (30 + 45) / 2 + (1/15) / (2/300) = 37.5 + 10 = 47.5
    # value 9 - (47.5 - 45)**2 / 300 = 9 - 6.25 / 300
    found = find_inversion([30.0, 45.0, 60.0], [10.0, 9.0, 9.5], 0.1)
    assert found.minimum_temp == pytest.approx(47.5, abs=1e-9)
    assert found.minimum_ps == pytest.approx(9.0 - 6.25 / 300.0, abs=1e-9)
    assert found.depth_ps == pytest.approx(1.0 + 6.25 / 300.0, abs=1e-9)


def test_rows_in_any_order():
    rows = [{"temp_c": str(temp), "delay_ps": str(delay)} for temp, delay in zip(TEMPS, parabola(40.0))]
    found = find_in_rows(rows[::-1], "delay_ps", 0.1)
    assert found.minimum_temp == pytest.approx(40.0)


def test_bad_inputs_fail():
    delays = parabola(40.0)
    for temps in ([20.0, 45.0, 30.0, 60.0, 70.0], [20.0, 30.0, 30.0, 60.0, 70.0], [20.0, math.nan, 45.0, 60.0, 70.0]):
        with pytest.raises(ValueError):
            find_inversion(temps, delays, 0.1)
    with pytest.raises(ValueError):
        find_inversion(TEMPS, delays[:2] + [math.nan] + delays[3:], 0.1)
    with pytest.raises(ValueError):
        find_inversion([20.0, 70.0], [1.0, 0.9], 0.1)
    with pytest.raises(ValueError):
        find_inversion(TEMPS, delays[:4], 0.1)
    with pytest.raises(ValueError):
        find_inversion(TEMPS, delays, 0.0)


def test_bad_rows_fail():
    rows = [{"temp_c": str(temp), "delay_ps": str(delay)} for temp, delay in zip(TEMPS, parabola(40.0))]
    with pytest.raises(ValueError, match="temp_c"):
        find_in_rows(rows[:2] + [{"delay_ps": "100.0"}] + rows[3:], "delay_ps", 0.1)
    with pytest.raises(ValueError, match="delay_ps"):
        find_in_rows(rows[:2] + [{"temp_c": "45", "delay_ps": "fast"}] + rows[3:], "delay_ps", 0.1)
