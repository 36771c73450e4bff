import math

import pytest

from odring.plot import plot_arc

TEMPS = (-40.0, 20.0, 70.0, 125.0)


def arc_data():
    measured, fitted, unseen = {}, {}, {}
    for supply, scale in ((1.60, 1.3), (1.80, 1.0), (1.95, 0.85)):
        measured[supply] = [(temp, scale * (90.0 + 0.1 * temp)) for temp in TEMPS]
        fitted[supply] = [(temp, scale * (90.0 + 0.1 * temp)) for temp in range(-40, 126, 5)]
        unseen[supply] = [(45.0, scale * 94.6)]
    return measured, fitted, unseen


def test_png_is_repeatable(tmp_path):
    measured, fitted, unseen = arc_data()
    first = plot_arc(tmp_path / "plots" / "a.png", "dfxtp_1 CLK to Q rise", measured, fitted, unseen, "odring plot")
    second = plot_arc(tmp_path / "plots" / "b.png", "dfxtp_1 CLK to Q rise", measured, fitted, unseen, "odring plot")
    assert first.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert first.read_bytes() == second.read_bytes()


def test_bad_data_fails(tmp_path):
    measured, fitted, unseen = arc_data()
    with pytest.raises(ValueError):
        plot_arc(tmp_path / "a.png", "arc", {}, fitted, unseen, "odring plot")
    with pytest.raises(ValueError):
        plot_arc(tmp_path / "a.png", "arc", {**measured, 1.60: []}, fitted, unseen, "odring plot")
    with pytest.raises(ValueError):
        plot_arc(tmp_path / "a.png", "arc", {**measured, 1.60: [(20.0, math.nan)]}, fitted, unseen, "odring plot")
    assert not (tmp_path / "a.png").exists()
