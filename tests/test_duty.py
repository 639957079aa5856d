import json

import numpy as np
import pytest

from tenvara import duty, spice
from tenvara.measure import MeasureError

PERIOD = 1e-9


def record(extra=None):
    """Names and columns as the raw reader gives them: 20 clock cycles, the PWCL's nodes, sources and model nodes."""
    time = np.arange(0, 20e-9 + 1e-13, 1e-12)
    phase = (time % PERIOD) / PERIOD
    columns = {
        "time": time,
        "v(clk_out)": np.where(phase < 0.5, 1.2, 0.0),
        "v(v1)": 0.55 + np.where(phase < 0.5, 0.004, 0.0),
        "v(v2)": np.full_like(time, 0.56),
        "v(xcore.xamp.z)": 0.5 + 1e6 * time,
        "v(xcore.xamp.vc)": np.full_like(time, 0.6),
        "v(vdd)": np.full_like(time, 1.2),
        "v(n.xcore.xm1.nsg13_lv_nmos#gp)": np.full_like(time, 0.3),
        "i(vdd)": np.full_like(time, -1e-3),
        "v(xcore.tap)": 0.6 + 0.008 * np.sin(2 * np.pi * time / PERIOD),
        "v(xcore.xcp1.ck)": 0.6 + 0.025 * np.sin(2 * np.pi * time / PERIOD),
    }
    columns.update(extra or {})
    names = list(columns)
    return names, np.column_stack([columns[name] for name in names])


def test_end_state_takes_every_node_at_the_last_multiple_of_the_repeat():
    nodes = duty.end_state(*record())
    assert set(nodes) == {"clk_out", "v1", "v2", "xcore.xamp.z", "xcore.xamp.vc", "xcore.tap", "xcore.xcp1.ck"}
    # the record ends at 20 ns, so the state is taken at 16 ns, where the clock has just risen
    assert nodes["xcore.xamp.z"] == pytest.approx(0.5 + 16e-3, abs=1e-6)
    assert nodes["clk_out"] == pytest.approx(1.2)
    assert nodes["v1"] == pytest.approx(0.554)
    assert nodes["xcore.tap"] == pytest.approx(0.6, abs=1e-6)


def test_end_state_fails_without_a_multiple_of_the_repeat_or_a_pwcl_node():
    names, data = record()
    with pytest.raises(MeasureError, match="no multiple"):
        duty.end_state(names, data[(data[:, 0] > 17e-9)])
    keep = [column for column, name in enumerate(names) if name != "v(xcore.xamp.vc)"]
    with pytest.raises(MeasureError, match="lacks"):
        duty.end_state([names[column] for column in keep], data[:, keep])


def test_ic_lines_hold_every_node_once():
    nodes = {f"n{index}": index / 100 for index in range(19)}
    lines = duty.ic_lines(nodes)
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    words = " ".join(line[4:] for line in lines).split()
    assert sorted(words) == sorted(f"v(n{index})={index / 100:.6f}" for index in range(19))


def test_presets_fall_back_from_a_sample_to_its_nominal_state(tmp_path, monkeypatch):
    path = tmp_path / "preset.json"
    path.write_text(json.dumps({"states": {"tt-1000-40": {"nodes": {"v1": 0.5}},
                                           "tt-1000-40-s3": {"nodes": {"v1": 0.7}}}}))
    table = duty.read_presets(path)
    monkeypatch.setattr(duty.spice, "corner", lambda name: {"vdd": 1.2, "process": "tt", "temp": 27})
    monkeypatch.setattr(duty.spice, "netlists", lambda names: "")
    assert duty.preset_for(table, duty.Case("tt", 1000, 40, 3, tmp_path))["v1"] == 0.7
    assert duty.preset_for(table, duty.Case("tt", 1000, 40, 5, tmp_path))["v1"] == 0.5
    assert duty.preset_for(table, duty.Case("tt", 1000, 60, None, tmp_path)) is None
    assert duty.read_presets(tmp_path / "absent.json") == {}


@pytest.mark.parametrize("text", ["{", '{"states": {"tt-1000-40": {"nodes": {"v1": "high"}}}}', '{"cases": {}}'])
def test_garbled_presets_fail(tmp_path, text):
    path = tmp_path / "preset.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        duty.read_presets(path)


def test_report_fails_a_case_that_is_not_at_rest(capsys):
    figures = {"duty_pct": 50.2, "din_pct": 40.0, "z_drift_mv": 0.01, "v1_drift_mv": 0.02, "v2_drift_mv": -0.01,
               "z_step_mv": 0.3, "starts": 3}
    assert duty.report(figures, False) == 1
    assert "settled = 0" in capsys.readouterr().out.splitlines()
    assert duty.report(figures | {"z_step_mv": 0.01}, True) == 0
    assert "duty_pct = 50.2" in capsys.readouterr().out.splitlines()
    with pytest.raises(MeasureError, match="z_step_mv"):
        duty.report(figures | {"z_step_mv": float("inf")}, False)


def test_ref50_phase_moves_by_one_load_period_when_div2_flips():
    time = np.arange(0, 64e-9, 1e-12)
    ref_clk = np.where((time - 3e-9) % 16e-9 < 8e-9, 1.2, 0.0) * (time >= 3e-9)
    # the last but one rise of the monitor's clock is at 35 ns
    for delay, phase in ((0.7e-9, 1.7e-9), (2.7e-9, 3.7e-9)):
        ref50 = np.where((time - delay) % 4e-9 < 2e-9, 1.2, 0.0) * (time >= delay)
        assert duty.ref50_phase(time, ref_clk, ref50, 0.6) == pytest.approx(phase, abs=2e-12)
    with pytest.raises(MeasureError, match="ref50"):
        duty.ref50_phase(time, ref_clk, np.zeros_like(time), 0.6)


def test_duty_marks_average_the_cycles_that_end_by_each_mark():
    start = np.arange(0, 400) * 2e-9
    series = np.where(start < 0.4e-6, 0.52, 0.50)
    state_time = np.linspace(0, 0.8e-6, 801)
    z = 0.6 + 0.01 * state_time / 0.8e-6
    marks = duty.duty_marks(start, series, 2e-9, state_time, z, [0.4e-6, 0.5e-6, 0.8e-6])
    assert [round(duty_at, 6) for _, duty_at, _ in marks] == [0.52, 0.50, 0.50]
    assert marks[0][2] == pytest.approx(0.605)
    marks = duty.duty_marks(start, series, 2e-9, state_time, z, [0.45e-6])
    assert marks[0][1] == pytest.approx((25 * 0.52 + 25 * 0.50) / 50)
    with pytest.raises(MeasureError, match="fewer than 50"):
        duty.duty_marks(start, series, 2e-9, state_time, z, [0.05e-6])


def test_report_continuous_prints_each_mark_and_refuses_a_missing_figure(capsys):
    marks = [(2.5e-6, 0.5012, 0.6031), (3.0e-6, 0.4998, 0.6029)]
    figures = {"duty_pct": 49.98, "q_start_v": 1.2, "ref50_phase_ns": 1.7}
    assert duty.report_continuous(marks, figures) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "at 2.50 us: duty 50.1200 %, z 603.100 mV" in lines and "ref50_phase_ns = 1.7" in lines
    with pytest.raises(MeasureError, match="duty_pct"):
        duty.report_continuous(marks, figures | {"duty_pct": float("nan")})


def test_a_case_runs_its_own_deck_text(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "corner", lambda name: {"vdd": 1.2, "process": "tt", "temp": 27})
    monkeypatch.setattr(spice, "netlists", lambda names: "")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    first, second = duty.Case("tt", 500, 40, folder=tmp_path), duty.Case("tt", 1000, 60, folder=tmp_path)
    assert first.deck == duty.DECK.read_text()
    second.deck = "copy\nr1 a 0 1k\n.end\n"
    text = duty.deck_text(second, {"fclk_mhz": "1000"}, [".ic v(a)=0.5"])
    assert text == "copy\nr1 a 0 1k\n.param fclk_mhz=1000\n.ic v(a)=0.5\n.end\n"
    assert duty.deck_text(first, {"din_pct": "40"}).endswith("\n.param din_pct=40\n.end\n")
    second.deck = "copy\nr1 a 0 1k\n"
    with pytest.raises(spice.SimulationError):
        duty.deck_text(second, {})


def test_a_case_away_from_its_corners_temperature_has_its_own_state(tmp_path, monkeypatch):
    corners = {"fast": {"vdd": 1.26, "process": "ff", "temp": -40}, "tt": {"vdd": 1.2, "process": "tt", "temp": 27}}
    monkeypatch.setattr(spice, "corner", corners.__getitem__)
    monkeypatch.setattr(spice, "netlists", lambda names: "")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    hot = duty.Case("fast", 1000, 60, folder=tmp_path, temp=125)
    assert hot.key() == "fast-1000-60-t125" and ".temp 125\n" in hot.header
    assert duty.Case("fast", 1000, 60, folder=tmp_path, temp=-40).key() == "fast-1000-60"
    assert duty.Case("fast", 1000, 60, folder=tmp_path).key() == "fast-1000-60"
    sample = duty.Case("tt", 1000, 40, 3, tmp_path, temp=125)
    assert sample.key() == "tt-1000-40-t125-s3" and sample.key(seed=False) == "tt-1000-40-t125"
    table = {"fast-1000-60": {"v1": 0.5}, "fast-1000-60-t125": {"v1": 0.7}}
    assert duty.preset_for(table, hot)["v1"] == 0.7
    assert duty.preset_for(table, duty.Case("fast", 1000, 60, folder=tmp_path))["v1"] == 0.5
    assert duty.preset_for(table, duty.Case("fast", 1000, 60, folder=tmp_path, temp=27)) is None


def test_a_signoff_run_takes_its_temperature_from_the_sign_off_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "corner", lambda name: {"vdd": 1.26, "process": "ff", "temp": -40})
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 125\n")
    netlist.write_text("")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("CORNER", "fast"), ("VDD", "1.26"), ("TEMP", "125")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert duty.Case("tt", 1000, 60, folder=tmp_path).key() == "fast-1000-60-t125"
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert duty.Case("tt", 1000, 60, folder=tmp_path).key() == "fast-1000-60"
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(KeyError):
        duty.Case("tt", 1000, 60, folder=tmp_path)


def test_settle_runs_on_until_z_moves_less_than_the_drift_in_one_run(tmp_path, monkeypatch):
    # z moves 0.03 mV, then 0.02 mV: the first is over the 0.025 mV of a 0.2 us run, the second under it
    steps = iter([0.03e-3, 0.02e-3, 0.0])
    starts = []

    def run_once(case, nodes, folder):
        starts.append(folder.name)
        end = dict(nodes) | {"xcore.xamp.z": nodes["xcore.xamp.z"] + next(steps)}
        return {"duty_pct": 50.1}, end

    monkeypatch.setattr(duty, "run_once", run_once)
    monkeypatch.setattr(spice, "corner", lambda name: {"vdd": 1.2, "process": "tt", "temp": 27})
    monkeypatch.setattr(spice, "netlists", lambda names: "")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    case = duty.Case("tt", 1000, 40, folder=tmp_path)
    figures, end, settled = duty.settle(case, {"tt-1000-40": {"xcore.xamp.z": 0.6}})
    assert settled and figures["starts"] == 2 and starts == ["start1", "start2"]
    assert figures["z_step_mv"] == pytest.approx(0.02)
    assert duty.DRIFT_MV == pytest.approx(0.025) and duty.TPRESET == pytest.approx(0.2e-6)

    # one that keeps moving is not at rest after the last start
    steps = iter([0.03e-3] * duty.STARTS)
    figures, end, settled = duty.settle(case, {"tt-1000-40": {"xcore.xamp.z": 0.6}})
    assert not settled and figures["starts"] == duty.STARTS
