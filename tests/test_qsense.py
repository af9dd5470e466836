import shutil

import pytest

from benches import qsense

SKEW = 2e-12


@pytest.mark.parametrize("skew, expected", [(SKEW, 1), (-SKEW, 0)])
def test_decision_follows_the_skew_of_clk_q(tmp_path, skew, expected):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    site = qsense.Site("qsense_test", "tt", folder=tmp_path)
    decided, difference = qsense.decision(site, skew)
    assert decided == expected, f"quad_hi {decided} with avg_b - avg_a at {difference * 1e3:.3g} mV"
