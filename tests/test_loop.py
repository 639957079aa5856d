import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tenvara import loop, measure, model, pins, spice

LOOP = model.Loop(40e-6, 455e6, 8e3, 90e-12, 3e-12, 16)


def responses(gain=1.0, common=0.0):
    """Ten-cycle offsets of a loop whose correction is gain times the model's, both runs drifting by common a cycle."""
    drift = common * np.arange(10)
    ahead = 100e-12 + gain * (model.phase_step(LOOP, 1e9, 100e-12, 10) - 100e-12) + drift
    behind = -100e-12 + gain * (model.phase_step(LOOP, 1e9, -100e-12, 10) + 100e-12) + drift
    return ahead, behind


def test_comparison_removes_a_drift_common_to_both_runs():
    found = loop.step_comparison(LOOP, 1e9, *responses(common=20e-12))
    assert found["drift_error"] == pytest.approx(0.0, abs=1e-3)
    assert found["step_error"] == pytest.approx(0.0, abs=1e-3)
    assert found["ahead_error"] == pytest.approx(1.8, rel=0.01)
    assert found["predicted_drift"] == pytest.approx(-2 * 81.45e-12, rel=0.01)


@pytest.mark.parametrize("gain, drift_error", [(0.5, -0.5), (2.0, 1.0)])
def test_comparison_catches_a_loop_gain_off_by_two(gain, drift_error):
    found = loop.step_comparison(LOOP, 1e9, *responses(gain=gain))
    assert found["drift_error"] == pytest.approx(drift_error, abs=0.05)
    assert found["step_error"] > 0.3


def test_comparison_catches_a_swapped_sign():
    ahead, behind = responses()
    found = loop.step_comparison(LOOP, 1e9, 200e-12 - ahead, -200e-12 - behind)
    assert found["drift_error"] < -1.5


def test_pwcl_start_interpolates_at_the_ring_duty(tmp_path):
    states = {"slow-1000-40": {"nodes": {"v1": 0.5, "xcore.xamp.z": 0.40}},
              "slow-1000-60": {"nodes": {"v1": 0.7, "xcore.xamp.z": 0.80}}}
    path = tmp_path / "states.json"
    path.write_text(json.dumps({"states": states}))
    start = loop.pwcl_start("slow", 1e9, 0.45, ["v1", "xpwcl.xamp.z", "xpwcl.tap"], path)
    assert start == pytest.approx({"v1": 0.55, "xpwcl.xamp.z": 0.50})


def test_pwcl_start_without_a_state_starts_from_precharge(tmp_path):
    path = tmp_path / "states.json"
    path.write_text(json.dumps({"states": {"tt-1000-40": {"nodes": {"v1": 0.6}}}}))
    assert loop.pwcl_start("tt", 1e9, 0.5, ["v1"], path) is None
    assert loop.pwcl_start("tt", 1e9, 0.5, ["v1"], tmp_path / "absent.json") is None


@pytest.mark.parametrize("text", ["", "not json", "{\"states\": {\"tt-1000-40\": {\"nodes\": {\"v1\": \"high\"}}}}"])
def test_pwcl_start_from_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "states.json"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.pwcl_start("tt", 1e9, 0.5, ["v1"], path)


def test_bench_deck_takes_parameters_and_lines_ahead_of_end():
    text = spice.bench("loop.sp", {"n": 12, "tstop": "1u"}, [".ic v(xtop.vctrl)=0.6"])
    lines = text.rstrip().split("\n")
    assert lines[-1] == ".end"
    assert lines[-4:-1] == [".param n=12", ".param tstop=1u", ".ic v(xtop.vctrl)=0.6"]
    assert text.count("\n.end\n") == 1


def test_bench_deck_without_end_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cut.sp").write_text("title\nv1 a 0 1\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.bench("cut.sp")


def test_record_reads_the_fixed_vectors_and_the_nodes(tmp_path):
    names = ["time", "v(ref_clk)", "v(fdiv)", "v(xtop.ck_vco)", "v(clk_out)", "i(vsupply)", "v(xtop.vctrl)",
             "v(xtop.xlf.c1)"]
    data = np.arange(3 * len(names), dtype="<f8").reshape(3, len(names))
    header = ["Title: loop", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    (tmp_path / "loop.raw").write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    record = loop.Record(tmp_path / "loop.raw")
    assert list(record["supply"][1]) == [5, 13, 21]
    assert list(record["xlf.c1"][1]) == [7, 15, 23]
    assert list(record.time) == [0, 8, 16]
    with pytest.raises(measure.MeasureError):
        record["xpwcl.xamp.z"]


class Settling:
    """A PWCL whose every node relaxes to rest with one time constant, in place of the piece runs."""

    def __init__(self, tau, rest, first):
        self.tau, self.rest, self.first, self.starts = tau, rest, first, []

    def run(self, setup, name, stage, values, delay, stop, start, precharge, pump):
        begin = start["xpwcl.xamp.z"]
        self.starts.append(begin)
        time = np.linspace(0, stop, 5001)
        z = self.rest + (begin - self.rest) * np.exp(-time / self.tau)
        clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
        signals = {"load": (time, clock), "xpwcl.xamp.z": (time, z), "v1": (time, z), "v2": (time, z)}
        return type("Run", (), {"__getitem__": lambda _, key: signals[key]})()


@pytest.mark.parametrize("tau, pieces", [(0.3e-6, 4), (0.64e-6, 4)])
def test_pwcl_preset_settles_by_the_geometric_limit(monkeypatch, tau, pieces):
    system = Settling(tau, 0.52, 0.50)
    nodes = ["v1", "v2", "xpwcl.xamp.z", "xlf.c1"]
    monkeypatch.setattr(loop, "deck_nodes", lambda *args: ("", nodes))
    monkeypatch.setattr(loop, "pwcl_start", lambda *args: {"v1": 0.5, "v2": 0.5, "xpwcl.xamp.z": 0.50})
    monkeypatch.setattr(loop, "run_loop", system.run)
    monkeypatch.setattr(loop, "circuit_digest", lambda *args: "circuit")
    setup = type("Setup", (), {"corner": "tt", "vdd": 1.2})()
    state, found = loop.pwcl_preset(setup, VALUES, states=Path("/nonexistent/loop_pwcl_preset.json"))
    assert found["settled"] and found["pieces"] == pieces
    assert found["start"].startswith("duty testbench states") and "is missing" in found["start"]
    assert abs(state["xpwcl.xamp.z"] - 0.52) < loop.PWCL_Z_STEP
    assert abs(found["duty"] - 0.5) < 0.01


def test_pwcl_preset_that_does_not_settle_says_so(monkeypatch):
    system = Settling(20e-6, 0.52, 0.40)
    monkeypatch.setattr(loop, "deck_nodes", lambda *args: ("", ["xpwcl.xamp.z", "v1", "v2"]))
    monkeypatch.setattr(loop, "pwcl_start", lambda *args: {"v1": 0.4, "v2": 0.4, "xpwcl.xamp.z": 0.40})
    monkeypatch.setattr(loop, "run_loop", system.run)
    monkeypatch.setattr(loop, "circuit_digest", lambda *args: "circuit")
    setup = type("Setup", (), {"corner": "tt", "vdd": 1.2})()
    _, found = loop.pwcl_preset(setup, VALUES, states=Path("/nonexistent/loop_pwcl_preset.json"))
    assert not found["settled"] and found["pieces"] == loop.PWCL_PIECES


VALUES = {"n": 16, "band": 28, "code": 19, "vctrl": 0.6, "frequency": 1e9, "duty": 0.5}
STORED_NODES = {"v1": 0.52, "v2": 0.52, "xpwcl.xamp.z": 0.52}


def stored(tmp_path, **changes):
    entry = {"band": 28, "code": 19, "vctrl": 0.6004, "circuit": "circuit", "nodes": STORED_NODES} | changes
    path = tmp_path / "loop_pwcl_preset.json"
    path.write_text(json.dumps({"about": "test", "states": {"tt-16": entry}}))
    return path


def preset_from(monkeypatch, path, nodes=("v1", "v2", "xpwcl.xamp.z")):
    """The preset on a PWCL at rest at 0.52 V, with the duty testbench's state at 0.50 V."""
    system = Settling(0.3e-6, 0.52, 0.50)
    monkeypatch.setattr(loop, "deck_nodes", lambda *args: ("", list(nodes)))
    monkeypatch.setattr(loop, "pwcl_start", lambda *args: {"v1": 0.5, "v2": 0.5, "xpwcl.xamp.z": 0.50})
    monkeypatch.setattr(loop, "run_loop", system.run)
    monkeypatch.setattr(loop, "circuit_digest", lambda *args: "circuit")
    setup = type("Setup", (), {"corner": "tt", "vdd": 1.2})()
    _, found = loop.pwcl_preset(setup, VALUES, states=path)
    return system.starts, found


def test_pwcl_preset_takes_the_stored_state_and_ends_in_one_piece(tmp_path, monkeypatch):
    starts, found = preset_from(monkeypatch, stored(tmp_path))
    assert starts == [0.52] and found["pieces"] == 1 and found["settled"]
    assert found["start"] == "stored state at rest on the ring"


@pytest.mark.parametrize("changes, why", [({"circuit": "other"}, "another circuit"), ({"band": 27}, "band 27"),
                                          ({"code": 20}, "code 20"), ({"vctrl": 0.6015}, "vctrl 0.6015")])
def test_pwcl_preset_leaves_a_state_of_another_circuit_or_operating_point(tmp_path, monkeypatch, changes, why):
    starts, found = preset_from(monkeypatch, stored(tmp_path, **changes))
    assert starts[0] == 0.50 and found["pieces"] > 1 and why in found["start"]


def test_pwcl_preset_leaves_a_state_of_other_nodes(tmp_path, monkeypatch):
    starts, found = preset_from(monkeypatch, stored(tmp_path, nodes=STORED_NODES | {"xpwcl.xamp.old": 0.3}))
    assert starts[0] == 0.50 and "other nodes" in found["start"]


def test_stored_state_of_another_corner_or_n_is_not_taken(tmp_path):
    path = stored(tmp_path)
    assert loop.stored_state("tt", VALUES, "circuit", path) == (STORED_NODES, "stored state at rest on the ring")
    assert loop.stored_state("tt", VALUES | {"n": 8}, "circuit", path) == (None, "no state for tt at N = 8")
    assert loop.stored_state("fast", VALUES, "circuit", path) == (None, "no state for fast at N = 16")


@pytest.mark.parametrize("text", ["", "{", '{"states": {"tt-16": {"band": 28}}}', '{"states": []}'])
def test_stored_state_from_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop_pwcl_preset.json"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.stored_state("tt", VALUES, "circuit", path)


def nets_of(top, name):
    """Each net of the subcircuit's devices with the number of device terminals on it."""
    body = re.search(rf"(?ms)^\.subckt {name} .*?$(.*?)^\.ends", top).group(1)
    counts = {}
    for line in body.replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        nets = words[1:-1] if words[0].startswith("x") else words[1:3]
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    return counts


@pytest.mark.parametrize("stage", sorted(loop.STAGES))
def test_assembled_top_has_the_product_pins_and_a_connected_load_clock(stage):
    top = loop.assemble(loop.STAGES[stage], loop.nominal(16, 1.2))
    product = list(pins.spice_directions(pins.ANALOG_SPICE, "tenvara_analog"))
    assert list(pins.spice_pins(top, "tenvara_loop")) == product
    counts = nets_of(top, "tenvara_loop")
    assert counts.get("load_div2", 0) >= 1
    # a buffer left behind without div2 would hang on ref50 alone
    assert counts.get("ref50", 0) != 1


def test_settling_top_keeps_the_clock_inside_the_behavioural_block():
    top = loop.assemble(loop.STAGES["settle"], loop.nominal(16, 1.2))
    assert re.search(r"(?m)^xringdiv vdd vss vctrl fdiv ringdiv_model .* ndiv=16$", top)
    assert "rck_vco ck_vco vss 1meg" in top
    assert not re.search(r"(?m)^x(ring|div|pwcl) ", top)
    with pytest.raises(ValueError, match="PWCL"):
        loop.assemble({"ring", "div"}, loop.nominal(16, 1.2))


def test_pwcl_stage_ties_load_div2_like_clk_out():
    top = loop.assemble(loop.STAGES["ring"], loop.nominal(16, 1.2))
    assert "rload_div2 load_div2 vss 1meg" in top
    assert not re.search(r"(?m)^x(load_buf|w_load|div2) ", top)


@pytest.mark.parametrize("deck", ["loop.sp", "duty_trace/top.sp"])
def test_decks_connect_every_pin_of_the_top(deck):
    text = (spice.ROOT / "benches" / deck).read_text().replace("\n+", " ")
    nets = re.search(r"(?m)^xtop (.*)$", text).group(1).split()[:-1]
    product = list(pins.spice_directions(pins.ANALOG_SPICE, "tenvara_analog"))
    assert ["vss" if net == "0" else net for net in nets] == product
    assert re.search(r"(?m)^x\w+ \w+ load_div2 vdd_ref 0 sg13g2_inv_1$", text)


@pytest.mark.parametrize("stage", sorted(loop.STAGES))
def test_assembled_top_passes_the_reach_code_to_bias(stage):
    top = loop.assemble(loop.STAGES[stage], loop.nominal(16, 1.2))
    assert re.search(r"(?m)^xbias vdd vss bias_en i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias$", top)


@pytest.mark.parametrize("n, code", [(8, 0), (9, 1), (12, 4), (15, 7), (16, 8)])
def test_loop_deck_drives_the_reach_code_from_n(n, code):
    text = spice.bench("loop.sp", {"n": n})
    bits = ""
    for bit in (3, 2, 1, 0):
        found = re.findall(rf"(?m)^vreach{bit} reach{bit} 0 \{{(.*)\}}$", text)
        assert len(found) == 1
        volts = eval(found[0], {"__builtins__": {}, "floor": math.floor, "n": n, "vdd": 1.2})
        assert volts in (0.0, pytest.approx(1.2))
        bits += "1" if volts > 0.6 else "0"
    assert int(bits, 2) == code
