import numpy as np
import pytest

from tenvara import divider
from tenvara.measure import MeasureError

VDD = 1.2
LEVEL = VDD / 2
STEP = 5e-12
FIRST = 2e-9


def wave(pulses, end, edge=40e-12):
    """Trapezoid pulses, each (rising, falling) at its mid-edge crossings, low elsewhere."""
    corners_t, corners_v = [0.0], [0.0]
    for rising, falling in pulses:
        corners_t += [rising - edge / 2, rising + edge / 2, falling - edge / 2, falling + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(end)
    corners_v.append(0.0)
    time = np.arange(0.0, end, STEP)
    return time, np.interp(time, corners_t, corners_v)


def divided(sizes, period=1e-9, first_out=5):
    """Input clock and an output whose periods hold sizes input cycles, the first output edge after first_out cycles."""
    cycles = first_out + sum(sizes) + 4
    end = FIRST + cycles * period
    clock = wave([(FIRST + k * period, FIRST + (k + 0.5) * period) for k in range(cycles)], end)
    starts = FIRST + (first_out + np.concatenate([[0], np.cumsum(sizes)])) * period + 150e-12
    out = wave([(start, start + 2 * period) for start in starts], end)
    return clock, out


def write_case(folder, n, sizes, q_x_bump=0.0):
    (time, clock), (_, out) = divided(sizes, period=16e-9 / n)
    q_x = bumped(time, np.zeros_like(time), 16e-9 / n, q_x_bump)
    held = np.full_like(time, VDD)
    np.savetxt(folder / f"div_{n}.txt", np.column_stack([time, clock, time, out, time, q_x, time, held, time, held]))


def bumped(time, base, period, size, cycle=20, high=True):
    """base with a triangle of size in the middle of one high (or low) phase of a clock that starts at FIRST."""
    middle = FIRST + (cycle + (0.25 if high else 0.75)) * period
    return base + size * np.clip(1 - np.abs(time - middle) / (0.2 * period), 0, None)


@pytest.mark.parametrize("n", [8, 9, 16])
def test_counts_known_answer(n):
    assert list(divider.period_counts(*divided([n + 1] + [n] * 4), LEVEL)) == [n] * 3


def test_short_period_in_every_other_period_shows():
    counts = divider.period_counts(*divided([8, 8, 7, 8, 7]), LEVEL)
    assert list(counts) == [8, 7, 8]


def test_first_period_is_left_out():
    counts = divider.period_counts(*divided([5, 9, 9, 9, 9]), LEVEL)
    assert list(counts) == [9, 9, 9]


def test_worst_in_either_order():
    assert divider.worst([9, 8, 9], 9) == 8
    assert divider.worst([8, 9, 10, 9], 9) == 8
    assert divider.worst([9, 10, 8], 9) == 10
    assert divider.worst([9, 9, 7, 10], 9) == 7
    assert divider.worst([10, 9, 7], 9) == 7


def test_stuck_output_fails():
    clock, out = divided([8] * 5)
    with pytest.raises(MeasureError, match="output edges"):
        divider.period_counts(clock, (out[0], np.zeros_like(out[1])), LEVEL)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="output edges"):
        divider.period_counts(*divided([8, 8, 8]), LEVEL)


def test_figures_of_a_run_folder(tmp_path):
    for n in divider.DIVIDES:
        write_case(tmp_path, n, [n] * 5)
    found = divider.figures(tmp_path, VDD)
    assert found["count_errors"] == 0
    assert all(found[f"n_{n}"] == n for n in divider.DIVIDES)

    write_case(tmp_path, 9, [9, 8, 8, 8, 8])
    write_case(tmp_path, 10, [10, 10, 9, 10, 9])
    found = divider.figures(tmp_path, VDD)
    assert found["count_errors"] == 2
    assert found["n_9"] == 8 and found["n_10"] == 9 and found["n_11"] == 11


def phase_clock(period=1e-9, cycles=40):
    end = FIRST + cycles * period
    return wave([(FIRST + k * period, FIRST + (k + 0.5) * period) for k in range(cycles)], end)


def test_dynamic_levels_known_answer():
    clock = phase_clock()
    time = clock[0]
    q_x = (time, bumped(time, np.zeros_like(time), 1e-9, 0.3, cycle=20))
    q_y = (time, bumped(time, np.full_like(time, VDD), 1e-9, -0.2, cycle=25))
    q = (time, bumped(time, np.zeros_like(time), 1e-9, 0.05, cycle=30, high=False))
    lift, drop, drift = divider.dynamic_levels(clock, q_x, q_y, q, VDD, FIRST + 3e-9)
    assert lift == pytest.approx(0.3, abs=0.01)
    assert drop == pytest.approx(0.2, abs=0.01)
    assert drift == pytest.approx(0.05, abs=0.005)


def test_dynamic_levels_take_the_worst_phase_in_either_order():
    clock = phase_clock()
    time = clock[0]
    flat = (time, np.full_like(time, VDD))
    for first, second in ((0.1, 0.25), (0.25, 0.1)):
        q_x = bumped(time, bumped(time, np.zeros_like(time), 1e-9, first, cycle=10), 1e-9, second, cycle=30)
        lift, _, _ = divider.dynamic_levels(clock, (time, q_x), flat, flat, VDD, FIRST + 3e-9)
        assert lift == pytest.approx(0.25, abs=0.01)


def test_a_high_q_x_and_its_falling_q_y_are_not_judged():
    """q_x high at the edge discharges q_y on purpose."""
    clock = phase_clock()
    time = clock[0]
    edge = FIRST + 20e-9
    q_x = (time, np.where(time < edge - 0.3e-9, 0.0, VDD))
    q_y = (time, np.where(time < edge + 0.1e-9, VDD, 0.0))
    zero = (time, np.zeros_like(time))
    lift, drop, _ = divider.dynamic_levels(clock, q_x, q_y, zero, VDD, FIRST + 3e-9)
    assert lift == 0.0 and drop == 0.0


def test_figures_report_the_q_x_lift(tmp_path):
    for n in divider.DIVIDES:
        write_case(tmp_path, n, [n] * 5, q_x_bump=0.1 if n == 12 else 0.0)
    found = divider.figures(tmp_path, VDD)
    assert found["qx_lift_mv"] == pytest.approx(100, abs=5)
    assert found["qy_drop_mv"] == 0 and found["q_drift_mv"] == 0


def test_missing_case_fails(tmp_path):
    for n in divider.DIVIDES:
        if n != 13:
            write_case(tmp_path, n, [n] * 5)
    with pytest.raises(MeasureError, match="div_13.txt: no such file"):
        divider.figures(tmp_path, VDD)


def test_garbled_case_fails(tmp_path):
    for n in divider.DIVIDES:
        write_case(tmp_path, n, [n] * 5)
    (tmp_path / "div_12.txt").write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        divider.figures(tmp_path, VDD)


def test_one_vector_fails(tmp_path):
    for n in divider.DIVIDES:
        write_case(tmp_path, n, [n] * 5)
    time = np.arange(0, 1e-9, 1e-11)
    np.savetxt(tmp_path / "div_8.txt", np.column_stack([time, time * 0]))
    with pytest.raises(MeasureError, match="vectors"):
        divider.figures(tmp_path, VDD)


def test_command_prints_figures_and_fails_without_a_folder(tmp_path, capsys, monkeypatch):
    for n in divider.DIVIDES:
        write_case(tmp_path, n, [n] * 5)
    assert divider.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    assert "count_errors = 0" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert divider.main(["--vdd", str(VDD)]) == 1
