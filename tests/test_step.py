import math

import numpy as np
import pytest

from tenvara import duty, spice, step
from tenvara.measure import MeasureError


def circuit(path):
    """Element lines of a deck, without the precharge source, which the step deck holds low."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.startswith(".control"):
            break
        if line and line[0].isalpha() and not line.startswith("vpre "):
            lines.append(" ".join(line.split()))
    return lines


def test_step_deck_is_the_duty_circuit():
    # the stored states name every node of the duty deck, so the step deck must be the same circuit
    assert circuit(step.DECK) == circuit(duty.DECK)
    assert len(circuit(step.DECK)) > 15


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "corner", lambda name: {"vdd": 1.2, "process": "tt", "temp": 27})
    monkeypatch.setattr(spice, "netlists", lambda names: "")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return step.Case("tt", 1000, "up", tmp_path)


def test_piece_deck_runs_at_the_final_input_from_the_state(case):
    text = step.piece_deck(case, {"v1": 0.55, "xcore.xamp.z": 0.6})
    assert text.endswith("\n.end\n") and text.count("\n.end\n") == 1
    assert ".param din_pct=50\n" in text and ".param fclk_mhz=1000\n" in text
    assert ".ic v(v1)=0.550000 v(xcore.xamp.z)=0.600000\n" in text
    assert case.din == 40 and step.STEPS["down"] == 60
    assert math.isclose(step.PIECE / duty.REPEAT_S, round(step.PIECE / duty.REPEAT_S), rel_tol=1e-9)


def pieces(monkeypatch, z_steps, response=lambda t: 0.1 * np.exp(-t / 0.2e-6), final=0.5):
    """Stands in for ngspice: each piece gives 1 GHz cycles of final + response(t) and moves z by the next step."""
    moves = iter(z_steps)

    def run_piece(case, nodes, folder, offset):
        start = offset + np.arange(0, step.PIECE, 1e-9)
        z = nodes["xcore.xamp.z"] + next(moves) * 1e-3
        return start, final + response(start), 0.5, z - nodes["xcore.xamp.z"], {"xcore.xamp.z": z}

    monkeypatch.setattr(step, "run_piece", run_piece)


def test_settle_stops_once_z_holds_still(case, monkeypatch):
    pieces(monkeypatch, [30.0, 5.0, 0.03, 5.0], response=lambda t: 0.1 * np.exp(-t / 0.1e-6))
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6})
    assert figures["pieces"] == 3 and figures["settled"]
    assert figures["final_pct"] == pytest.approx(50.0, abs=1e-3)
    assert response["settle"] == pytest.approx(0.1e-6 * math.log(10), abs=2e-9)


def test_settle_stops_once_the_duty_holds_still_and_z_slows(case, monkeypatch):
    pieces(monkeypatch, [30.0, 10.0, 3.0, 0.9, 0.3], response=lambda t: 0.1 * np.exp(-t / 0.1e-6))
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6})
    assert figures["pieces"] == 4 and figures["settled"]
    assert response["settle"] == pytest.approx(0.1e-6 * math.log(10), abs=2e-9)


def test_at_rest_needs_a_still_duty_and_a_dying_motion():
    assert not step.at_rest([0.5], [1e-6])
    assert step.at_rest([0.5, 0.5001], [2e-3, 4e-5])
    # z still while the duty moves
    assert not step.at_rest([0.5, 0.5008], [2e-3, 1.6e-5])
    assert step.at_rest([0.5, 0.5001], [2e-3, 1e-3])
    assert not step.at_rest([0.5, 0.5001], [1e-3, 2e-3])
    assert not step.at_rest([0.5, 0.5003], [2e-3, 1e-3])
    assert not step.at_rest([0.5003, 0.5], [2e-3, 1e-3])
    # a duty that holds still for a piece while z still moves by several mV
    assert not step.at_rest([0.5, 0.50001], [12e-3, 8e-3])


def test_a_case_still_moving_after_the_last_piece_is_not_judged(case, monkeypatch, capsys):
    pieces(monkeypatch, [30.0] + [0.2] * (step.PIECES - 1), response=lambda t: 0.1 * np.exp(-t / 0.1e-6) + 1e-6 * t / step.PIECE)
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6})
    assert response is None and figures["pieces"] == step.PIECES and not figures["settled"]
    settled = {"pieces": 2, "cpu_s": 1.0, "din_pct": 50.0, "z_step_mv": 0.01, "level_step_pct": 0.001,
               "final_pct": 50.0, "peak_pct": 10.0}
    assert step.report({"up": settled, "down": figures},
                       {"up": {"settle": 0.4e-6, "overshoot": 0.0}}) == 1
    out = capsys.readouterr().out
    assert "settle_us" not in out.replace("settle_up_us", "") and "not known" in out


def test_report_prints_the_worst_of_both_steps(capsys):
    figures = {"pieces": 3, "cpu_s": 120.0, "din_pct": 50.0, "z_step_mv": 0.01, "level_step_pct": 0.001,
               "final_pct": 50.1, "peak_pct": 9.0}
    responses = {"up": {"settle": 0.3e-6, "overshoot": 0.04}, "down": {"settle": 0.5e-6, "overshoot": 0.02}}
    assert step.report({"up": figures, "down": figures}, responses) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "settle_us = 0.5" in lines and "overshoot_pct = 4" in lines


def test_a_missing_state_fails(case, monkeypatch):
    with pytest.raises(MeasureError, match="no state for tt-1000-40"):
        step.run("tt", 1000, case.folder, table={})


def test_steps_whose_finals_disagree_fail(capsys):
    figures = {"pieces": 10, "cpu_s": 700.0, "din_pct": 49.8, "z_step_mv": 0.3, "level_step_pct": 0.015, "peak_pct": 11.0}
    responses = {"up": {"settle": 2.0e-6, "overshoot": 0.01}, "down": {"settle": 1.5e-6, "overshoot": 0.01}}
    results = {"up": figures | {"final_pct": 50.44}, "down": figures | {"final_pct": 50.13}}
    assert step.report(results, responses) == 1
    out = capsys.readouterr().out
    assert "final_gap_pct = 0.31" in out and "settle_us =" not in out and "not known" in out
    results = {"up": figures | {"final_pct": 50.13}, "down": figures | {"final_pct": 50.20}}
    assert step.report(results, responses) == 0
    assert "settle_us = 2" in capsys.readouterr().out.splitlines()
