from pathlib import Path

import pytest

from odring.corners import read_coefficients


def test_one_fitted_value_by_hand_from_the_committed_coefficients():
    from pathlib import Path
    path = Path(__file__).parents[1] / "reports" / "coefficients.csv"
    fit = read_coefficients(path)[("dlxtp_1/D->Q", "rise")]
    row = next(line.split(",") for line in path.read_text().splitlines() if line.startswith("dlxtp_1/D->Q,rise,"))
    d0_ps, sc, vt, alpha, tc, tcv = (float(value) for value in row[5:11])

    # d = SC * d0 * (V / 1.8) * ((1.8 - Vt) / (V - Vt)) ** alpha * (1 + (TC + TCV * (V - 1.8)) * (T - 25))
    # at 1.60 V and 125 °C
    scale = (1.6 / 1.8) * ((1.8 - vt) / (1.6 - vt)) ** alpha
    by_hand = sc * d0_ps * scale * (1 + (tc + tcv * (1.6 - 1.8)) * (125 - 25))
    assert 1e3 * fit.predict(125, 1.6) == pytest.approx(by_hand, rel=1e-12)
    # at 1.80 V and 25 °C the supply and temperature terms are 1
    assert 1e3 * fit.predict(25, 1.8) == pytest.approx(sc * d0_ps, rel=1e-12)
