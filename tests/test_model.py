import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenvara import fit, lock, model, model_bench, model_drift, model_params, spice
from tenvara.fit import FitError
from tenvara.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
TARGET_16 = 16 * model.FREF_HZ


def second_order(icp_a, kvco_hz_per_v, r_ohm, c1_f, n):
    """-3 dB bandwidth (Hz) and peaking (dB) of the loop without C2, in closed form."""
    gain = icp_a * 2 * math.pi * kvco_hz_per_v / (2 * math.pi * n)
    natural = math.sqrt(gain / c1_f)
    damping = r_ohm / 2 * math.sqrt(gain * c1_f)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    a = 4 * damping ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    top = (1 + a * x) / ((1 - x) ** 2 + a * x)
    return bandwidth, 10 * math.log10(top)


def run_case(tmp_path, name):
    deck = tmp_path / name
    deck.write_text((ROOT / "tests/cases" / name).read_text())
    done = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


# loop response

@pytest.mark.parametrize("icp_a, kvco, r_ohm, c1_f, n", [
    (58e-6, 320e6, 8e3, 90e-12, 16),
    (35e-6, 250e6, 8e3, 90e-12, 8),
    (58e-6, 320e6, 16e3, 45e-12, 16),
    (20e-6, 100e6, 4e3, 200e-12, 12),
])
def test_second_order_loop_matches_closed_form(icp_a, kvco, r_ohm, c1_f, n):
    loop = model.Loop(icp_a, kvco, r_ohm, c1_f, 0.0, n)
    bandwidth, peaking = second_order(icp_a, kvco, r_ohm, c1_f, n)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=0.01)
    assert loop.peaking_db() == pytest.approx(peaking, rel=0.01)


def test_second_order_loop_by_hand():
    # zeta = 1/sqrt(2) and fn = 1 MHz: with K = Icp Kvco / N, C1 = K / wn^2 and R = 2 zeta wn / K.
    # |H|^2 = (1 + 2x) / ((1 - x)^2 + 2x) with x = (f / fn)^2, so -3 dB at x = 2 + sqrt(5) (2.0582 MHz)
    # and the top at x = (sqrt(5) - 1) / 2, where |H|^2 is the golden ratio (2.0899 dB).
    # |G| = 1 at u^4 = 1 + 2 u^2, u = sqrt(1 + sqrt(2)) (1.5538 MHz), margin atan(sqrt(2) u) = 65.53 deg.
    gain = 100e-6 * 400e6 / 16
    natural = 2 * math.pi * 1e6
    loop = model.Loop(100e-6, 400e6, math.sqrt(2) * natural / gain, gain / natural ** 2, 0.0, 16)
    assert loop.bandwidth_hz() == pytest.approx(2.0582e6, rel=1e-4)
    assert loop.peaking_db() == pytest.approx(2.0899, abs=1e-3)
    assert loop.crossover_hz() == pytest.approx(1.5538e6, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(65.53, abs=0.01)


def test_third_order_loop_by_hand():
    # C1 = 15 C2, so tau2 / tau3 = 16 with tau2 = R C1 and tau3 = R C1 C2 / (C1 + C2). Crossover is put at
    # 1 / sqrt(tau2 tau3) = 1 MHz, where the phase is highest: w tau2 = 4, w tau3 = 1/4, and |G| = 1 needs
    # K = w^2 (C1 + C2) sqrt(1 + 1/16) / sqrt(1 + 16) = w^2 (C1 + C2) / 4. Margin atan(4) - atan(1/4) = 61.93 deg.
    crossing = 2 * math.pi * 1e6
    c1, c2 = 75e-12, 5e-12
    r = 4 / (crossing * c1)
    kvco = 400e6
    icp = crossing ** 2 * (c1 + c2) / 4 * 16 / kvco
    loop = model.Loop(icp, kvco, r, c1, c2, 16)
    assert loop.crossover_hz() == pytest.approx(1e6, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(61.93, abs=0.01)


def test_small_c2_tends_to_the_second_order_loop():
    gain = 100e-6 * 400e6 / 16
    natural = 2 * math.pi * 1e6
    r, c1 = math.sqrt(2) * natural / gain, gain / natural ** 2
    loop = model.Loop(100e-6, 400e6, r, c1, c1 / 1000, 16)
    assert loop.bandwidth_hz() == pytest.approx(2.0582e6, rel=0.003)
    assert loop.peaking_db() == pytest.approx(2.0899, abs=0.01)
    assert loop.peaking_db() > 2.0899
    assert loop.phase_margin_deg() < 65.53


def test_design_point_of_the_plan():
    loop = model.Loop(58e-6, 320e6, 8e3, 90e-12, 3e-12, 16)
    assert loop.crossover_hz() == pytest.approx(1.4e6, rel=0.03)
    assert loop.phase_margin_deg() == pytest.approx(69, abs=1)
    assert loop.bandwidth_hz() == pytest.approx(2.0e6, rel=0.03)
    assert loop.peaking_db() == pytest.approx(1.0, abs=0.1)


def test_double_pump_current_moves_the_bandwidth():
    single = model.Loop(58e-6, 320e6, 8e3, 90e-12, 0.0, 16)
    double = model.Loop(116e-6, 320e6, 8e3, 90e-12, 0.0, 16)
    assert double.bandwidth_hz() > 1.5 * single.bandwidth_hz()
    assert double.bandwidth_hz() == pytest.approx(second_order(116e-6, 320e6, 8e3, 90e-12, 16)[0], rel=0.01)


def test_r_and_c1_enter_apart():
    # same R C1 product, different damping: a swap of R and C1 inside the model could not tell these apart
    first = model.Loop(58e-6, 320e6, 8e3, 90e-12, 0.0, 16)
    second = model.Loop(58e-6, 320e6, 16e3, 45e-12, 0.0, 16)
    assert second.bandwidth_hz() > 1.3 * first.bandwidth_hz()
    assert first.peaking_db() > 1.3 * second.peaking_db()


def test_filter_impedance_known_values():
    s = 2j * math.pi * 1e6
    branch = 8e3 + 1 / (s * 90e-12)
    expected = 1 / (s * 3e-12 + 1 / branch)
    assert model.filter_impedance_ohm(s, 8e3, 90e-12, 3e-12) == pytest.approx(expected, rel=1e-12)


def test_bandwidth_without_crossing_fails():
    with pytest.raises(ModelError):
        model.bandwidth_hz(lambda s: np.ones_like(s))


# PWCL

SLOPES = {(500e6, 0.40): 1.1, (500e6, 0.60): 1.2, (1e9, 0.40): 2.3, (1e9, 0.60): 2.2}
STAGE_DELAYS = {500e6: 115e-12, 1e9: 74e-12}


def test_pwcl_margin_of_an_integrator_with_delay():
    # 4.8 V over the pump's 40 uA into 2.5 pF puts the pump pole on the 0.30 us zero, so with C2's pole out
    # of the way the loop is Kp S Gm / (s C1) delayed by the stage, the chain and two periods of fout
    pwcl = model.Pwcl(4.8, 5e-6, {500e6: 9e-9, 1e9: 5e-9}, 15e-9, {})
    for fout, delay in ((1e9, 22e-9), (500e6, 28e-9)):
        case = model.PwclCase(fout, 0.5, 2.0)
        gain = lambda s: model.pwcl_loop_gain(s, case, pwcl, c2_pole_hz=1e15)
        crossing = model.crossover_hz(gain)
        assert crossing == pytest.approx(4.8 * 2.0 * 5e-6 / (2 * math.pi * 5e-12), rel=1e-3)
        assert model.phase_margin_deg(gain) == pytest.approx(90 - 360 * crossing * delay, abs=0.05)


def test_pwcl_margins_take_each_case_slope_and_the_corner_delays():
    pwcl = model.Pwcl(4.8, 5e-6, {500e6: 5e-9, 1e9: 5e-9}, 15e-9, SLOPES)
    found = model.pwcl_margins(pwcl)
    assert [(case.fout_hz, case.input_duty) for case, _, _ in found] == list(model.PWCL_POINTS)
    for case, crossing, margin in found:
        alone = lambda s, case=case: model.pwcl_loop_gain(s, case, pwcl)
        assert crossing == pytest.approx(model.crossover_hz(alone))
        assert margin == pytest.approx(model.phase_margin_deg(alone))
    assert found[2][1] == pytest.approx(2.3 / 1.1 * found[0][1], rel=0.02)

    # the fitted tt blocks, whose least margin is 86.05 deg at 500 MHz and 60 % input
    slopes = {(500e6, 0.40): 1.139, (500e6, 0.60): 1.219, (1e9, 0.40): 1.168, (1e9, 0.60): 1.220}
    tt = model.Pwcl(4.362, 5.730e-6, {500e6: 114.8e-12, 1e9: 73.9e-12}, 288.7e-12, slopes)
    assert min(margin for _, _, margin in model.pwcl_margins(tt)) == pytest.approx(86.05, abs=0.05)


def delayed_integrator_error(rate, delay, time):
    """e' = -rate e(t - delay) with e = 1 until one delay after the step, by the method of steps."""
    shifted = time - delay
    if shifted <= 0:
        return 1.0
    pieces = math.floor(shifted / delay) + 1
    return sum((-rate) ** k * (shifted - (k - 1) * delay) ** k / math.factorial(k) for k in range(pieces + 1))


def test_pwcl_settling_of_an_integrator():
    # e(t) = exp(-2 pi fc t) reaches 0.1 at ln(10) / (2 pi fc)
    pwcl = model.Pwcl(4.8, 5e-6, {1e12: 0.0}, 0.0, {})
    case = model.PwclCase(1e12, 0.5, 2.0)
    crossing = 4.8 * 2.0 * 5e-6 / (2 * math.pi * 5e-12)
    settling = model.pwcl_settling_s(case, pwcl, step_s=0.01e-9, horizon_s=1e-6, c2_pole_hz=1e9)
    assert settling == pytest.approx(math.log(10) / (2 * math.pi * crossing), rel=0.005)


def test_pwcl_settling_of_an_integrator_with_delay():
    # 10 ns of stage and 20 ns of chain, the sampling delay at 1 THz being negligible
    pwcl = model.Pwcl(4.8, 5e-6, {1e12: 10e-9}, 20e-9 - 2e-12, {})
    case = model.PwclCase(1e12, 0.5, 2.0)
    rate = 4.8 * 2.0 * 5e-6 / 5e-12
    grid = np.arange(0, 1e-6, 0.01e-9)
    error = np.array([delayed_integrator_error(rate, 30e-9, time) for time in grid])
    expected = grid[np.flatnonzero(np.abs(error) > 0.1)[-1] + 1]
    settling = model.pwcl_settling_s(case, pwcl, step_s=0.01e-9, horizon_s=1e-6, c2_pole_hz=1e9)
    assert settling == pytest.approx(expected, rel=0.005)


def test_pwcl_settling_beyond_the_horizon_fails():
    with pytest.raises(ModelError, match="does not settle"):
        model.pwcl_settling_s(model.PwclCase(1e9, 0.4, 0.01), model.Pwcl(4.36, 5.74e-6, STAGE_DELAYS, 289e-12, {}),
                              horizon_s=1e-6)


def test_pwcl_margins_without_a_slope_fail():
    slopes = dict(SLOPES)
    del slopes[1e9, 0.60]
    with pytest.raises(ModelError, match="1000 MHz at 60 %"):
        model.pwcl_margins(model.Pwcl(4.36, 5.74e-6, STAGE_DELAYS, 289e-12, slopes))


def test_pwcl_margins_without_a_stage_delay_fail():
    with pytest.raises(ModelError, match="stage delay not fitted at 500 MHz"):
        model.pwcl_margins(model.Pwcl(4.36, 5.74e-6, {1e9: 74e-12}, 289e-12, SLOPES))


@pytest.mark.parametrize("field, value", [("pump_gain_v", 0.0), ("gm_s", float("nan")), ("chain_delay_s", -1e-12)])
def test_pwcl_margins_refuse_a_fit_out_of_range(field, value):
    pwcl = model.Pwcl(4.36, 5.74e-6, dict(STAGE_DELAYS), 289e-12, SLOPES)
    setattr(pwcl, field, value)
    with pytest.raises(ModelError):
        model.pwcl_margins(pwcl)


SWEEP = """\
dvc_mv = -150 duty_pct = 67.8963
dvc_mv = -100 duty_pct = 58.9564
dvc_mv = -75 duty_pct = 53.1315
dvc_mv = -50 duty_pct = 47.3653
dvc_mv = -25 duty_pct = 41.5201
dvc_mv = 0 duty_pct = 36.433
dvc_mv = 100 no clock at the load
"""


def test_pwcl_slope_from_the_steps_either_side_of_50_percent():
    assert fit.pwcl_slope(SWEEP) == pytest.approx((0.531315 - 0.473653) / 0.025)


def test_pwcl_slope_with_the_duty_rising_fails():
    rising = SWEEP.replace("dvc_mv = -", "dvc_mv = ")
    with pytest.raises(FitError, match="positive"):
        fit.pwcl_slope(rising)


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace("duty_pct = 36.433", "duty_pct = 51.0"),
    SWEEP.replace("duty_pct = 41.5201", "duty_pct = 41.5x"),
    SWEEP.replace("53.1315", "49.0").replace("58.9564", "48.0").replace("67.8963", "47.0"),
])
def test_pwcl_slope_of_a_garbled_or_uncrossed_sweep_fails(text):
    with pytest.raises(FitError):
        fit.pwcl_slope(text)


def walk(tmp_path, duty_at_vref, percent_per_mv=0.1):
    """The open-loop deck's own control block on a stand-in load clock whose duty falls linearly with dvc_mv."""
    text = (spice.ROOT / "benches/pwcl_open.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    deck = f"""open-loop walk on a stand-in clock
.param dvc_mv=0 vdd=1.2 tper=1n
.param high={{(({duty_at_vref}) - ({percent_per_mv}) * dvc_mv) / 100 * tper - 20p}}
vclk clk_out 0 pulse(0 {{vdd}} 0.3n 20p 20p {{high}} {{tper}})
rclk clk_out 0 1k
.csparam vdd_cs={{vdd}}
.csparam tper_cs={{tper}}
.csparam tstop_cs={{10n+25*tper}}
.tran 20p {{10n+25*tper}}
{control}.endc
.end
"""
    (tmp_path / "walk.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "walk.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("duty_at_vref, steps", [(38, [0, -25, -50, -75, -100, -125]),
                                                 (62, [0, 25, 50, 75, 100, 125])])
def test_open_loop_walk_ends_at_the_first_step_past_50_percent(tmp_path, duty_at_vref, steps):
    log = walk(tmp_path, duty_at_vref)
    rows = fit.SWEEP_LINE.findall(log)
    assert [int(float(step)) for step, _, _ in rows] == steps
    assert float(rows[0][1]) == pytest.approx(duty_at_vref, abs=0.05)
    assert fit.pwcl_slope(log) == pytest.approx(1.0, rel=0.02)


def test_open_loop_walk_stops_at_250_mv_without_a_crossing(tmp_path):
    log = walk(tmp_path, 20)
    assert [int(float(step)) for step, _, _ in fit.SWEEP_LINE.findall(log)] == list(range(0, -275, -25))
    with pytest.raises(FitError, match="0 times"):
        fit.pwcl_slope(log)


def block_logs():
    logs = {"pwcl_offset": "gain_v = 4.36\noffset_pct = -0.01\n", "pwcl_amp": "gain_dc = 28.6\ngm_us = 5.74\n",
            ("pwcl_delay", 500e6): "stage_delay_ps = 115\nstage_ok = 1\n",
            ("pwcl_delay", 1e9): "stage_delay_ps = 74\nstage_ok = 1\n", "chain": "chain_delay_ps = 2.887e+02\n"}
    for (fout, duty), slope in SLOPES.items():
        logs[fout, duty] = f"dvc_mv = -25 duty_pct = {50 + slope * 1.25}\ndvc_mv = 0 duty_pct = {50 - slope * 1.25}\n"
    return logs


def test_pwcl_blocks_read_each_run():
    pwcl = fit.pwcl_blocks(block_logs())
    assert pwcl.pump_gain_v == pytest.approx(4.36)
    assert pwcl.gm_s == pytest.approx(5.74e-6)
    assert pwcl.stage_delays == pytest.approx(STAGE_DELAYS)
    assert pwcl.chain_delay_s == pytest.approx(288.7e-12)
    assert pwcl.slopes == pytest.approx(SLOPES)


@pytest.mark.parametrize("name, text", [("pwcl_offset", "offset_pct = -0.01\n"), ("chain", "chain_delay_ps = 2.9e-10\n"),
                                        (("pwcl_delay", 1e9), "stage_delay_ps = 74\nstage_ok = 0\n"),
                                        (("pwcl_delay", 500e6), "stage_ok = 1\n")])
def test_pwcl_blocks_with_a_missing_or_wrong_figure_fail(name, text):
    logs = block_logs() | {name: text}
    with pytest.raises(FitError):
        fit.pwcl_blocks(logs)


def test_divider_delay_needs_a_whole_count():
    assert fit.divider_delay_s("div_delay_ps = 431.9\ndiv_period = 8.0\n") == pytest.approx(431.9e-12)
    with pytest.raises(FitError, match="8 expected"):
        fit.divider_delay_s("div_delay_ps = 431.9\ndiv_period = 9.0\n")
    with pytest.raises(FitError):
        fit.divider_delay_s("div_period = 8.0\n")


class Point:
    def __init__(self, bandwidth_hz, peaking_db):
        self.bandwidth_hz = bandwidth_hz
        self.peaking_db = peaking_db


@pytest.mark.parametrize("order", [1, -1])
def test_bench_figures_pick_the_worst_in_either_order(order):
    points = [Point(1.7e6, 1.2), Point(2.2e6, 0.8), Point(1.9e6, 1.4)][::order]
    found = model_bench.figures(points, [81.0, 64.5, 70.0][::order])
    assert found == pytest.approx({"bw_min_mhz": 1.7, "bw_max_mhz": 2.2, "peaking_db": 1.4, "pwcl_pm_deg": 64.5})


def test_bench_figures_without_points_fail():
    with pytest.raises(ModelError):
        model_bench.figures([], [80.0])


# calibration

def table(step, first_count, trim=(0.40, 0.60)):
    """32 bands rising by step, band 20 counting first_count + 0.5 at mid window for N = 16."""
    bands = {}
    for code in range(model.BANDS):
        middle = TARGET_16 * (first_count + 0.5) / 64 * step ** (code - 20)
        bands[code] = model.Band(code, {0.3: middle * 0.9, 0.35: middle * (1 - trim[0] * 0.15 / 0.5 * 0.5),
                                        0.5: middle, 0.65: middle * (1 + trim[1] * 0.15 / 0.5 * 0.5),
                                        0.7: middle * 1.1})
    return bands


def test_search_keeps_the_lower_band_when_nearer():
    bands = table(1.045, 63)
    assert model.count(bands[20].at(0.5), 64, 16) == 63
    assert model.count(bands[21].at(0.5), 64, 16) == 66
    assert model.search_band(bands, 16) == 20


def test_search_takes_the_upper_band_when_nearer():
    bands = table(1.03, 62)
    assert model.count(bands[20].at(0.5), 64, 16) == 62
    assert model.count(bands[21].at(0.5), 64, 16) == 64
    assert model.search_band(bands, 16) == 21


def test_trim_code_from_counts():
    bands = table(1.045, 63)
    calibration = model.calibrate(bands, 16)
    low = math.floor(bands[20].at(0.35) * 256 * 16e-9 / 16)
    high = math.floor(bands[20].at(0.65) * 256 * 16e-9 / 16)
    assert (calibration.c_lo, calibration.c_hi) == (low, high)
    assert calibration.code == min(63, max(8, math.floor(821 / (high - low) + 0.5)))
    assert not calibration.fail


@pytest.mark.parametrize("difference, code", [(41, 20), (14, 59), (13, 63), (114, 8), (29, 28), (10, 63)])
def test_pump_code_rounds_and_saturates(difference, code):
    assert model.pump_code(difference) == code


def test_narrow_trim_counts_set_cal_fail():
    bands = table(1.045, 63, trim=(0.05, 0.05))
    assert "c_hi - c_lo" in model.calibrate(bands, 16).fail
    with pytest.raises(ModelError, match="cal_fail"):
        model.operating_point(bands, 16, 1.2, lambda code: 50e-6, (8e3, 90e-12, 3e-12))


def test_drifted_blocks_keep_the_calibrated_codes():
    # calibrated on one table, solved on a copy whose bands run 6 % faster and whose pump gives twice the current
    cold = table(1.045, 63)
    hot = {code: model.Band(code, {x: 1.06 * f for x, f in band.points.items()}) for code, band in cold.items()}
    calibration = model.calibrate(cold, 16)
    same = model.solve(calibration, cold, 1.2, lambda code: 50e-6, (8e3, 90e-12, 3e-12))
    moved = model.solve(calibration, hot, 1.2, lambda code: 100e-6, (8e3, 90e-12, 3e-12))
    assert model.calibrate(hot, 16).band != calibration.band
    assert moved.calibration.band == calibration.band
    curve = cold[calibration.band].curve()
    assert 1.06 * curve(moved.fraction) == pytest.approx(TARGET_16, rel=1e-9)
    assert moved.fraction < same.fraction
    assert moved.kvco_hz_per_v == pytest.approx(1.06 * curve.deriv()(moved.fraction) / 1.2, rel=1e-9)
    expected = model.Loop(100e-6, moved.kvco_hz_per_v, 8e3, 90e-12, 3e-12, 16).bandwidth_hz()
    assert moved.bandwidth_hz == pytest.approx(expected, rel=1e-9)
    assert moved.bandwidth_hz > 1.5 * same.bandwidth_hz


def test_lock_point_and_local_gain():
    fractions = [0.3, 0.35, 0.4, 0.5, 0.6, 0.65, 0.7]
    band = model.Band(20, {x: 800e6 + 500e6 * (x - 0.3) for x in fractions})
    curve = band.curve()
    assert model.lock_fraction(curve, 950e6) == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(ModelError, match="outside"):
        model.lock_fraction(curve, 1100e6)
    assert curve.deriv()(0.6) / 1.2 == pytest.approx(500e6 / 1.2, rel=1e-6)
    assert band.curve_error() < 1e-9


# fit from files

@pytest.mark.parametrize("name, values, leak_s", [
    ("model_lf.sp", (8e3, 90e-12, 3e-12), 0.0),
    ("model_lf_leak.sp", (16e3, 45e-12, 6e-12), 0.5e-9),
])
def test_filter_fit_recovers_known_network(tmp_path, name, values, leak_s):
    folder = run_case(tmp_path, name)
    leak = []
    assert fit.filter_values(folder / "lf_ac.txt", 10e6, leak) == pytest.approx(values, rel=1e-3)
    assert leak[0] == pytest.approx(leak_s, abs=0.02e-9)


def test_ring_frequency_from_ngspice_file(tmp_path):
    folder = run_case(tmp_path, "model_ring.sp")
    assert fit.ring_frequency(folder / "ring_b3_v50.txt", 1.2) == pytest.approx(800e6, rel=1e-6)
    bands = fit.ring_bands(folder, {3: (0.5,)}, 1.2)
    assert bands[3].at(0.5) == pytest.approx(800e6, rel=1e-6)


def test_missing_ring_file_fails(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        fit.ring_bands(tmp_path, {3: (0.5,)}, 1.2)


@pytest.mark.parametrize("text", ["", "1e-9 0.1\n2e-9 garbled\n", "1e-9 0.1 2e-9\n", "0 0\n1e-9 1.2\n"])
def test_garbled_ring_file_fails(tmp_path, text):
    path = tmp_path / "ring_b3_v50.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.ring_frequency(path, 1.2)


def test_short_ring_run_fails(tmp_path):
    folder = run_case(tmp_path, "model_ring.sp")
    path = folder / "ring_b3_v50.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 3]) + "\n")
    with pytest.raises(FitError, match="whole cycles"):
        fit.ring_frequency(path, 1.2)


def write_sweep(path, codes, currents):
    np.savetxt(path, np.column_stack([codes, currents]), fmt="%.8e")


def test_pump_fit_and_incremental_scale(tmp_path):
    codes = np.arange(8, 64)
    write_sweep(tmp_path / "cp_up.txt", codes, 2.0e-6 * codes)
    write_sweep(tmp_path / "cp_dn.txt", codes, 1.9e-6 * codes)
    found, up, down = fit.pump_currents(tmp_path)
    pump = fit.Pump(found, up, down, incremental_a=0.96 * 1.95e-6 * 29)
    assert pump.dc_a(29) == pytest.approx(1.95e-6 * 29, rel=1e-9)
    assert pump(40) == pytest.approx(0.96 * 1.95e-6 * 40, rel=1e-9)
    log = "q_case1 = 1.1e-14\nq_case2 = -1.14e-14\n"
    assert fit.incremental_current(log) == pytest.approx(2.24e-14 / 400e-12, rel=1e-9)


def test_pump_file_with_a_missing_code_fails(tmp_path):
    codes = np.arange(8, 63)
    write_sweep(tmp_path / "cp_up.txt", codes, 2e-6 * codes)
    write_sweep(tmp_path / "cp_dn.txt", codes, 2e-6 * codes)
    with pytest.raises(FitError, match="codes"):
        fit.pump_currents(tmp_path)


def test_missing_pump_file_fails(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        fit.pump_currents(tmp_path)


@pytest.mark.parametrize("log", ["", "q_case1 = 1.1e-14\n", "q_case1 = 1e-14\nq_case2 = 2e-14\n"])
def test_charge_log_without_both_cases_fails(log):
    with pytest.raises(FitError):
        fit.incremental_current(log)


def test_garbled_filter_file_fails(tmp_path):
    path = tmp_path / "lf_ac.txt"
    path.write_text("1e3 100 1e3\n")
    with pytest.raises(FitError):
        fit.filter_values(path, 10e6)
    with pytest.raises(FitError):
        fit.filter_values(tmp_path / "none.txt", 10e6)


@pytest.mark.parametrize("text", ["", "1e3 100\n1e4 10\n", "1e3 100 -1e6\n1e4 nan -1e5\n", "1e3 0 0\n1e4 10 -1e5\n"])
def test_filter_file_without_a_network_fails(tmp_path, text):
    path = tmp_path / "lf_ac.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.filter_values(path, 10e6)


def test_filter_fit_uses_the_hold_resistor(tmp_path):
    # the hold of the known network taken as 1 megohm leaves -0.9 uS of leak, so R, C1 and C2 must still fit
    folder = run_case(tmp_path, "model_lf.sp")
    leak = []
    fit.filter_values(folder / "lf_ac.txt", 1e6, leak)
    assert leak[0] == pytest.approx(1 / 10e6 - 1 / 1e6, rel=1e-3)


def test_bench_deck_sets_parameters_ahead_of_end(tmp_path, monkeypatch):
    (tmp_path / "plain.sp").write_text("title\nr1 a 0 1k\n.end\n")
    (tmp_path / "open.sp").write_text("title\nr1 a 0 1k\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    assert model_bench.deck("plain.sp", band_first=3, hold="10meg").endswith(
        "r1 a 0 1k\n.param band_first=3\n.param hold=10meg\n.end")
    with pytest.raises(spice.SimulationError, match="no single .end"):
        model_bench.deck("open.sp", band_first=3)


class End:
    def __init__(self, vdd):
        self.vdd = vdd


def test_drift_solves_each_direction_on_the_other_end():
    cold = table(1.045, 63)
    hot = {code: model.Band(code, {x: 1.06 * f for x, f in band.points.items()}) for code, band in cold.items()}
    ends = {"cold": End(1.26), "hot": End(1.14)}
    fitted = {"cold": (cold, lambda code: 2e-6 * code, (8e3, 90e-12, 3e-12)),
              "hot": (hot, lambda code: 1e-6 * code, (9e3, 99e-12, 3.3e-12))}
    found = {n: point for n, _, point in model_drift.drift(ends, fitted, "cold", "hot")}
    calibration = model.calibrate(cold, 16)
    expected = model.solve(calibration, hot, 1.14, lambda code: 1e-6 * code, (9e3, 99e-12, 3.3e-12))
    assert found[16].loop == expected.loop
    assert found[16].loop.icp_a == pytest.approx(1e-6 * calibration.code, rel=1e-12)


def test_drift_reports_cal_fail_at_the_calibrating_end():
    narrow = table(1.045, 63, trim=(0.05, 0.05))
    ends = {"cold": End(1.26), "hot": End(1.14)}
    fitted = {name: (narrow, lambda code: 50e-6, (8e3, 90e-12, 3e-12)) for name in ends}
    found = model_drift.drift(ends, fitted, "hot", "cold")
    assert all(isinstance(point, str) and "cal_fail at hot" in point for _, _, point in found)


# parameter file of a corner

def known_fit():
    """Bands, pump, filter and PWCL with distinct known values, up and down unequal."""
    bands = {code: model.Band(code, {0.3: (300 + code) * 1e6, 0.5: (500 + code) * 1e6, 0.7: (700 + code) * 1e6})
             for code in range(32)}
    codes = np.arange(8, 64)
    pump = fit.Pump(codes, codes * 2e-6, codes * 1e-6)
    pwcl = model.Pwcl(3.61, 5.14e-6, {500e6: 172e-12, 1e9: 131e-12}, 355e-12, SLOPES)
    return model_bench.BlockFit(bands, pump, (6000.0, 80e-12, 2.5e-12), 0.0, pwcl, 512e-12, -0.07)


def test_corner_file_carries_the_fitted_values(tmp_path):
    fitted = model_bench.fitted_parameters(known_fit(), 1.08)
    path = tmp_path / "params.txt"
    path.write_text(model_params.corner_lines("slow", fitted))
    values = lock.read_parameters(path)

    assert set(values) == set(model_params.typical())
    assert values["vdd"] == pytest.approx(1.08)
    assert values["cp_up_unit_ua"] == pytest.approx(2.0)
    assert values["cp_dn_unit_ua"] == pytest.approx(1.0)
    assert values["lf_r_ohm"] == pytest.approx(6000.0)
    assert values["lf_c1_pf"] == pytest.approx(80.0)
    assert values["lf_c2_pf"] == pytest.approx(2.5)
    assert values["f_b3_30"] == pytest.approx(303.0)
    assert values["f_b3_50"] == pytest.approx(503.0)
    assert values["f_b31_70"] == pytest.approx(731.0)
    assert values["div_delay_ps"] == pytest.approx(512.0)
    assert values["pwcl_delay_ps"] == pytest.approx(131.0)
    assert values["chain_delay_ps"] == pytest.approx(355.0)
    assert values["pwcl_gain_v"] == pytest.approx(3.61)
    assert values["pwcl_gm_us"] == pytest.approx(5.14)
    assert values["pwcl_slope_500_40"] == pytest.approx(1.1)
    assert values["pwcl_slope_1000_60"] == pytest.approx(2.2)

    # every key the bench does not fit keeps its typical value
    for name, value in model_params.typical().items():
        if name not in model_params.FITTED:
            assert values[name] == pytest.approx(value, rel=1e-5), name


def test_corner_file_scales_the_pump_to_its_incremental_current():
    result = known_fit()
    codes = np.arange(8, 64)
    result.pump = fit.Pump(codes, codes * 2e-6, codes * 1e-6, 0.9 * 29 * 1.5e-6)
    fitted = model_bench.fitted_parameters(result, 1.2)
    assert fitted["cp_up_unit_ua"] == pytest.approx(1.8)
    assert fitted["cp_dn_unit_ua"] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["lf_c2_pf", "f_b17_70", "vdd", "div_delay_ps", "pwcl_delay_ps", "chain_delay_ps",
                                  "pwcl_gain_v", "pwcl_gm_us", "pwcl_slope_1000_60"])
def test_corner_file_needs_every_fitted_key(name):
    fitted = model_bench.fitted_parameters(known_fit(), 1.2)
    del fitted[name]
    with pytest.raises(ValueError, match=name):
        model_params.corner_lines("tt", fitted)


def test_corner_file_refuses_a_key_it_does_not_fit():
    fitted = model_bench.fitted_parameters(known_fit(), 1.2) | {"pfd_reset_ps": 150.0}
    with pytest.raises(ValueError, match="pfd_reset_ps"):
        model_params.corner_lines("tt", fitted)


def test_typical_file_matches_its_generator():
    assert (ROOT / "tests/cases/model_tt.txt").read_text() == model_params.lines()


def test_bench_fails_when_the_lock_run_cannot_run(tmp_path, monkeypatch, capsys):
    def broken(params, folder):
        assert "lf_r_ohm 6000" in Path(params).read_text()
        raise lock.LockError("model sources missing")

    monkeypatch.setattr(model_bench, "simulate", lambda setup: known_fit())
    monkeypatch.setattr(model_bench, "report", lambda *arguments: True)
    monkeypatch.setattr(lock, "lock_time_us", broken)
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    assert "error: model sources missing" in capsys.readouterr().out


def test_bench_keeps_the_loop_figures_when_the_loop_does_not_lock(tmp_path, monkeypatch, capsys):
    def no_lock(params, folder):
        raise lock.NoLock("N = 8: FATAL: cal_fail set", 8, Path(folder) / "lock_n8.log")

    monkeypatch.setattr(model_bench, "simulate", lambda setup: known_fit())
    monkeypatch.setattr(model_bench, "report", lambda *arguments: print("bw_min_mhz = 1.9") or True)
    monkeypatch.setattr(lock, "lock_time_us", no_lock)
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "bw_min_mhz = 1.9" in lines
    assert f"lock: no lock from reset at N = 8, see {tmp_path / 'lock' / 'lock_n8.log'}" in lines
    assert not any("FATAL" in line for line in lines)
    assert not any(line.startswith("lock_us") for line in lines)


class RecordingPool:
    def __init__(self):
        self.runs = {}

    def submit(self, function, folder, deck):
        self.runs[folder] = deck
        return folder


def test_block_runs_set_each_clock_and_input_duty():
    pool = RecordingPool()
    jobs = model_bench.start_blocks(type("Setup", (), {"run": None})(), pool)
    assert jobs["pwcl_delay", 500e6] == "pwcl_delay_500" and jobs["pwcl_delay", 1e9] == "pwcl_delay_1000"
    assert jobs[1e9, 0.40] == "pwcl_open_1000_40" and jobs[500e6, 0.60] == "pwcl_open_500_60"
    assert ".param fclk_mhz=500\n" in pool.runs["pwcl_delay_500"]
    assert ".param fclk_mhz=1000\n" in pool.runs["pwcl_delay_1000"]
    assert ".param fclk_mhz=1000\n.param din_pct=40\n" in pool.runs["pwcl_open_1000_40"]
    assert ".param fclk_mhz=500\n.param din_pct=60\n" in pool.runs["pwcl_open_500_60"]
    assert {"pwcl_offset", "pwcl_amp", "chain", "div_delay"} <= set(jobs)


def test_bench_prints_the_worst_lock_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "simulate", lambda setup: known_fit())
    monkeypatch.setattr(model_bench, "report", lambda *arguments: True)
    monkeypatch.setattr(lock, "lock_time_us", lambda params, folder: (24.5, {8: 21.0, 16: 24.5}))
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    assert "lock_us = 24.500" in capsys.readouterr().out.splitlines()


# phase step, cycle by cycle

STEP_LOOP = model.Loop(40e-6, 455e6, 8e3, 90e-12, 3e-12, 16)


def test_phase_step_proportional_kick():
    # with C1 far larger than C2, the first pulse moves the ring's edges by Icp R Kvco / fvco of the step
    loop = model.Loop(40e-6, 455e6, 8e3, 1e-6, 1e-16, 16)
    offsets = model.phase_step(loop, 1e9, 100e-12, 2)
    assert offsets[0] == 100e-12
    assert offsets[1] == pytest.approx(100e-12 * (1 - 40e-6 * 8e3 * 455e6 / 1e9), rel=1e-4)


def test_phase_step_integral_kick():
    # with R near nothing the pulse charges C1 + C2, and the held voltage moves the edges until the next one:
    # o1 = o0 - Kvco / fvco Icp o0 / C (T + o1 - o0 / 2)
    loop = model.Loop(40e-6, 455e6, 1.0, 90e-12, 3e-12, 16)
    first, period = 100e-12, model.TREF_S
    gain = 455e6 / 1e9 * 40e-6 * first / 93e-12
    expected = (first - gain * (period - first / 2)) / (1 + gain)
    assert model.phase_step(loop, 1e9, first, 2)[1] == pytest.approx(expected, rel=1e-6)


def test_phase_step_is_odd_in_the_step():
    ahead = model.phase_step(STEP_LOOP, 1e9, 100e-12, 10)
    behind = model.phase_step(STEP_LOOP, 1e9, -100e-12, 10)
    assert np.max(np.abs(ahead + behind)) < 0.1e-12
    assert 0 < ahead[-1] < 0.3 * ahead[0]
    assert np.all(np.diff(ahead) < 0)


def test_phase_step_follows_the_pump_current():
    half = model.Loop(20e-6, 455e6, 8e3, 90e-12, 3e-12, 16)
    drift = lambda loop: model.phase_step(loop, 1e9, 100e-12, 10)[-1] - 100e-12
    assert drift(half) / drift(STEP_LOOP) == pytest.approx(0.5, abs=0.15)


@pytest.mark.parametrize("first, cycles, loop", [
    (5e-9, 10, STEP_LOOP), (math.nan, 10, STEP_LOOP), (100e-12, 0, STEP_LOOP),
    (100e-12, 10, model.Loop(40e-6, 455e6, 8e3, 90e-12, 0.0, 16)),
    (100e-12, 10, model.Loop(-40e-6, 455e6, 8e3, 90e-12, 3e-12, 16)),
])
def test_phase_step_out_of_reach_fails(first, cycles, loop):
    with pytest.raises(ModelError):
        model.phase_step(loop, 1e9, first, cycles)


class Done:
    def __init__(self, text):
        self.text = text

    def result(self):
        return self.text


def divider_log():
    return f"div_period = {fit.DIVIDER_CHECK_N}\ndiv_delay_ps = 445\n"


def test_blocks_give_the_pump_rows_figures_from_the_pump_run():
    jobs = {name: Done(text) for name, text in block_logs().items()} | {"div_delay": Done(divider_log())}
    pwcl, delay, offset = model_bench.blocks(jobs)
    assert pwcl.pump_gain_v == pytest.approx(4.36) and offset == pytest.approx(-0.01)
    assert delay == pytest.approx(445e-12)


def test_blocks_without_the_pump_offset_fail():
    logs = block_logs() | {"pwcl_offset": "gain_v = 4.36\n"}
    jobs = {name: Done(text) for name, text in logs.items()} | {"div_delay": Done(divider_log())}
    with pytest.raises(FitError):
        model_bench.blocks(jobs)
