import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tenvara import measure
from tenvara.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
LEVEL = VDD / 2


def run_case(tmp_path_factory, name, output):
    """Run the deck tests/cases/NAME.sp in a folder of its own and return the file it writes."""
    folder = tmp_path_factory.mktemp(name)
    deck = folder / f"{name}.sp"
    deck.write_text((ROOT / "tests/cases" / deck.name).read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / output


@pytest.fixture(scope="session")
def pulses(tmp_path_factory):
    """Two pulse trains written by ngspice's own wrdata."""
    return run_case(tmp_path_factory, "pulses", "pulses.txt")


def clock(rising, high, edge=40e-12, end=None, step=5e-12):
    """Trapezoid clock with its mid-edge crossings at rising and rising + high, sampled every step."""
    rising = np.asarray(rising, dtype=float)
    end = rising[-1] + 2 * np.max(high) if end is None else end
    corners_t, corners_v = [0.0], [0.0]
    for start, width in zip(rising, np.broadcast_to(high, rising.shape)):
        corners_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(end)
    corners_v.append(0.0)
    time = np.arange(0.0, end, step)
    return time, np.interp(time, corners_t, corners_v)


def periodic(period, duty, cycles, first=1e-9, **options):
    rising = first + period * np.arange(cycles)
    return clock(rising, duty * period, **options)


def write_wrdata(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


# files

def test_ngspice_file_reads_with_both_vectors(pulses):
    time, vectors = measure.read_wrdata(pulses)
    assert vectors.shape == (2, len(time))
    assert time[-1] == pytest.approx(60e-9)


def test_ngspice_file_duty_period_and_offset(pulses):
    first = measure.read_signal(f"{pulses}:1")
    second = measure.read_signal(f"{pulses}:2")
    assert measure.duty(*first, LEVEL) == pytest.approx(0.35, abs=1e-6)
    assert measure.duty(*second, LEVEL) == pytest.approx(0.50, abs=1e-6)
    assert measure.period(*first, LEVEL) == pytest.approx(1e-9, rel=1e-6)
    _, offset, _ = measure.edge_offsets(measure.crossings(*first, LEVEL), measure.crossings(*second, LEVEL))
    assert offset == pytest.approx(np.full(len(offset), 123e-12), abs=1e-15)


def test_two_vectors_need_an_index(pulses):
    with pytest.raises(MeasureError, match="name one"):
        measure.read_signal(str(pulses))
    with pytest.raises(MeasureError, match="no vector 3"):
        measure.read_signal(f"{pulses}:3")


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 0\n1e-9 abc\n", "not a number"),
    ("0 0 0\n1e-9 1 1\n", "pairs"),
    ("0 0\n1e-9 1 1e-9\n", "pairs"),
    ("0 0\n1e-9 nan\n", "nan"),
    ("0 0 0 0\n1e-9 1 2e-9 1\n", "time columns differ"),
    ("0 0\n2e-9 1\n1e-9 0\n", "backwards"),
    ("0 0\n", "two points"),
    ("time v(a)\n0 0\n1e-9 1\n", "pairs|not a number"),
])
def test_garbled_files_fail(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        measure.read_wrdata(path)


def test_nan_in_a_later_vector_fails(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 0 0 0\n1e-9 1 1e-9 nan\n2e-9 0 2e-9 1\n")
    with pytest.raises(MeasureError, match="nan"):
        measure.read_wrdata(path)


def test_binary_and_missing_files_fail(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_ramp_crossings_rise_and_fall():
    time = np.array([0.0, 1e-9, 2e-9])
    up = measure.crossings(time, np.array([0.0, VDD, 0.0]), LEVEL, "rise")
    down = measure.crossings(time, np.array([0.0, VDD, 0.0]), LEVEL, "fall")
    assert up == pytest.approx([0.5e-9], abs=1e-18)
    assert down == pytest.approx([1.5e-9], abs=1e-18)
    assert measure.crossings(time, np.array([0.0, 0.3 * VDD, VDD]), LEVEL) == pytest.approx([1e-9 + 0.2e-9 / 0.7])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1e-9], [0.0, math.nan], LEVEL)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1e-9], [0.0, 1.0, 2.0], LEVEL)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1e-9], [0.0, 1.0], LEVEL, "both")


# duty and period

@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_duty_of_square_wave(duty):
    time, value = periodic(1e-9, duty, 80)
    assert measure.duty(time, value, LEVEL) == pytest.approx(duty, abs=1e-9)
    start, series = measure.duty_series(time, value, LEVEL)
    assert start == pytest.approx(1e-9 + 1e-9 * np.arange(79), abs=1e-18)
    assert series == pytest.approx(np.full(79, duty), abs=1e-9)


def test_duty_uses_only_the_last_cycles():
    rising = 1e-9 + 1e-9 * np.arange(120)
    high = np.where(np.arange(120) < 60, 0.2e-9, 0.55e-9)
    time, value = clock(rising, high)
    assert measure.duty(time, value, LEVEL, cycles=50) == pytest.approx(0.55, abs=1e-9)


def test_period_and_frequency():
    time, value = periodic(2e-9, 0.5, 60)
    assert measure.period(time, value, LEVEL) == pytest.approx(2e-9, rel=1e-9)
    assert measure.frequency(time, value, LEVEL) == pytest.approx(500e6, rel=1e-9)
    start, series = measure.periods(time, value, LEVEL)
    assert series == pytest.approx(np.full(59, 2e-9), rel=1e-9)


def test_too_few_cycles_fail():
    time, value = periodic(1e-9, 0.5, 20)
    with pytest.raises(MeasureError, match="50 needed"):
        measure.duty(time, value, LEVEL)
    with pytest.raises(MeasureError, match="50 needed"):
        measure.period(time, value, LEVEL)
    with pytest.raises(MeasureError, match="no whole cycle"):
        measure.duty_series(np.array([0.0, 1e-9]), np.array([0.0, VDD]), LEVEL)



def test_missing_cycles_of_a_running_clock_is_nil():
    time, value = periodic(1e-9, 0.4, 40)
    assert measure.missing_cycles(time, value, LEVEL, 1e-9, 5e-9) == 0


def test_missing_cycles_counts_a_swallowed_pulse_and_a_stop():
    rising = 1e-9 + 1e-9 * np.delete(np.arange(40), [20])
    time, value = clock(rising, 0.4e-9, end=41e-9)
    # one pulse gone merges two periods into one of twice the length
    assert measure.missing_cycles(time, value, LEVEL, 1e-9, 5e-9) == 2
    time, value = periodic(1e-9, 0.4, 20, end=41e-9)
    assert measure.missing_cycles(time, value, LEVEL, 1e-9, 5e-9) >= 19
    flat = np.zeros_like(time)
    assert measure.missing_cycles(time, flat, LEVEL, 1e-9, 5e-9) == 35


def test_missing_cycles_of_a_clock_at_another_period():
    time, value = periodic(0.5e-9, 0.5, 80)
    assert measure.missing_cycles(time, value, LEVEL, 1e-9, 5e-9) == 35
    assert measure.missing_cycles(time, value, LEVEL, 0.5e-9, 5e-9) == 0


@pytest.mark.parametrize("period, start", [(0.0, 5e-9), (-1e-9, 5e-9), (math.nan, 5e-9), (1e-9, 40e-9), (1e-9, -1.0)])
def test_missing_cycles_rejects_bad_arguments(period, start):
    time, value = periodic(1e-9, 0.4, 40)
    with pytest.raises(MeasureError):
        measure.missing_cycles(time, value, LEVEL, period, start)


def test_missing_cycles_rejects_a_garbled_signal():
    time, value = periodic(1e-9, 0.4, 40)
    value[100] = math.nan
    with pytest.raises(MeasureError):
        measure.missing_cycles(time, value, LEVEL, 1e-9, 5e-9)

# offsets and counts

def test_offsets_sign_and_spread():
    ref = 8e-9 + 16e-9 * np.arange(10)
    lag = np.array([150, 150, 150, -80, -80, 150, 150, 150, 150, 150]) * 1e-12
    time, offset, nearest = measure.edge_offsets(ref, ref + lag)
    assert offset == pytest.approx(lag, abs=1e-18)
    assert list(nearest) == list(range(10))
    mean, spread = measure.offset_spread(offset)
    assert mean == pytest.approx(104e-12)
    assert spread == pytest.approx(230e-12)


def test_offsets_drop_edges_outside_the_ref_record():
    ref = 16e-9 * np.arange(1, 5)
    fdiv = np.concatenate([[1e-9], ref - 1e-9, [ref[-1] + 10e-9]])
    time, offset, _ = measure.edge_offsets(ref, fdiv)
    assert offset == pytest.approx(np.full(4, -1e-9), abs=1e-18)


def test_cycle_counts():
    slow = 16e-9 * np.arange(4)
    assert list(measure.cycle_counts(0.5e-9 + 1e-9 * np.arange(48), slow)) == [16, 16, 16]
    fast = 0.5e-9 + np.cumsum(np.r_[0.0, np.full(15, 1e-9), np.full(17, 1e-9 * 16 / 17), np.full(16, 1e-9)])
    assert list(measure.cycle_counts(fast, slow)) == [16, 17, 16]


def test_midway_shift():
    fast = 1e-9 * np.arange(10)
    assert measure.midway_shift(fast, 3.05e-9) == pytest.approx(0.45e-9)
    assert measure.midway_shift(fast, 3.9e-9) == pytest.approx(-0.4e-9)
    with pytest.raises(MeasureError):
        measure.midway_shift(fast, 20e-9)


def test_settle_time():
    time = np.arange(6.0)
    assert measure.settle_time(time, [5, 3, 0.5, 0.1, 0.0, 0.0], 0.0, 1.0) == 2.0
    assert measure.settle_time(time, [0, 0, 0, 0, 0, 0], 0.0, 1.0) == 0.0
    assert measure.settle_time(time, [0, 0, 0, 0, 0, 2], 0.0, 1.0) is None


# lock

REF_PERIOD = 16e-9
RING_PERIOD = 1e-9


def loop_signals(cycles=80, lag=50e-12, wobble=None, ring_period=RING_PERIOD, load_duty=0.5, ring_phase=0.3e-9,
                 ref_wobble=0.0):
    ref_rising = 2e-9 + REF_PERIOD * np.arange(cycles) + ref_wobble * (-1.0) ** np.arange(cycles)
    fdiv_rising = ref_rising + lag + (0 if wobble is None else wobble)
    end = ref_rising[-1] + REF_PERIOD
    ring_rising = ring_phase + ring_period * np.arange(int(end / ring_period))
    ref = clock(ref_rising, REF_PERIOD / 2, end=end, step=10e-12)
    fdiv = clock(fdiv_rising, REF_PERIOD / 2, end=end, step=10e-12)
    ring = clock(ring_rising, ring_period / 2, end=end, step=10e-12)
    load = clock(ring_rising, load_duty * ring_period, end=end, step=10e-12)
    return ref, fdiv, ring, load


def test_locked_loop():
    wobble = 10e-12 * np.sin(np.arange(80))
    ref, fdiv, ring, load = loop_signals(wobble=wobble)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert result["locked"]
    assert result["mean_offset"] == pytest.approx(50e-12 + np.mean(wobble[-65:-1]), abs=1e-15)
    assert result["worst_deviation"] < 20e-12
    assert result["count_errors"] == 0 and result["unmatched_edges"] == 0
    assert result["duty"] == pytest.approx(0.5, abs=1e-6)


def test_ring_edges_on_ref_edges_count_exactly():
    ref, fdiv, ring, load = loop_signals(ring_phase=2e-9, ref_wobble=2e-12)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert result["count_errors"] == 0 and result["locked"]


@pytest.mark.parametrize("where", [-65, -2])
def test_one_late_edge_breaks_lock_first_or_last(where):
    wobble = np.zeros(80)
    wobble[where] = 30e-12
    ref, fdiv, ring, load = loop_signals(wobble=wobble)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert not result["locked"]
    assert result["worst_deviation"] == pytest.approx(30e-12 * 63 / 64, abs=1e-15)


@pytest.mark.parametrize("lag, locked", [(190e-12, True), (-190e-12, True), (210e-12, False), (-210e-12, False)])
def test_mean_offset_limit_both_signs(lag, locked):
    ref, fdiv, ring, load = loop_signals(lag=lag)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert result["mean_offset"] == pytest.approx(lag, abs=1e-15)
    assert result["locked"] is locked


def test_wrong_ring_count_breaks_lock():
    ref, fdiv, ring, load = loop_signals(ring_period=REF_PERIOD / 17)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert result["count_errors"] == 64 and not result["locked"]


@pytest.mark.parametrize("duty, locked", [(0.475, False), (0.485, True), (0.515, True), (0.525, False)])
def test_load_duty_window(duty, locked):
    ref, fdiv, ring, load = loop_signals(load_duty=duty)
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)
    assert result["duty"] == pytest.approx(duty, abs=1e-6)
    assert result["locked"] is locked


def test_lock_without_duty():
    ref, fdiv, ring, _ = loop_signals()
    result = measure.lock_verdict(ref, fdiv, ring, 16, LEVEL)
    assert result["locked"] and result["duty"] is None


def test_lock_without_a_clock_counts_no_ring_cycles():
    ref, fdiv, ring, load = loop_signals()
    result = measure.lock_verdict(ref, fdiv, None, 16, LEVEL, load=load)
    assert result["locked"] and result["count_errors"] is None
    assert result["mean_offset"] == measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)["mean_offset"]

    # fdiv still judges lock on its own
    time, value = fdiv
    late = measure.lock_verdict(ref, (time + 200e-12, value), None, 16, LEVEL, load=load)
    assert not late["locked"] and late["count_errors"] is None


def test_missing_fdiv_edge_breaks_lock():
    ref, fdiv, ring, load = loop_signals()
    time, value = fdiv
    value = value.copy()
    value[(time > 2e-9 + 70 * REF_PERIOD - 1e-9) & (time < 2e-9 + 71 * REF_PERIOD - 1e-9)] = 0.0
    result = measure.lock_verdict(ref, (time, value), ring, 16, LEVEL, load=load)
    assert result["unmatched_edges"] == 1 and not result["locked"]


def test_short_record_cannot_judge_lock():
    ref, fdiv, ring, load = loop_signals(cycles=40)
    with pytest.raises(MeasureError, match="64 needed"):
        measure.lock_verdict(ref, fdiv, ring, 16, LEVEL, load=load)


# pwcl steps

CYCLE = 1e-9
HOLD = 4e-6
STEPS = np.array([1e-6, 5e-6, 9e-6, 13e-6])


def duty_record(responses, finals, before=0.5):
    """Cycle duty through four steps; responses[k](t) is the excursion from finals[k] at t after step k."""
    start = np.arange(0.0, STEPS[-1] + HOLD + 10 * CYCLE, CYCLE)
    duty = np.full(len(start), before)
    for time, response, final in zip(STEPS, responses, finals):
        after = start >= time
        duty[after] = final + response(start[after] - time)
    return start, duty


def first_order(jump, tau):
    return lambda t: jump * np.exp(-t / tau)


def underdamped(jump, decay, omega):
    return lambda t: jump * np.exp(-decay * t) * np.cos(omega * t)


def underdamped_overshoot(decay, omega):
    peak = (math.pi - math.atan(decay / omega)) / omega
    return math.exp(-decay * peak) * math.cos(omega * peak) * -1


def test_first_order_recovery_has_no_overshoot():
    taus = [0.2e-6, 0.3e-6, 0.25e-6, 0.35e-6]
    jumps = [0.1, -0.1, -0.1, 0.1]
    start, duty = duty_record([first_order(j, t) for j, t in zip(jumps, taus)], [0.5] * 4)
    result = measure.step_figures(start, duty, STEPS, HOLD)
    for settle, tau in zip(result["settle"], taus):
        assert settle == pytest.approx(tau * math.log(10), abs=2 * CYCLE)
    assert result["overshoot"] == pytest.approx([0.0] * 4, abs=1e-3)
    assert result["worst_settle"] == pytest.approx(0.35e-6 * math.log(10), abs=2 * CYCLE)
    assert all(result["settled"])


@pytest.mark.parametrize("taus", [[0.4e-6, 0.2e-6, 0.3e-6, 0.25e-6], [0.25e-6, 0.3e-6, 0.2e-6, 0.4e-6]])
def test_worst_settle_first_or_last(taus):
    start, duty = duty_record([first_order(0.1, t) for t in taus], [0.5, 0.505, 0.495, 0.5])
    result = measure.step_figures(start, duty, STEPS, HOLD)
    assert result["worst_settle"] == pytest.approx(0.4e-6 * math.log(10), abs=2 * CYCLE)


def test_input_step_tracked_to_new_final():
    start, duty = duty_record([first_order(-0.1, 0.3e-6), first_order(0.1, 0.3e-6),
                               first_order(0.1, 0.3e-6), first_order(-0.1, 0.3e-6)], [0.6, 0.5, 0.4, 0.5])
    result = measure.step_figures(start, duty, STEPS, HOLD)
    assert result["settle"] == pytest.approx([0.3e-6 * math.log(10)] * 4, abs=2 * CYCLE)
    assert result["worst_overshoot"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_underdamped_overshoot_and_worst_in_both_orders(order):
    omega = 2 * math.pi / 1e-6
    decays = [4e6, 2e6, 3e6, 2.5e6]
    jumps = [0.1, -0.1, 0.1, -0.1]
    responses = [underdamped(jumps[k], decays[k], omega) for k in order]
    start, duty = duty_record(responses, [0.5] * 4)
    result = measure.step_figures(start, duty, STEPS, HOLD)
    expected = [underdamped_overshoot(decays[k], omega) for k in order]
    assert result["overshoot"] == pytest.approx(expected, abs=1e-3)
    assert result["worst_overshoot"] == pytest.approx(underdamped_overshoot(2e6, omega), abs=1e-3)
    assert 0.1 < result["worst_overshoot"] < 0.4


def test_overshoot_is_a_share_of_the_step():
    omega = 2 * math.pi / 1e-6
    start, duty = duty_record([underdamped(0.05, 2e6, omega)] * 4, [0.5] * 4)
    ten = measure.step_figures(start, duty, STEPS, HOLD)["worst_overshoot"]
    five = measure.step_figures(start, duty, STEPS, HOLD, step=0.05)["worst_overshoot"]
    assert five == pytest.approx(2 * ten, rel=1e-9)
    assert ten == pytest.approx(0.5 * underdamped_overshoot(2e6, omega), abs=1e-3)


def test_ripple_inside_the_band_settles_about_its_mean():
    def ripple(t):
        return 0.1 * np.exp(-t / 0.2e-6) + 0.009 * (-1.0) ** np.round(t / CYCLE)

    start, duty = duty_record([ripple] * 4, [0.5] * 4)
    result = measure.step_figures(start, duty, STEPS, HOLD)
    assert all(result["settled"])
    assert result["worst_settle"] == pytest.approx(0.2e-6 * math.log(100), abs=2 * CYCLE)


def test_step_that_never_settles_reports_its_hold():
    omega = 2 * math.pi / 0.5e-6
    responses = [first_order(0.1, 0.2e-6), lambda t: 0.03 * np.sin(omega * t),
                 first_order(0.1, 0.2e-6), first_order(0.1, 0.2e-6)]
    start, duty = duty_record(responses, [0.5] * 4)
    result = measure.step_figures(start, duty, STEPS, HOLD)
    assert result["settled"] == [True, False, True, True]
    assert result["settle"][1] == HOLD
    assert result["worst_settle"] == HOLD


def test_disturbance_in_the_tail_is_unsettled():
    def late(t):
        return 0.1 * np.exp(-t / 0.2e-6) + np.where((t > 3.5e-6) & (t < 3.55e-6), 0.02, 0.0)

    start, duty = duty_record([first_order(0.1, 0.2e-6), first_order(0.1, 0.2e-6), late, first_order(0.1, 0.2e-6)],
                              [0.5] * 4)
    result = measure.step_figures(start, duty, STEPS, HOLD)
    assert result["settled"] == [True, True, False, True]
    assert result["worst_settle"] == HOLD


def test_short_duty_record_fails():
    start, duty = duty_record([first_order(0.1, 0.2e-6)] * 4, [0.5] * 4)
    keep = start < 15e-6
    with pytest.raises(MeasureError, match="ends before"):
        measure.step_figures(start[keep], duty[keep], STEPS, HOLD)
    with pytest.raises(MeasureError, match="overlap"):
        measure.step_figures(start, duty, STEPS, 5e-6)


def test_steps_from_a_clock_waveform():
    rising = 1e-9 * np.arange(1, 3001)
    high = np.where(rising < 1e-6, 0.5e-9, 0.5e-9 + 0.1e-9 * np.exp(-(rising - 1e-6) / 0.2e-6))
    time, value = clock(rising, high, step=10e-12)
    start, duty = measure.duty_series(time, value, LEVEL)
    result = measure.step_figures(start, duty, [1e-6], 1.9e-6)
    assert result["settle"][0] == pytest.approx(0.2e-6 * math.log(10), abs=3e-9)
    assert result["overshoot"][0] == pytest.approx(0.0, abs=1e-3)


# one step against a known final duty

def recovery(response, final=0.5, at=0.2e-6, length=3e-6):
    """Cycle duty at 1 GHz: final before the step at at, then final + response(t - at)."""
    start = np.arange(0.0, length, CYCLE)
    duty = np.full(len(start), final)
    after = start >= at
    duty[after] = final + response(start[after] - at)
    return start, duty


@pytest.mark.parametrize("jump", [0.1, -0.1])
def test_step_response_of_a_first_order_recovery(jump):
    start, duty = recovery(first_order(jump, 0.3e-6))
    result = measure.step_response(start, duty, 0.2e-6, 0.5)
    assert result["settle"] == pytest.approx(0.3e-6 * math.log(10), abs=2 * CYCLE)
    assert result["overshoot"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("jump", [0.1, -0.1])
def test_step_response_overshoot_is_on_the_far_side(jump):
    omega = 2 * math.pi / 1e-6
    start, duty = recovery(underdamped(jump, 2e6, omega))
    result = measure.step_response(start, duty, 0.2e-6, 0.5)
    expected = underdamped_overshoot(2e6, omega)
    assert result["overshoot"] == pytest.approx(expected, abs=1e-3)
    assert 0.2 < expected < 0.4
    half = measure.step_response(start, duty, 0.2e-6, 0.5, step=0.2)["overshoot"]
    assert half == pytest.approx(expected / 2, abs=1e-3)


def test_step_response_judges_against_the_given_final():
    start, duty = recovery(first_order(0.1, 0.3e-6))
    # with the final 0.5 % higher the band is left at 0.015 above the final
    result = measure.step_response(start, duty, 0.2e-6, 0.505)
    assert result["settle"] == pytest.approx(0.3e-6 * math.log(0.1 / 0.015), abs=2 * CYCLE)
    assert measure.step_response(start, duty, 0.2e-6, 0.52)["settle"] is None


def test_step_response_ignores_cycles_before_the_step():
    start, duty = recovery(first_order(0.1, 0.3e-6))
    duty[start < 0.1e-6] = 0.9
    result = measure.step_response(start, duty, 0.2e-6, 0.5)
    assert result["settle"] == pytest.approx(0.3e-6 * math.log(10), abs=2 * CYCLE)


def test_step_response_inside_the_band_settles_at_once():
    start, duty = recovery(first_order(0.008, 0.3e-6))
    assert measure.step_response(start, duty, 0.2e-6, 0.5) == {"settle": 0.0, "overshoot": 0.0}


@pytest.mark.parametrize("slow", ["up", "down"])
def test_worst_step_in_both_orders(slow):
    fast = "down" if slow == "up" else "up"
    responses = {slow: {"settle": 1.2e-6, "overshoot": 0.05}, fast: {"settle": 0.4e-6, "overshoot": 0.21}}
    settle, overshoot, slowest, largest = measure.worst_step(responses)
    assert (settle, overshoot, slowest, largest) == (1.2e-6, 0.21, slow, fast)
    reverse = dict(reversed(list(responses.items())))
    assert measure.worst_step(reverse) == (settle, overshoot, slowest, largest)


def test_worst_step_fails_an_unsettled_or_absent_step():
    with pytest.raises(MeasureError, match="not settled: down"):
        measure.worst_step({"up": {"settle": 0.4e-6, "overshoot": 0.0}, "down": {"settle": None, "overshoot": 0.0}})
    with pytest.raises(MeasureError, match="no step"):
        measure.worst_step({})


def test_step_response_fails_on_bad_input():
    start, duty = recovery(first_order(0.1, 0.3e-6))
    with pytest.raises(MeasureError, match="final"):
        measure.step_response(start, duty, 0.2e-6, float("nan"))
    with pytest.raises(MeasureError, match="final"):
        measure.step_response(start, duty, 0.2e-6, None)
    with pytest.raises(MeasureError, match="positive"):
        measure.step_response(start, duty, 0.2e-6, 0.5, step=-0.1)
    with pytest.raises(MeasureError, match="after the step"):
        measure.step_response(start, duty, 5e-6, 0.5)
    garbled = duty.copy()
    garbled[100] = float("nan")
    with pytest.raises(MeasureError, match="nan"):
        measure.step_response(start, garbled, 0.2e-6, 0.5)
    with pytest.raises(MeasureError, match="backwards"):
        measure.step_response(start[::-1], duty, 0.2e-6, 0.5)


# command line

def run(*words):
    return subprocess.run([sys.executable, "-m", "tenvara.measure", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_command_line_figures(pulses):
    done = run("duty", f"{pulses}:1", "--vdd", VDD)
    assert done.returncode == 0
    assert figures(done.stdout)["duty_pct"] == pytest.approx(35.0, abs=1e-3)
    done = run("offsets", f"{pulses}:1", f"{pulses}:2", "--vdd", VDD, "--cycles", 50)
    assert done.returncode == 0
    assert figures(done.stdout)["offset_mean_ps"] == pytest.approx(123.0, abs=1e-3)


def test_command_line_lock(tmp_path):
    ref, fdiv, ring, load = loop_signals()
    path = write_wrdata(tmp_path / "loop.txt", ref[0], ref[1], fdiv[1], ring[1], load[1])
    done = run("lock", f"{path}:1", f"{path}:2", f"{path}:3", "--n", 16, "--vdd", VDD, "--load", f"{path}:4")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["locked"] == 1 and found["mean_offset_ps"] == pytest.approx(50.0, abs=1e-3)
    done = run("lock", f"{path}:1", f"{path}:2", f"{path}:3", "--n", 16, "--vdd", VDD)
    assert done.returncode != 0


def test_command_line_count_stays_inside_both_records(tmp_path):
    ref, _, ring, _ = loop_signals()
    path = write_wrdata(tmp_path / "loop.txt", ref[0], ref[1], ring[1])
    done = run("count", f"{path}:2", f"{path}:1", "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"count_min": 16, "count_max": 16}
    short = ring[0] < 40 * REF_PERIOD
    write_wrdata(tmp_path / "ring.txt", ring[0][short], ring[1][short])
    write_wrdata(tmp_path / "ref.txt", *ref)
    done = run("count", tmp_path / "ring.txt", tmp_path / "ref.txt", "--vdd", VDD)
    assert done.returncode != 0 and "64 needed" in done.stderr


def test_command_line_step(tmp_path):
    rising = 1e-9 * np.arange(1, 3001)
    high = np.where(rising < 1e-6, 0.5e-9, 0.5e-9 + 0.1e-9 * np.exp(-(rising - 1e-6) / 0.2e-6))
    path = write_wrdata(tmp_path / "load.txt", *clock(rising, high, step=10e-12))
    done = run("step", path, "--vdd", VDD, "--steps", "1e-6", "--hold", "1.9e-6")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_us"] == pytest.approx(0.2 * math.log(10), abs=3e-3)
    assert found["unsettled_steps"] == 0


@pytest.mark.parametrize("text", ["", "0 0\n1e-9 x\n", "0 0\n1e-9 nan\n"])
def test_command_line_fails_on_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    done = run("duty", path, "--vdd", VDD)
    assert done.returncode != 0 and "error:" in done.stderr


def test_command_line_fails_on_missing_file_and_few_cycles(tmp_path):
    assert run("period", tmp_path / "absent.txt", "--vdd", VDD).returncode != 0
    path = write_wrdata(tmp_path / "short.txt", *periodic(1e-9, 0.5, 20))
    done = run("duty", path, "--vdd", VDD)
    assert done.returncode != 0 and "50 needed" in done.stderr


# supply averages

def test_average_of_a_ramp_and_a_step():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert measure.average(time, time * 1e9, 1e-9, 3e-9) == pytest.approx(2.0)
    step = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    # the step rises between 1 and 2 ns, so a quarter of the first half is high
    assert measure.average(time, step, 0.0, 2e-9) == pytest.approx(0.25)
    assert measure.average(time, -step, 2e-9, 4e-9) == pytest.approx(-1.0)


def test_average_of_a_pulse_train_is_its_duty():
    time = np.linspace(0, 100e-9, 100001)
    value = np.where(time % 1e-9 < 0.3e-9, 2.0, 0.0)
    assert measure.average(time, value, 10e-9, 90e-9) == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 1e-9), (1e-9, 5e-9)])
def test_average_window_must_lie_inside(start, stop):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    with pytest.raises(MeasureError):
        measure.average(time, time, start, stop)


def test_command_line_duty_figure_name(pulses):
    done = run("duty", f"{pulses}:1", "--vdd", VDD, "--figure", "din_pct")
    assert done.returncode == 0
    assert set(figures(done.stdout)) == {"din_pct"}
    assert run("duty", f"{pulses}:1", "--vdd", VDD, "--figure", "not a name").returncode != 0


@pytest.mark.parametrize("slope", [2.0e3, -0.5e3])
def test_window_drift_of_a_ramp(slope):
    period = 1e-9
    edges = np.arange(80) * period
    time = np.linspace(0, edges[-1], 20001)
    value = 0.6 + slope * time
    drift, late = measure.window_drift(time, value, edges, cycles=50, part=8)
    assert drift == pytest.approx(slope * 42 * period, rel=1e-6)
    assert late == pytest.approx(0.6 + slope * (edges[-1] - 4 * period), rel=1e-6)


def test_window_drift_of_a_flat_value_with_ripple_is_nil():
    period = 2e-9
    edges = np.arange(60) * period
    time = np.linspace(0, edges[-1], 60001)
    value = 0.5 + 1e-3 * np.sin(2 * np.pi * time / period)
    drift, late = measure.window_drift(time, value, edges)
    assert abs(drift) < 1e-9
    assert late == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("edges, part", [(np.arange(40) * 1e-9, 8), (np.arange(80) * 1e-9, 30),
                                         (np.arange(80) * 1e-9, 0), (np.arange(80)[::-1] * 1e-9, 8)])
def test_window_drift_fails_on_few_or_disordered_edges(edges, part):
    time = np.linspace(0, 80e-9, 1001)
    with pytest.raises(MeasureError):
        measure.window_drift(time, np.ones_like(time), edges, cycles=50, part=part)


@pytest.fixture(scope="session")
def ramp_raw(tmp_path_factory):
    """A ramp and a step in ngspice's own binary raw format."""
    return run_case(tmp_path_factory, "raw_ramp", "raw_ramp.raw")


def test_raw_reader_gives_the_ramp_and_the_step(ramp_raw):
    names, data = measure.read_raw(ramp_raw)
    assert names[:3] == ["time", "v(ramp)", "v(step)"]
    time = data[:, 0]
    assert time[0] == 0 and time[-1] == pytest.approx(1e-6)
    assert np.allclose(data[:, names.index("v(ramp)")], time / 1e-6, atol=1e-6)
    step = data[:, names.index("v(step)")]
    assert np.all(step[time < 0.49e-6] == pytest.approx(0, abs=1e-9))
    assert np.all(step[time > 0.51e-6] == pytest.approx(0.25))


def test_raw_reader_fails_on_missing_truncated_or_text_files(ramp_raw, tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_raw(tmp_path / "absent.raw")
    content = ramp_raw.read_bytes()
    (tmp_path / "short.raw").write_bytes(content[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        measure.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_bytes(content.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(MeasureError, match="not a binary raw"):
        measure.read_raw(tmp_path / "text.raw")
    (tmp_path / "count.raw").write_bytes(content.replace(b"No. Variables: ", b"No. Variables: 1"))
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "count.raw")


# phase step

def test_step_error_known_answer():
    assert measure.step_error([100, 80, 60], [100, 70, 60]) == pytest.approx(0.10)
    assert measure.step_error([-100, -80, -60], [-100, -70, -60]) == pytest.approx(0.10)


def test_step_error_catches_half_the_gain_and_a_swapped_sign():
    measured = np.array([100, 86, 73, 62, 53])
    assert measure.step_error(measured, 100 - (100 - measured) / 2) == pytest.approx(0.235)
    assert measure.step_error(measured, -measured) == pytest.approx(2.0)


@pytest.mark.parametrize("predicted", [[100, 60, 20], [100, 50, 30]])
def test_step_error_worst_cycle_first_or_last(predicted):
    assert measure.step_error([100, 50, 20], predicted) == pytest.approx(0.10)


@pytest.mark.parametrize("measured, predicted", [
    ([100, 80], [100, 80, 60]), ([100], [100]), ([0, 10, 20], [0, 10, 20]), ([100, math.nan], [100, 80]),
    ([100, 80], [100, math.inf]), ([[100, 80]], [[100, 80]]), ([], []),
])
def test_step_error_garbled_fails(measured, predicted):
    with pytest.raises(measure.MeasureError):
        measure.step_error(measured, predicted)


def test_drift_error_known_answer_and_sign():
    assert measure.drift_error(-90e-12, -100e-12) == pytest.approx(-0.10)
    assert measure.drift_error(-130e-12, -100e-12) == pytest.approx(0.30)
    assert measure.drift_error(100e-12, -100e-12) == pytest.approx(-2.0)


@pytest.mark.parametrize("measured, predicted", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_drift_error_garbled_fails(measured, predicted):
    with pytest.raises(measure.MeasureError):
        measure.drift_error(measured, predicted)


def test_cycle_offsets_one_per_reference_edge():
    ref = np.arange(12) * 16e-9
    fdiv = ref + np.array([100, 90, 80, 70, 60, 50, 40, 30, 20, 10, 0, -10]) * 1e-12
    assert measure.cycle_offsets(ref, fdiv, 10) == pytest.approx(np.arange(100, 0, -10) * 1e-12, abs=1e-16)
    assert measure.cycle_offsets(ref, ref - 50e-12, 10) == pytest.approx(np.full(10, -50e-12), abs=1e-16)


@pytest.mark.parametrize("fdiv", [
    np.delete(np.arange(12) * 16e-9 + 50e-12, 4),
    np.sort(np.append(np.arange(12) * 16e-9 + 50e-12, 3 * 16e-9 + 2e-9)),
])
def test_cycle_offsets_missing_or_extra_edge_fails(fdiv):
    with pytest.raises(measure.MeasureError):
        measure.cycle_offsets(np.arange(12) * 16e-9, fdiv, 10)
