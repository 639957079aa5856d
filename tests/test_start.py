import math

import numpy as np
import pytest

from tenvara import measure, start

GOOD = {"missing_cycles": 0, "z_release_mv": 1.5, "duty_pct": 50.1, "settle_us": 0.4, "z_drift_mv": 0.02}


def test_a_settled_start_passes():
    assert start.verdict(GOOD)


@pytest.mark.parametrize("figure, value", [("missing_cycles", 1), ("duty_pct", 47.9), ("duty_pct", 52.1),
                                           ("settle_us", math.inf), ("z_drift_mv", 0.6), ("z_drift_mv", -0.6)])
def test_a_stopped_clock_or_unsettled_duty_fails(figure, value):
    assert not start.verdict(GOOD | {figure: value})


# recovery from a stopped load clock

VDD = 1.2
EDGE = 10e-12
PERIOD = 1e-9


def wave(pulses, stop):
    """Piecewise-linear clock from (rise, fall) pairs, low elsewhere, up to stop."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    time, value = np.array(points).T
    return time, value


def running(first, stop, duty, period=PERIOD):
    rises = np.arange(first, stop - 0.6 * period, period)
    return [(rise, rise + duty * period) for rise in rises]


def test_clock_back_is_the_first_edge_of_the_unbroken_run():
    pulses = [(150e-9, 150.4e-9)] + running(151.5e-9, 400e-9, 0.5)
    time, value = wave(pulses, 399.2e-9)
    assert measure.clock_back(time, value, VDD / 2, PERIOD, 100e-9) == pytest.approx(151.5e-9, abs=1e-13)


def test_clock_back_is_none_when_the_clock_stops_again():
    time, value = wave(running(150e-9, 300e-9, 0.5), 400e-9)
    assert measure.clock_back(time, value, VDD / 2, PERIOD, 100e-9) is None


def test_clock_back_needs_two_periods_after_start():
    time, value = wave(running(150e-9, 300e-9, 0.5), 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.clock_back(time, value, VDD / 2, PERIOD, 299e-9)


def test_duty_before_reads_the_cycles_ahead_of_stop():
    pulses = running(10e-9, 100e-9, 0.45) + running(100e-9, 200e-9, 0.55)
    time, value = wave(pulses, 200e-9)
    assert measure.duty_before(time, value, VDD / 2, 100e-9, 50) == pytest.approx(0.45, abs=1e-6)
    assert measure.duty_before(time, value, VDD / 2, 199e-9, 50) == pytest.approx(0.55, abs=1e-6)


def test_duty_before_of_the_inverted_clock_is_the_low_share():
    time, value = wave(running(10e-9, 100e-9, 0.45), 100e-9)
    assert measure.duty_before(time, VDD - value, VDD / 2, 99e-9, 50) == pytest.approx(0.55, abs=1e-6)


def test_duty_before_needs_enough_cycles():
    time, value = wave(running(10e-9, 100e-9, 0.45), 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.duty_before(time, value, VDD / 2, 40e-9, 50)


def recovery(pulse_start=115e-9, width=64 * 16e-9, back=315e-9, duty=0.5, count=1):
    stop = 3.1e-6
    time, clock = wave(running(back, stop, duty), stop)
    points = [(0.0, VDD)]
    for index in range(count):
        fall = pulse_start + index * 2 * width
        points += [(fall, VDD), (fall + EDGE, 0.0), (fall + width, 0.0), (fall + width + EDGE, VDD)]
    state_time, enable = np.array(points + [(stop, VDD)]).T
    split = np.full_like(state_time, 0.6)
    return time, clock, clock, state_time, split, split, enable, VDD / 2, PERIOD, 1


def test_recovery_counts_reference_cycles_from_the_pulse():
    figures = start.recover_figures(*recovery())
    assert figures["load_edges_stopped"] == 0
    assert figures["back_ns"] == pytest.approx(200.0, abs=0.01)
    assert figures["back_ref_cycles"] == 13
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-4)
    assert start.recover_verdict(figures)


def test_recovery_reads_the_duty_at_three_microseconds():
    figures = start.recover_figures(*recovery(duty=0.47))
    assert figures["duty_pct"] == pytest.approx(47.0, abs=1e-4)
    assert not start.recover_verdict(figures)


def test_recovery_with_a_clock_that_never_stopped_fails():
    time, clock, *rest = recovery(back=20e-9)
    figures = start.recover_figures(time, clock, *rest)
    assert figures["load_edges_stopped"] > 0
    assert not start.recover_verdict(figures)


@pytest.mark.parametrize("change", [{"width": 32 * 16e-9}, {"count": 2}])
def test_recovery_with_a_wrong_pulse_fails(change):
    with pytest.raises(measure.MeasureError):
        start.recover_figures(*recovery(**change))


RECOVERED = {"load_edges_stopped": 0, "back_ref_cycles": 13, "duty_pct": 50.2}


@pytest.mark.parametrize("figure, value", [("load_edges_stopped", 1), ("back_ref_cycles", math.inf),
                                           ("duty_pct", 48.9), ("duty_pct", 51.1), ("duty_pct", math.nan)])
def test_a_recovery_that_is_not_back_or_off_duty_fails(figure, value):
    assert start.recover_verdict(RECOVERED)
    assert not start.recover_verdict(RECOVERED | {figure: value})


def hold(back):
    stop = 512e-9
    pulses = running(back, stop, 0.5) if back is not None else []
    time, clock = wave(pulses, stop)
    state_time = np.array([0.0, stop])
    enable = np.full(2, VDD)
    split = np.full(2, 0.5)
    return time, clock, clock, state_time, split, split, enable, VDD / 2, PERIOD, 0


def test_a_held_stop_has_no_edges_and_no_verdict():
    figures = start.recover_figures(*hold(None))
    assert figures["load_edges_stopped"] == 0 and figures["first_edge_ns"] == math.inf
    assert figures["z_start_mv"] == pytest.approx(500.0)
    assert start.recover_verdict(figures) is None


def test_a_clock_that_restarts_alone_shows_its_first_edge():
    figures = start.recover_figures(*hold(200e-9))
    assert figures["first_edge_ns"] == pytest.approx(200.0, abs=1e-3)
    assert figures["load_edges_stopped"] == 312


def test_a_hold_run_with_pwcl_en_low_fails():
    time, clock, load_div2, state_time, z_split, vc_split, enable, *rest = hold(None)
    with pytest.raises(measure.MeasureError):
        start.recover_figures(time, clock, load_div2, state_time, z_split, vc_split, enable * 0, *rest)
