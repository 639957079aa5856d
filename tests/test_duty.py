import json

import numpy as np
import pytest

from tenvara import duty
from tenvara.measure import MeasureError

PERIOD = 1e-9


def record(extra=None):
    """Names and columns as the raw reader gives them: 20 clock cycles, PWCL nodes quiet, sources and models too."""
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


def edges():
    return np.arange(1, 20) * PERIOD


def test_end_state_keeps_quiet_nodes_at_their_means_over_the_last_cycles():
    nodes = duty.end_state(*record(), edges())
    assert set(nodes) == {"v1", "v2", "xcore.xamp.z", "xcore.xamp.vc", "xcore.tap"}
    assert nodes["v1"] == pytest.approx(0.552, abs=2e-5)
    assert nodes["v2"] == pytest.approx(0.56)
    # the ramp's mean lies in the middle of the last eight cycles, from 11 to 19 ns
    assert nodes["xcore.xamp.z"] == pytest.approx(0.5 + 15e-3, abs=2e-5)
    assert nodes["xcore.tap"] == pytest.approx(0.6, abs=1e-5)


def test_end_state_fails_when_a_pwcl_node_moves():
    names, data = record({"v(xcore.xamp.vc)": np.linspace(0.4, 0.8, 20001)})
    with pytest.raises(MeasureError, match="not all quiet"):
        duty.end_state(names, data, edges())


def test_end_state_fails_on_too_few_edges():
    with pytest.raises(MeasureError):
        duty.end_state(*record(), edges()[:5])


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
