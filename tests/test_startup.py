import math

import numpy as np
import pytest

from tenvara import startup
from tenvara.measure import MeasureError

VDD = 1.2
LEVEL = VDD / 2
STEP = 5e-12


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


def constant(level, end):
    time = np.arange(0.0, end, STEP)
    return time, np.full(len(time), level)


def clock(first, period, count, end):
    return wave([(first + k * period, first + k * period + period / 2) for k in range(count)], end)


# phase detector

PERIOD = 16e-9
FIRST = 1.1e-6
END = FIRST + 4 * PERIOD


def detector(lead_up, reset=200e-12, delay=100e-12, cycles=4):
    """ref, fb, up and dn for a detector whose up input leads by lead_up (negative when fb leads).

    lead_up may also be a list with one lead for each cycle.
    """
    leads = np.broadcast_to(np.asarray(lead_up, dtype=float), (cycles,))
    starts = FIRST + np.arange(cycles) * PERIOD
    ref_edges = starts + np.maximum(0.0, -leads)
    fb_edges = starts + np.maximum(0.0, leads)
    ref = wave([(edge, edge + PERIOD / 2) for edge in ref_edges], END)
    fb = wave([(edge, edge + PERIOD / 2) for edge in fb_edges], END)
    last = np.maximum(ref_edges, fb_edges) + delay + reset
    up = wave(list(zip(ref_edges + delay, last)), END)
    dn = wave(list(zip(fb_edges + delay, last)), END)
    return ref, fb, up, dn


def test_pfd_width_difference_and_reset_known_answer():
    idle, diffs, resets, bad = startup.pfd_cycles(*detector(500e-12), LEVEL, 3)
    assert bad == 0
    assert idle == pytest.approx(0.0)
    assert diffs == pytest.approx(np.full(3, 500e-12), abs=1e-12)
    assert resets == pytest.approx(np.full(3, 200e-12), abs=1e-12)


def test_pfd_sign_follows_the_leading_input():
    _, ref_ahead, _, _ = startup.pfd_cycles(*detector(300e-12), LEVEL, 3)
    _, fb_ahead, _, _ = startup.pfd_cycles(*detector(-700e-12), LEVEL, 3)
    assert ref_ahead[0] == pytest.approx(300e-12, abs=1e-12)
    assert fb_ahead[0] == pytest.approx(-700e-12, abs=1e-12)


def test_pfd_output_stuck_high_is_caught():
    ref, fb, _, dn = detector(500e-12)
    stuck = constant(VDD, END)
    idle, diffs, _, bad = startup.pfd_cycles(ref, fb, stuck, dn, LEVEL, 3)
    assert idle == pytest.approx(VDD)
    assert bad == 3
    assert all(math.isnan(value) for value in diffs)


def test_pfd_without_enough_input_edges_fails():
    ref, fb, up, dn = detector(500e-12, cycles=2)
    with pytest.raises(MeasureError, match="edges"):
        startup.pfd_cycles(ref, fb, up, dn, LEVEL, 3)


ENABLE = 1.05e-6


def enable(at=ENABLE):
    return wave([(at, END + 1e-9)], END)


def detector_waves(leads):
    waves = {"vdd": constant(VDD, END)}
    for suffix, lead in zip("abcd", leads):
        for name, signal in zip(("ref", "fb", "up", "dn"), detector(lead)):
            waves[f"{name}_{suffix}"] = signal
        waves[f"en_{suffix}"] = enable()
        waves[f"set_up_{suffix}"] = waves[f"set_dn_{suffix}"] = constant(VDD, END)
    return waves


def dipped(depth, start, stop):
    """A set node at VDD that falls by depth between start and stop."""
    time, value = constant(VDD, END)
    return time, np.where((time >= start) & (time < stop), VDD - depth, value)


def test_pfd_clear_known_answer():
    low = constant(0.0, END)
    up = wave([(1.02e-6, 1.03e-6)], END)
    up = up[0], up[1] * 0.25
    enabled, cleared, drop = startup.pfd_cleared(constant(VDD, END), enable(), up, low, dipped(0.2, 1.01e-6, 1.02e-6),
                                                 constant(VDD, END), LEVEL)
    assert enabled == pytest.approx(ENABLE, abs=1e-12)
    assert cleared == pytest.approx(0.3, abs=1e-3)
    assert drop == pytest.approx(0.2, abs=1e-3)


def test_pfd_clear_takes_the_worse_set_node_in_either_order():
    vdd, low = constant(VDD, END), constant(0.0, END)
    small, large = dipped(0.05, 1.01e-6, 1.02e-6), dipped(0.4, 1.03e-6, 1.04e-6)
    _, _, first = startup.pfd_cleared(vdd, enable(), low, low, small, large, LEVEL)
    _, _, second = startup.pfd_cleared(vdd, enable(), low, low, large, small, LEVEL)
    assert first == second == pytest.approx(0.4, abs=1e-3)


def test_pfd_clear_ignores_the_ramp_and_what_follows_en():
    vdd, low = constant(VDD, END), constant(0.0, END)
    up = wave([(0.5e-6, 0.6e-6), (ENABLE + 10e-9, ENABLE + 20e-9)], END)
    set_up = dipped(VDD, ENABLE + 10e-9, ENABLE + 20e-9)
    _, cleared, drop = startup.pfd_cleared(vdd, enable(), up, low, set_up, vdd, LEVEL)
    assert cleared == pytest.approx(0.0)
    assert drop == pytest.approx(0.0)
    assert startup.ramp_peak(up, low) == pytest.approx(VDD)


def test_pfd_clear_without_en_low_after_the_ramp_fails():
    vdd, low = constant(VDD, END), constant(0.0, END)
    with pytest.raises(MeasureError, match="does not rise"):
        startup.pfd_cleared(vdd, constant(VDD, END), low, low, vdd, vdd, LEVEL)
    with pytest.raises(MeasureError, match="does not rise"):
        startup.pfd_cleared(vdd, low, low, low, vdd, vdd, LEVEL)
    with pytest.raises(MeasureError, match="not low"):
        startup.pfd_cleared(vdd, wave([(0.5e-6, 1.01e-6), (ENABLE, END + 1e-9)], END), low, low, vdd, vdd, LEVEL)


def test_pfd_figures_of_the_clear():
    waves = detector_waves([1e-9, -1e-9, 1e-9, -1e-9])
    waves["set_dn_c"] = dipped(0.7, 1.01e-6, 1.02e-6)
    figures = startup.pfd_figures(waves, LEVEL)
    assert figures["ref_lead_set_drop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ref_lead_high_set_drop_mv"] == pytest.approx(700.0, abs=1.0)
    verdicts = {name: verdict for name, _, verdict in startup.judge(figures, startup.LIMITS["pfd"])}
    assert {name for name, verdict in verdicts.items() if verdict != "met"} == {"ref_lead_high_set_drop_mv"}


def test_pfd_pulse_between_en_and_the_first_edge_is_idle():
    waves = detector_waves([1e-9, -1e-9, 1e-9, -1e-9])
    time, up = waves["up_b"]
    waves["up_b"] = time, np.maximum(up, wave([(ENABLE + 5e-9, ENABLE + 6e-9)], END)[1])
    figures = startup.pfd_figures(waves, LEVEL)
    assert figures["fb_lead_idle_mv"] == pytest.approx(VDD * 1e3)
    assert figures["fb_lead_cleared_mv"] == pytest.approx(0.0)


def test_pfd_figures_take_the_worst_cycle_in_either_order():
    late_error = [1e-9, 1e-9, 1.03e-9, 1e-9]
    early_error = [-0.96e-9, -1e-9, -1e-9, -1e-9]
    figures = startup.pfd_figures(detector_waves([late_error, early_error, 1e-9, -1e-9]), LEVEL)
    assert figures["ref_lead_diff_error_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["fb_lead_diff_error_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["ref_lead_high_diff_error_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["fb_lead_high_diff_first_ps"] == pytest.approx(-1000.0, abs=1.0)
    assert figures["fb_lead_diff_first_ps"] == pytest.approx(-960.0, abs=1.0)
    verdicts = {name: verdict for name, _, verdict in startup.judge(figures, startup.LIMITS["pfd"])}
    assert {name for name, verdict in verdicts.items() if verdict != "met"} == set()


def test_pfd_figures_with_the_sign_swapped_miss():
    figures = startup.pfd_figures(detector_waves([-1e-9, 1e-9, 1e-9, -1e-9]), LEVEL)
    verdicts = {name: verdict for name, _, verdict in startup.judge(figures, startup.LIMITS["pfd"])}
    assert verdicts["ref_lead_diff_first_ps"] == verdicts["fb_lead_diff_first_ps"] == "miss"
    assert verdicts["ref_lead_diff_error_ps"] == verdicts["fb_lead_diff_error_ps"] == "miss"
    assert verdicts["ref_lead_high_diff_first_ps"] == "met"


# dividers

def divided(n, first_out_cycle, period=1e-9, outputs=6):
    end = FIRST + (first_out_cycle + outputs * n + 2) * period
    clock_wave = clock(FIRST, period, first_out_cycle + outputs * n + 1, end)
    start = FIRST + first_out_cycle * period + 150e-12
    out = wave([(start + k * n * period, start + k * n * period + 2 * period) for k in range(outputs)], end)
    return clock_wave, out


@pytest.mark.parametrize("n", [8, 16])
def test_divider_counts_known_answer(n):
    first, counts = startup.divider_counts(*divided(n, 3), LEVEL, 5)
    assert first == 4
    assert list(counts) == [n] * 5


def test_divider_extra_cycle_shows_in_its_period():
    clock_wave, _ = divided(8, 3)
    starts = [FIRST + 3.15e-9 + offset * 1e-9 for offset in (0, 8, 17, 25, 33, 41)]
    out = wave([(start, start + 2e-9) for start in starts], clock_wave[0][-1])
    _, counts = startup.divider_counts(clock_wave, out, LEVEL, 5)
    assert list(counts) == [8, 9, 8, 8, 8]


def counted(n, extra_at):
    """Clock and output of a divider by n whose period extra_at holds one cycle more (or less, if negative)."""
    clock_wave, _ = divided(n, 3)
    sizes = [n] * 6
    sizes[abs(extra_at)] += 1 if extra_at > 0 else -1
    starts = FIRST + 3.15e-9 + np.concatenate([[0.0], np.cumsum(sizes[:-1])]) * 1e-9
    return clock_wave, wave([(start, start + 2e-9) for start in starts], clock_wave[0][-1])


def test_div_figures_take_the_worst_period_in_either_order():
    waves = {}
    for n, extra_at in ((8, 1), (16, -3)):
        waves[f"in_{n}"], waves[f"out_{n}"] = counted(n, extra_at)
    figures = startup.div_figures(waves, LEVEL)
    assert figures["n8_count_error"] == 1 and figures["n8_first_count"] == 8
    assert figures["n16_count_error"] == 1 and figures["n16_first_count"] == 16
    for n, extra_at in ((8, -4), (16, 2)):
        waves[f"in_{n}"], waves[f"out_{n}"] = counted(n, extra_at)
    figures = startup.div_figures(waves, LEVEL)
    assert figures["n8_count_error"] == 1 and figures["n16_count_error"] == 1


def test_divider_output_stuck_fails():
    clock_wave, _ = divided(8, 3)
    with pytest.raises(MeasureError, match="output edges"):
        startup.divider_counts(clock_wave, constant(0.0, clock_wave[0][-1]), LEVEL, 5)


def halved(first, period, cycles, delay=150e-12, every=1):
    """An output that changes delay after every input edge, or after every every-th."""
    end = first + (cycles + 1) * period
    clock_wave = clock(first, period, cycles + 1, end)
    changes = [first + k * period + delay for k in range(0, cycles, every)]
    return clock_wave, wave(list(zip(changes[0::2], changes[1::2])), end)


def test_div2_toggles_known_answer():
    per_cycle, delay = startup.toggles(*halved(FIRST, 1e-9, 17), LEVEL, 16)
    assert list(per_cycle) == [1] * 16
    assert delay == pytest.approx(150e-12, abs=1e-12)


def test_div2_at_a_quarter_misses_half_the_cycles():
    per_cycle, _ = startup.toggles(*halved(FIRST, 1e-9, 17, every=2), LEVEL, 16)
    assert int(np.sum(per_cycle != 1)) == 8


def test_div2_output_that_never_changes_fails():
    clock_wave, _ = halved(FIRST, 1e-9, 17)
    with pytest.raises(MeasureError, match="never changes"):
        startup.toggles(clock_wave, constant(0.0, clock_wave[0][-1]), LEVEL, 16)


# monitor

def test_monitor_reads_and_state_before_the_first_clock():
    end = FIRST + 4 * PERIOD
    clk = clock(FIRST, PERIOD, 4, end)
    flag = wave([(0.5e-6, FIRST + 3e-9), (FIRST + PERIOD + 3e-9, FIRST + 2 * PERIOD + 3e-9)], end)
    read, before = startup.reads(clk, flag, LEVEL, 3, 12e-9)
    assert list(read) == [0, 1, 0]
    assert before == 1


def test_monitor_read_past_the_run_fails():
    end = FIRST + 2 * PERIOD + 5e-9
    clk = clock(FIRST, PERIOD, 3, end)
    with pytest.raises(MeasureError, match="ends before"):
        startup.reads(clk, constant(0.0, end), LEVEL, 3, 12e-9)


# judging

LIMITS = {"low": (1.0, 2.0), "high": (None, 5.0)}


def test_judge_meets_and_misses_both_ways():
    verdicts = {name: verdict for name, _, verdict in startup.judge({"low": 1.5, "high": 4.0}, LIMITS)}
    assert verdicts == {"low": "met", "high": "met"}
    verdicts = {name: verdict for name, _, verdict in startup.judge({"low": 2.5, "high": 6.0}, LIMITS)}
    assert verdicts == {"low": "miss", "high": "miss"}
    verdicts = {name: verdict for name, _, verdict in startup.judge({"low": 0.5, "high": -6.0}, LIMITS)}
    assert verdicts == {"low": "miss", "high": "met"}


def test_judge_missing_or_garbled_figure_is_a_miss():
    verdicts = {name: verdict for name, _, verdict in startup.judge({"low": "x", "high": math.nan}, LIMITS)}
    assert verdicts == {"low": "not a number", "high": "not a number"}
    verdicts = {name: verdict for name, _, verdict in startup.judge({}, LIMITS)}
    assert verdicts == {"low": "missing", "high": "missing"}


def test_every_limited_deck_has_its_figures():
    assert set(startup.LIMITS) == set(startup.DECKS) == set(startup.FIGURES) == set(startup.COLUMNS)


def test_wave_file_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "waves.txt"
    time = np.linspace(0.0, 1e-9, 5)
    np.savetxt(path, np.column_stack([time, time, time, time]))
    with pytest.raises(MeasureError, match="expected for div2"):
        startup.load(path, "div2")
    np.savetxt(path, np.column_stack([time, time] * 17))
    with pytest.raises(MeasureError, match="17 vectors, 29 expected for pfd"):
        startup.load(path, "pfd")
    with pytest.raises(MeasureError, match="no such file"):
        startup.load(tmp_path / "none.txt", "div2")


# runner

def test_runner_fails_on_a_run_that_fails_or_a_miss(monkeypatch, tmp_path):
    def crashed(deck, corner, out):
        raise startup.spice.SimulationError("ngspice failed")

    def missed(deck, corner, out):
        return {"missed_toggles": 1, "first_delay_ps": 100.0}

    def met(deck, corner, out):
        return {"missed_toggles": 0, "first_delay_ps": 100.0}

    arguments = ["--corner", "tt", "--out", str(tmp_path), "div2"]
    for runner, code in ((crashed, 1), (missed, 1), (met, 0)):
        monkeypatch.setattr(startup, "run_deck", runner)
        assert startup.main(arguments) == code


def test_runner_refuses_an_unknown_deck():
    with pytest.raises(SystemExit):
        startup.main(["nodeck"])
