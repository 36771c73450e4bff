import json

import pytest

from conftest import CASES
from odring import loops
from odring.model import NOMINAL


def crossings_with_gap(gap: float, period: float = 1.0, cycles: int = 16) -> list[float]:
    """Rising crossings whose second half runs slower by gap, relative to the period."""
    half = cycles // 2
    first = [k * period for k in range(half + 1)]
    slower = period * (1 + gap)
    return first + [first[-1] + k * slower for k in range(1, half + 1)]


def test_settling_limits():
    assert loops.settling(crossings_with_gap(0.00004))[2] < loops.SETTLE_LIMIT
    assert loops.settling(crossings_with_gap(0.00006))[2] > loops.SETTLE_LIMIT
    assert loops.settling(crossings_with_gap(-0.00006))[2] > loops.SETTLE_LIMIT


def test_settling_bad_crossings_fail():
    with pytest.raises(ValueError):
        loops.settling([0.0, 1.0])
    with pytest.raises(ValueError):
        loops.settling([0.0, 1.0, 0.5])
    with pytest.raises(ValueError):
        loops.settling([0.0, 1.0, 2.0, 3.0])


def test_split_of_known_delays():
    # rest of the loop: 0.30 ns up and 0.40 ns down; SUT rise 0.20 ns, fall 0.10 ns
    reference = loops.RingPoint(0.70, (0.70, 0.70), 0.0, high_q_ns=0.0, high_n5_ns=0.30, cycles=16)
    test = loops.RingPoint(1.00, (1.00, 1.00), 0.0, high_q_ns=0.40, high_n5_ns=0.0, cycles=16)
    delay = loops.loop_delay(test, reference)
    assert delay.d == pytest.approx(0.15)
    assert delay.d_fall == pytest.approx(0.10)
    assert delay.d_rise == pytest.approx(0.20)


def test_ring_point_needs_every_measure():
    values = {f"r{k}": k * 1e-9 for k in range(5, 22)}
    values.update({f"hq{k}": 0.4e-9 for k in range(5, 21)})
    values.update({f"hn{k}": 0.3e-9 for k in range(5, 21)})
    assert loops.ring_point(values, 16).high_q_ns == pytest.approx(0.4)
    del values["hn12"]
    with pytest.raises(ValueError, match="hn12"):
        loops.ring_point(values, 16)


def chain(n5, q):
    return loops.BenchChain(0.2, 0.1, q_transition=q, n5_transition=n5, stage6=(0.02, 0.03), period_estimate=1.0)


def test_stage5_choice_in_both_orders():
    near, far = chain((0.031, 0.018), (0.030, 0.017)), chain((0.046, 0.019), (0.030, 0.017))
    assert loops.choose_stage5({"inv_1": far, "inv_2": near})[0] == "inv_2"
    assert loops.choose_stage5({"inv_2": near, "inv_1": far})[0] == "inv_2"
    assert loops.choose_stage5({"inv_1": near, "inv_2": far})[0] == "inv_1"


def test_stage5_choice_over_the_wider_set_in_both_orders():
    # clkinv_4 is 2% off on its worse edge, inv_8 3%, inv_1 40%
    sharp, close, slow = chain((0.0153, 0.0102), (0.0150, 0.0100)), chain((0.0154, 0.0103), (0.0150, 0.0100)), \
        chain((0.021, 0.014), (0.0150, 0.0100))
    assert loops.choose_stage5({"inv_1": slow, "inv_8": close, "clkinv_4": sharp})[0] == "clkinv_4"
    assert loops.choose_stage5({"clkinv_4": sharp, "inv_8": close, "inv_1": slow})[0] == "clkinv_4"
    assert loops.choose_stage5({"clkinv_4": close, "inv_8": sharp, "inv_1": slow})[0] == "inv_8"
    # an equal gap goes to the size listed first in STAGE5_SIZES
    assert loops.choose_stage5({"clkinv_8": close, "inv_6": close})[0] == "inv_6"


def test_stage5_gap_just_past_the_limit():
    assert loops.choose_stage5({"inv_8": chain((0.016485, 0.0101), (0.0150, 0.0100))})[2]
    assert not loops.choose_stage5({"inv_8": chain((0.016515, 0.0101), (0.0150, 0.0100))})[2]


def test_stage5_limit():
    assert loops.choose_stage5({"inv_1": chain((0.0327, 0.017), (0.030, 0.017))})[2]
    assert not loops.choose_stage5({"inv_1": chain((0.0333, 0.017), (0.030, 0.017))})[2]


def test_matched_loading_on_generated_decks(kit):
    point = [(NOMINAL[0], NOMINAL[1], 1.0)]
    for cell in ("dlxtp_1", "dlclkp_1", "dlxtn_2", "sdlclkp_4"):
        for size in ("inv_2", "inv_8", "clkinv_8"):
            test = loops.ring_deck(kit, cell, "test", size, point)
            reference = loops.ring_deck(kit, cell, "reference", size, point)
            assert loops.matched_loading(kit, test, reference).passed, (cell, size)


def test_matched_loading_of_the_hdll_rings(tmp_path):
    from odring.kit import open_kit
    from odring.views import view_kit
    hdll = view_kit(open_kit("sky130hdll"), "plain", ["dlxtn_2", "sdlclkp_4"], tmp_path, 1)
    point = [(NOMINAL[0], NOMINAL[1], 1.0)]
    for cell in ("dlxtn_2", "sdlclkp_4"):
        for size in loops.STAGE5_SIZES:
            test = loops.ring_deck(hdll, cell, "test", size, point)
            reference = loops.ring_deck(hdll, cell, "reference", size, point)
            assert "sky130_fd_sc_hdll__inv_1" in test and "sky130_fd_sc_hd__" not in test
            assert loops.matched_loading(hdll, test, reference).passed, (cell, size)


def test_matched_loading_sees_a_missing_sut(kit):
    point = [(NOMINAL[0], NOMINAL[1], 1.0)]
    test = loops.ring_deck(kit, "dlxtp_1", "test", "inv_1", point)
    reference = loops.ring_deck(kit, "dlxtp_1", "reference", "inv_1", point)
    lines = [line.replace(" n5 ", " nx ", 1) if line.startswith("xsut") else line for line in reference.splitlines()]
    result = loops.matched_loading(kit, test, "\n".join(lines))
    assert not result.passed and "n5" in result.differences


def test_matched_loading_garbled_deck_fails(kit):
    with pytest.raises(ValueError):
        loops.matched_loading(kit, "* empty\n.end\n", "* empty\n.end\n")


def ring_case(name):
    return json.loads((CASES / f"{name}.json").read_text())["values"]


def test_settling_cases_from_measures():
    assert loops.ring_point(ring_case("settling_0p004pct"), 16).settled
    assert not loops.ring_point(ring_case("settling_0p006pct"), 16).settled
