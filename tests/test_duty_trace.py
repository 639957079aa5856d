import numpy as np
import pytest

from tenvara import duty, duty_trace
from tenvara.measure import MeasureError

VDD = 1.2


def wave(rises, falls, stop, step=1e-12):
    """A clock of vdd swing with 2 ps edges that cross mid-supply at each rise and the next fall."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, np.clip((time - rise) / 2e-12 + 0.5, 0, 1) * np.clip((fall - time) / 2e-12 + 0.5, 0, 1))
    return time, VDD * value


def pair(first, second, rise_delay, fall_delay, pairs=30):
    """A clock whose periods alternate first, second, and ref50 toggled from its rising edges, high over first."""
    rises = np.cumsum([0.2e-9] + [first, second] * pairs)[:-1]
    clock = wave(rises, rises + 0.45e-9, rises[-1] + 1e-9)
    ref50 = wave(rises[0::2] + rise_delay, rises[1::2] + fall_delay, rises[-1] + 1e-9)
    return clock, ref50


def test_ref50_split_gives_alternation_and_skew():
    clock, ref50 = pair(1.01e-9, 0.99e-9, 100e-12, 130e-12)
    alternation, skew = duty_trace.ref50_split(clock, ref50, VDD / 2, 20)
    assert alternation == pytest.approx(20e-12, abs=0.2e-12)
    assert skew == pytest.approx(30e-12, abs=0.2e-12)


def test_ref50_split_keeps_the_sign_in_both_orders():
    clock, ref50 = pair(0.99e-9, 1.01e-9, 130e-12, 100e-12)
    alternation, skew = duty_trace.ref50_split(clock, ref50, VDD / 2, 20)
    assert alternation == pytest.approx(-20e-12, abs=0.2e-12)
    assert skew == pytest.approx(-30e-12, abs=0.2e-12)


def test_ref50_split_fails_on_a_short_or_stopped_record():
    clock, ref50 = pair(1e-9, 1e-9, 100e-12, 100e-12, pairs=8)
    with pytest.raises(MeasureError, match="needed"):
        duty_trace.ref50_split(clock, ref50, VDD / 2, 20)
    flat = (ref50[0], np.zeros_like(ref50[1]))
    with pytest.raises(MeasureError):
        duty_trace.ref50_split(clock, flat, VDD / 2, 5)


def test_figures_fail_without_a_node():
    clock, ref50 = pair(1e-9, 1e-9, 100e-12, 100e-12, pairs=40)
    table = {"clk_out": clock, "in": clock, "ref50": ref50}

    def signal(node):
        if node not in table:
            raise MeasureError(f"no node {node}")
        return table[node]

    with pytest.raises(MeasureError, match="no node"):
        duty_trace.figures(signal, "ring", VDD)


def test_run_step_reads_the_change_over_one_run():
    time = np.arange(0, 1e-6, 1e-11)
    ramp = 0.5 + 1e3 * time + 1e-3 * np.sin(2 * np.pi * time / 16e-9)
    assert duty_trace.run_step(time, ramp) == pytest.approx(1e3 * duty.TPRESET, rel=1e-3)
    assert duty_trace.run_step(time, ramp[::-1]) == pytest.approx(-1e3 * duty.TPRESET, rel=1e-3)


def test_top_names_and_carried_state():
    assert duty_trace.to_top("clk_out") == "clk_out"
    assert duty_trace.to_top("in") == "xtop.ck_vco"
    assert duty_trace.to_top("xcore.xamp.z") == "xtop.xpwcl.xamp.z"
    assert duty_trace.to_top("ib_cp") == "xtop.i_pcp"
    state = {"v1": 0.5, "xcore.xamp.z": 0.6, "xchain.a": 1.0, "in": 0.3}
    flat = duty_trace.carried(state, "ring", VDD)
    assert flat == {"v1": 0.5, "xcore.xamp.z": 0.6, "xring.x1": 0.0, "xring.x2": VDD}
    top = duty_trace.carried(state, "top", VDD)
    assert top["xtop.xpwcl.xamp.z"] == 0.6 and top["xtop.vctrl"] == duty_trace.VCTRL
    assert "xtop.xpfd.set_up" not in top and "xtop.xchain.a" not in top


def test_source_nodes_are_those_held_to_ground():
    text = "title\nvdd vdd 0 {vdd}\nvctl ctl 0 0.6\nrctl ctl vctrl 1k\nvx a b 0\n.end"
    assert duty_trace.source_nodes(text) == {"vdd", "ctl"}
