import pytest

from odring import loop_rows, loops
from odring.decks import point_label
from odring.runner import Job, run_jobs

from conftest import workers

pytestmark = pytest.mark.ngspice


def separate_deck(deck: str, vdd: float, temp: float) -> str:
    """The same bench written for one point, with no alterparam, reset or option temp."""
    lines = []
    for line in deck.splitlines():
        if line.startswith((".param vdd=", ".temp ")):
            line = f".param vdd={vdd:g}" if line.startswith(".param") else f".temp {temp:g}"
        if line.startswith(("alterparam", "reset", "option temp")):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_batched_temperature_matches_a_separate_deck(kit, shared_runs):
    batched = loops.bench_deck(kit, "dlxtp_1", ("inv_2",), [(1.8, 25.0), (1.6, 125.0)])
    alone = separate_deck(loops.bench_deck(kit, "dlxtp_1", ("inv_2",), [(1.6, 125.0)]), 1.6, 125.0)
    assert "reset" not in alone and ".temp 125" in alone
    results = run_jobs([Job("batched", batched), Job("alone", alone)], workers(), shared_runs, progress=False)
    label = point_label(1.6, 125.0)
    for name in ("t0_d_rise", "t0_d_fall", "r0_s6_rise"):
        assert results["batched"].value(label, name) == pytest.approx(results["alone"].value(label, name), rel=1e-6)
    assert results["batched"].value(label, "t0_d_rise") != pytest.approx(
        results["batched"].value(point_label(1.8, 25.0), "t0_d_rise"), rel=0.02)


# Both run the same 1 ps ring, so they share a worker and its cached runs.
@pytest.mark.xdist_group("dlxtp_1_ring")
def test_ring_agrees_with_the_direct_bench(kit, shared_runs):
    rows = loop_rows.loop_points(kit, {"dlxtp_1": "inv_2"}, [1.8], [25.0], workers(), shared_runs)
    assert len(rows) == 1 and not rows[0].failed
    for comparison in rows[0].comparisons:
        assert comparison.passed, comparison
    ring = rows[0].ring
    # period and delay in the range a 10-inverter ring with a latch gives
    assert 0.8 < ring["period_test"] < 1.3 and 0.15 < ring["d"] < 0.25
    assert ring["d_rise"] + ring["d_fall"] == pytest.approx(ring["period_test"] - ring["period_reference"])
    assert ring["d_rise"] > ring["d_fall"]


@pytest.mark.xdist_group("dlxtp_1_ring")
def test_halving_the_step_moves_d_by_less_than_two_per_mille(kit, shared_runs):
    coarse = loop_rows.loop_points(kit, {"dlxtp_1": "inv_2"}, [1.8], [25.0], workers(), shared_runs, max_step_ps=1.0)
    fine = loop_rows.loop_points(kit, {"dlxtp_1": "inv_2"}, [1.8], [25.0], workers(), shared_runs, max_step_ps=0.5)
    for quantity in ("d", "d_rise", "d_fall"):
        assert fine[0].ring[quantity] == pytest.approx(coarse[0].ring[quantity], rel=0.002)
