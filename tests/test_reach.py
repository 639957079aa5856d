import numpy as np
import pytest

from tenvara import measure, reach

VDD = 1.2
EDGE = 10e-12


def write_case(folder, fclk, duty, skip=(), vc=0.9, vref=0.6):
    """wrdata files of one run: a clock at fclk with the given duty, the cycles in skip swallowed."""
    period = 1e-6 / fclk
    points = [(0.0, 0.0)]
    for cycle in range(30):
        if cycle in skip:
            continue
        rise = (cycle + 0.5) * period
        fall = rise + duty * period
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((30.4 * period, 0.0))
    time, clock = np.array(points).T
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, clock, time, clock, time, clock])
    np.savetxt(folder / "pwcl_reach_wave.txt", rows)
    state = np.array([[0.0, vc, 0.0, vref], [time[-1], vc, time[-1], vref]])
    np.savetxt(folder / "pwcl_reach_state.txt", state)


def test_a_running_clock_gives_its_duty_and_split(tmp_path):
    write_case(tmp_path, 1000, 0.3)
    missing, duty, split_mv = reach.judge(tmp_path, 1000, VDD)
    assert missing == 0
    assert duty == pytest.approx(30.0, abs=0.05)
    assert split_mv == pytest.approx(300.0, abs=1e-6)


def test_a_swallowed_pulse_at_500_mhz_counts(tmp_path):
    write_case(tmp_path, 500, 0.2, skip=(20,))
    missing, duty, _ = reach.judge(tmp_path, 500, VDD)
    assert missing == 2
    assert duty is None


def test_the_period_follows_the_case_frequency(tmp_path):
    write_case(tmp_path, 500, 0.5)
    assert reach.judge(tmp_path, 1000, VDD)[0] == 20


def test_a_split_below_vref_is_negative(tmp_path):
    write_case(tmp_path, 1000, 0.6, vc=0.2, vref=0.6)
    assert reach.judge(tmp_path, 1000, VDD)[2] == pytest.approx(-400.0, abs=1e-6)


def results(missing):
    found = {case: (0, 50.0, 0.0) for case in reach.CASES}
    found.update({case: (count, None, 0.0) for case, count in missing.items()})
    return found


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_the_worst_case_is_kept_in_either_order(first, second):
    slow, fast = (500, 40, 1), (1000, 60, -1)
    assert reach.worst(results({slow: first, fast: second})) == 20


def test_every_case_is_judged_at_both_frequencies():
    assert {fclk for fclk, _, _ in reach.CASES} == {500, 1000}
    assert len(set(reach.CASES)) == 8
    assert reach.worst(results({(500, 60, -1): 2})) == 2


def test_a_case_without_a_result_fails():
    found = results({})
    del found[(500, 60, 1)]
    with pytest.raises(measure.MeasureError):
        reach.worst(found)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        reach.judge(tmp_path, 1000, VDD)
    write_case(tmp_path, 1000, 0.5)
    (tmp_path / "pwcl_reach_state.txt").write_text("0 0.9 0 nan\n")
    with pytest.raises(measure.MeasureError):
        reach.judge(tmp_path, 1000, VDD)


def test_a_record_shorter_than_the_window_fails(tmp_path):
    write_case(tmp_path, 1000, 0.5)
    with pytest.raises(measure.MeasureError):
        reach.judge(tmp_path, 250, VDD)
