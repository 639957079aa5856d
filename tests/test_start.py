import math

import pytest

from tenvara import start

GOOD = {"missing_cycles": 0, "z_release_mv": 1.5, "duty_pct": 50.1, "settle_us": 0.4, "z_drift_mv": 0.02}


def test_a_settled_start_passes():
    assert start.verdict(GOOD)


@pytest.mark.parametrize("figure, value", [("missing_cycles", 1), ("duty_pct", 47.9), ("duty_pct", 52.1),
                                           ("settle_us", math.inf), ("z_drift_mv", 0.6), ("z_drift_mv", -0.6)])
def test_a_stopped_clock_or_unsettled_duty_fails(figure, value):
    assert not start.verdict(GOOD | {figure: value})
