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


def write_case(folder, n, sizes):
    (time, clock), (_, out) = divided(sizes, period=16e-9 / n)
    np.savetxt(folder / f"div_{n}.txt", np.column_stack([time, clock, time, out]))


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
