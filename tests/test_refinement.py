import pytest

from odring.refinement import RefinementError, limit_for, on_grid, refine


# refinement on synthetic functions

class Fake:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return [{"delay": self.function(x, y), "slope": 2 * self.function(x, y)} for x, y in points]


def test_plane_needs_no_insertion():
    fake = Fake(lambda x, y: 0.1 + 0.2 * x + 0.03 * y + 0.01 * x * y)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], fake)
    assert result.inserted == {"index_1": [], "index_2": []}
    assert result.misses == []
    assert len(fake.calls) == 1


def test_curve_gets_breakpoints():
    # The parabola misses its midpoints by 0.25, more than 1.5% of about 10, and its
    # quarter points by 0.0625, which is inside the limit. Failing centres split index_2 too.
    fake = Fake(lambda x, y: x * x + 10 + y)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], fake)
    assert result.inserted == {"index_1": [0.5, 1.5], "index_2": [0.5]}
    assert result.misses == []
    table = result.tables["delay"]
    assert table.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert table.values[1][2] == pytest.approx(11.25)
    assert len(fake.calls) == 2
    simulated = [point for call in fake.calls for point in call]
    assert len(simulated) == len(set(simulated))


def test_step_is_reported():
    fake = Fake(lambda x, y: 10.0 if x < 0.3 else 11.0)
    result = refine([0.0, 1.0], [0.0, 1.0], fake, key="fake D->Q")
    assert result.inserted["index_1"] == [0.25, 0.375, 0.5]
    assert len(fake.calls) == 4
    assert {miss.table for miss in result.misses} == {"delay", "slope"}
    miss = next(miss for miss in result.misses if miss.table == "delay")
    assert miss.index_1 == 0.3125
    assert miss.error == pytest.approx(0.5)
    assert "fake D->Q delay" in str(miss)


def quadratic(curvature):
    # midpoint error at x = 0.5 is curvature / 4 on a value of 1 + curvature / 4 (ns)
    return Fake(lambda x, y: 1.0 + curvature * x * x + 0.01 * y)


def test_limit_just_inside_and_just_past():
    # 1.4% and 1.6% off at the first midpoint, against 1.5%
    inside = refine([0.0, 1.0, 2.0], [0.0, 1.0], quadratic(4 * 0.014 / (1 - 0.014)), rounds=0)
    past = refine([0.0, 1.0, 2.0], [0.0, 1.0], quadratic(4 * 0.016 / (1 - 0.016)), rounds=0)
    assert inside.misses == []
    assert {miss.index_1 for miss in past.misses} == {0.5}


def test_absolute_floor_on_short_values():
    assert limit_for(0.010) == pytest.approx(0.0006)
    assert limit_for(0.100) == pytest.approx(0.0015)
    # 0.5 ps off a 10.5 ps value is 4.8% but under the 0.6 ps floor, and 0.7 ps is past it
    def single(curvature):
        return lambda points: [{"delay": 0.01 + curvature * x * x} for x, _ in points]
    assert refine([0.0, 1.0], [0.0, 1.0], single(0.002), rounds=0).misses == []
    assert len(refine([0.0, 1.0], [0.0, 1.0], single(0.0028), rounds=0).misses) == 3


# tables on a given grid

def test_on_grid_simulates_the_grid_alone():
    fake = Fake(lambda x, y: x * x + 10 + y)
    result = on_grid([0.0, 0.5, 1.0, 2.0], [0.0, 1.0], fake, ([0.0, 1.0, 2.0], [0.0, 1.0]), key="fake D->Q")
    assert fake.calls == [[(x, y) for x in (0.0, 0.5, 1.0, 2.0) for y in (0.0, 1.0)]]
    assert result.inserted == {"index_1": [0.5], "index_2": []}
    assert not result.probed and result.misses == []
    assert result.tables["delay"].values[1] == [10.25, 11.25]


def test_on_grid_needs_the_kit_breakpoints():
    with pytest.raises(RefinementError, match="lacks the breakpoints"):
        on_grid([0.0, 2.0], [0.0, 1.0], Fake(lambda x, y: 1.0), ([0.0, 1.0, 2.0], [0.0, 1.0]))
