import math

import pytest

from odring.model import Table
from odring.step_rule import STEP_SHARE, BaseFirst, StepCheck, StepRule, compare, step_for, transitions

# faster transitions in ns at index_1 (slew) by index_2 (load); every corner differs
FASTEST = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[0.02, 0.08, 0.60], [0.03, 0.09, 0.70], [0.05, 0.12, 0.90]])


def test_step_from_a_transition():
    # 1% of 50 ps is 0.5 ps, so the floor of 1 ps holds; 1% of 3 ns would be 30 ps, so 20 ps
    assert step_for(0.05, 0.01) == 1.0
    assert step_for(3.0, 0.01) == 20.0
    assert step_for(0.5, 0.01) == 5.0
    # 2% of 0.333 ns is 6.66 ps, kept on a 0.1 ps grid below it
    assert step_for(0.333, 0.02) == 6.6


@pytest.mark.parametrize("transition", [0.0, -0.1, math.nan, math.inf])
def test_bad_transition_fails(transition):
    with pytest.raises(ValueError):
        step_for(transition, 0.01)


def test_rule_takes_the_fastest_corner_off_the_grid():
    rule = StepRule(FASTEST, 0.01)
    # inside the last cell of both axes: corners 0.09, 0.70, 0.12, 0.90, fastest 0.09 ns
    assert rule(0.5, 0.05) == 1.0
    # last index_1 interval, first index_2 interval: corners 0.03, 0.09, 0.05, 0.12
    assert rule(0.5, 0.005) == 1.0
    # on the last load breakpoint, between slews: 0.70 and 0.90, so 7 ps
    assert rule(0.5, 0.1) == 7.0
    # on a grid point exactly
    assert rule(1.0, 0.1) == 9.0
    with pytest.raises(ValueError, match="outside"):
        rule(1.5, 0.05)


def test_transitions_take_the_faster_edge():
    rise = Table([0.0, 1.0], [0.0, 1.0], [[1.0, 4.0], [2.0, 6.0]])
    fall = Table([0.0, 1.0], [0.0, 1.0], [[3.0, 3.0], [1.0, 7.0]])
    assert transitions({"rise_transition": rise, "fall_transition": fall}).values == [[1.0, 3.0], [1.0, 6.0]]
    assert transitions({"rise_transition": fall, "fall_transition": rise}).values == [[1.0, 3.0], [1.0, 6.0]]
    with pytest.raises(ValueError):
        transitions({"rise_transition": rise, "fall_transition": Table([0.0, 2.0], [0.0, 1.0], fall.values)})


def test_share_just_inside_and_past():
    inside = StepCheck("a/D->Q", 0.01, worst={"cell_rise": (0.0019, 0.1, 0.01), "cell_fall": (-0.0005, 0.1, 0.01)})
    past = StepCheck("a/D->Q", 0.01, worst={"cell_rise": (0.0019, 0.1, 0.01), "cell_fall": (-0.0021, 0.1, 0.01)})
    assert inside.passed and STEP_SHARE == 0.002
    assert not past.passed and past.largest == ("cell_fall", -0.0021)
    swapped = StepCheck("a/D->Q", 0.01, worst={"cell_fall": (-0.0021, 0.1, 0.01), "cell_rise": (0.0019, 0.1, 0.01)})
    assert swapped.largest == ("cell_fall", -0.0021)


class Recorder:
    """Stands in for an ArcRun: values from a formula, and the step each point was run with."""

    def __init__(self):
        self.step = None
        self.arc = type("Arc", (), {"key": "fake/D->Q"})()
        self.runs = []

    def __call__(self, points):
        self.runs.append([(point, self.step(*point) if self.step else 1.0) for point in points])
        return [{"rise_transition": 0.1 + 10 * load, "fall_transition": 0.2 + 10 * load, "cell_rise": slew}
                for slew, load in points]


def test_breakpoints_first_at_one_picosecond_then_the_rule():
    recorder = Recorder()
    simulate = BaseFirst(recorder, [0.0, 1.0], [0.0, 0.1], 0.01)
    points = [(0.5, 0.05), (0.0, 0.0), (1.0, 0.1), (0.0, 0.1), (1.0, 0.0), (1.0, 0.05)]
    values = simulate(points)
    assert [value["cell_rise"] for value in values] == [0.5, 0.0, 1.0, 0.0, 1.0, 1.0]
    first, second = recorder.runs
    assert {step for _, step in first} == {1.0} and len(first) == 4
    # between the loads, the faster corner is 0.1 ns, so 1 ps; on the 0.1 pF breakpoint 1.1 ns gives 11 ps
    assert dict(second) == {(0.5, 0.05): 1.0, (1.0, 0.05): 1.0}
    assert simulate([(0.5, 0.1)]) and recorder.runs[-1] == [((0.5, 0.1), 11.0)]


def test_the_rule_needs_every_breakpoint():
    simulate = BaseFirst(Recorder(), [0.0, 1.0], [0.0, 0.1], 0.01)
    with pytest.raises(ValueError, match="no 1 ps values"):
        simulate([(0.0, 0.0), (0.5, 0.05)])


def stepped(entries, scale):
    """Values of entries run at scale times their rule step, for a solver error of 0.012% a ps of step."""
    values = []
    for slew, load, step in entries:
        error = 1.2e-4 * scale * step
        values.append({"cell_rise": 0.2 * (1 + error), "cell_fall": 0.3 * (1 - error / 2),
                       "rise_transition": 0.1 + load, "fall_transition": 0.1 + load})
    return values


ENTRIES = [(0.5, 0.05, 7.0), (1.0, 0.1, 12.5), (1.0, 0.05, 9.0)]
FINE = stepped([(slew, load, 0.0) for slew, load, _ in ENTRIES], 1.0)
GRID = [(slew, load) for slew, load, _ in ENTRIES]


def test_a_rule_twice_too_coarse_fails_and_the_1ps_values_pass():
    # the adopted rule reaches 0.15% at its 12.5 ps step, and twice that step 0.30%
    adopted, coarse, same = (StepCheck("a/D->Q", 0.01) for _ in range(3))
    compare(adopted, stepped(ENTRIES, 1.0), FINE, GRID)
    compare(coarse, stepped(ENTRIES, 2.0), FINE, GRID)
    compare(same, FINE, FINE, GRID)
    assert adopted.passed and adopted.largest[1] == pytest.approx(0.0015)
    assert not coarse.passed and coarse.largest == ("cell_rise", pytest.approx(0.0030))
    assert coarse.worst["cell_fall"] == (pytest.approx(-0.0015), 1.0, 0.1)
    assert same.passed and same.largest[1] == 0.0

    # the same worst entry with the entries in the other order
    backwards = StepCheck("a/D->Q", 0.01)
    compare(backwards, stepped(ENTRIES, 2.0)[::-1], FINE[::-1], GRID[::-1])
    for name in ("cell_rise", "cell_fall"):
        assert backwards.worst[name] == coarse.worst[name]


@pytest.mark.parametrize("damage", [
    lambda values: values[:-1],
    lambda values: [{key: value for key, value in values[0].items() if key != "cell_fall"}] + values[1:],
    lambda values: [dict(values[0], cell_rise=math.nan)] + values[1:],
])
def test_missing_or_garbled_step_values_fail(damage):
    with pytest.raises(ValueError):
        compare(StepCheck("a/D->Q", 0.01), damage(stepped(ENTRIES, 1.0)), FINE, GRID)


def test_the_noise_runs_halve_the_step_below_its_floor_too():
    from odring.sweep import HalvedStep

    # 1% of 50 ps is 0.5 ps, floored at 1 ps by the rule; 1% of 730 ps is 7.3 ps
    fastest = Table([0.01, 1.5], [0.0005, 0.1], [[0.05, 0.73], [0.05, 0.73]])
    rule = StepRule(fastest, 0.01)
    assert (rule(0.01, 0.0005), rule(0.01, 0.1)) == (1.0, 7.3)
    assert (HalvedStep(rule)(0.01, 0.0005), HalvedStep(rule)(0.01, 0.1)) == (0.5, 3.65)
