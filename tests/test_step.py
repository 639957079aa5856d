import json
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
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0)
    assert figures["pieces"] == 3 and figures["settled"]
    assert figures["end_pct"] == pytest.approx(50.0, abs=1e-3)
    assert response["settle"] == pytest.approx(0.1e-6 * math.log(10), abs=2e-9)


def test_settle_stops_once_the_duty_holds_still_and_z_slows(case, monkeypatch):
    pieces(monkeypatch, [30.0, 10.0, 3.0, 0.9, 0.3], response=lambda t: 0.1 * np.exp(-t / 0.1e-6))
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0)
    assert figures["pieces"] == 4 and figures["settled"]
    assert response["settle"] == pytest.approx(0.1e-6 * math.log(10), abs=2e-9)


def test_settle_judges_against_the_stored_final_and_not_the_end(case, monkeypatch):
    # the step ends at 50 %; against a final of 50.2 % the band is left when 0.1 exp(-t / tau) falls to 0.012
    pieces(monkeypatch, [30.0, 5.0, 0.03], response=lambda t: 0.1 * np.exp(-t / 0.1e-6))
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6}, 50.2)
    assert figures["end_pct"] == pytest.approx(50.0, abs=1e-3)
    assert response["settle"] == pytest.approx(0.1e-6 * math.log(0.1 / 0.012), abs=2e-9)
    assert figures["peak_pct"] == pytest.approx(9.8, abs=0.05)

    # an end 1.5 % off the stored final never enters the band
    pieces(monkeypatch, [30.0, 5.0, 0.03], response=lambda t: 0.1 * np.exp(-t / 0.1e-6))
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6}, 51.5)
    assert response["settle"] is None and not figures["settled"]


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


def ended(final=50.0, end=50.0, **more):
    return {"pieces": 3, "wall_s": 120.0, "din_pct": 50.0, "z_step_mv": 0.01, "level_step_pct": 0.001,
            "final_pct": final, "end_pct": end, "peak_pct": 9.0} | more


def test_a_case_still_moving_after_the_last_piece_is_not_judged(case, monkeypatch, capsys):
    pieces(monkeypatch, [30.0] + [0.2] * (step.PIECES - 1), response=lambda t: 0.1 * np.exp(-t / 0.1e-6) + 1e-6 * t / step.PIECE)
    figures, response = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0)
    assert response is None and figures["pieces"] == step.PIECES and not figures["settled"]
    assert step.report({"up": ended(), "down": figures | {"final_pct": 50.0}},
                       {"up": {"settle": 0.4e-6, "overshoot": 0.0}}) == 1
    out = capsys.readouterr().out
    assert "settle_us" not in out.replace("settle_up_us", "") and "has not ended" in out
    assert "step_gap_pct" not in out


def test_report_prints_the_worst_of_both_steps_in_either_order(capsys):
    slow_small = {"settle": 0.5e-6, "overshoot": 0.02}
    fast_large = {"settle": 0.3e-6, "overshoot": 0.04}
    for responses, worst in (({"up": slow_small, "down": fast_large}, "worst: settling up, overshoot down"),
                             ({"up": fast_large, "down": slow_small}, "worst: settling down, overshoot up")):
        assert step.report({"up": ended(), "down": ended()}, responses) == 0
        lines = capsys.readouterr().out.splitlines()
        assert "settle_us = 0.5" in lines and "overshoot_pct = 4" in lines and worst in lines


def test_report_prints_the_gap_between_the_ends(capsys):
    # the two ends of slow at 500 MHz before the stored final, judged against a final between them
    results = {"up": ended(50.55, 50.62), "down": ended(50.55, 50.46)}
    responses = {"up": {"settle": 0.44e-6, "overshoot": 0.049}, "down": {"settle": 0.52e-6, "overshoot": 0.058}}
    assert step.report(results, responses) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "final_pct = 50.55" in lines and "step_gap_pct = 0.16" in lines
    assert "settle_us = 0.52" in lines and "overshoot_pct = 5.8" in lines
    results = {"up": ended(50.55, 50.46), "down": ended(50.55, 50.62)}
    assert step.report(results, responses) == 0
    assert "step_gap_pct = 0.16" in capsys.readouterr().out.splitlines()


def test_a_step_outside_the_band_at_its_end_fails(capsys):
    responses = {"up": {"settle": None, "overshoot": 0.0}, "down": {"settle": 0.3e-6, "overshoot": 0.01}}
    assert step.report({"up": ended(50.0, 51.5), "down": ended()}, responses) == 1
    out = capsys.readouterr().out
    assert "outside the band" in out and "settle_us =" not in out


def test_steps_judged_against_different_finals_are_refused():
    responses = {"up": {"settle": 0.3e-6, "overshoot": 0.01}, "down": {"settle": 0.3e-6, "overshoot": 0.01}}
    with pytest.raises(MeasureError, match="different finals"):
        step.report({"up": ended(50.0), "down": ended(50.1)}, responses)


def test_a_missing_state_fails(case):
    with pytest.raises(MeasureError, match="no state for tt-1000-40"):
        step.run("tt", 1000, case.folder, table={}, finals={"tt-1000-50": 50.0})


def test_a_missing_final_fails_before_any_piece(case, monkeypatch):
    monkeypatch.setattr(step, "run_piece", lambda *args: pytest.fail("a piece ran without a final"))
    table = {"tt-1000-40": {"xcore.xamp.z": 0.6}, "tt-1000-60": {"xcore.xamp.z": 0.6}}
    with pytest.raises(MeasureError, match="no state at rest for tt-1000-50"):
        step.run("tt", 1000, case.folder, table=table, finals={"tt-500-50": 50.0})


def test_a_final_not_at_rest_or_garbled_is_not_read(tmp_path):
    path = tmp_path / "presets.json"
    entry = {"duty_pct": 50.2, "starts": 3, "settled": True, "z_step_mv": 0.01, "nodes": {"v1": 0.5}}
    states = {"tt-1000-50": entry, "slow-500-50": entry | {"settled": False}}
    path.write_text(json.dumps({"states": states}))
    assert duty.read_rest_duties(path) == {"tt-1000-50": 50.2}
    path.write_text(json.dumps({"states": {"tt-1000-50": {"nodes": {}}}}))
    with pytest.raises(MeasureError, match="not a table"):
        duty.read_rest_duties(path)
    path.write_text("{")
    with pytest.raises(MeasureError, match="not a table"):
        duty.read_rest_duties(path)
    assert duty.read_rest_duties(tmp_path / "absent.json") == {}


def test_run_judges_both_steps_against_the_stored_final(case, monkeypatch):
    def settle(case, nodes, final_pct, rest):
        return ({"pieces": 2, "start_z": nodes["xcore.xamp.z"], "final_seen": final_pct, "rest": rest},
                {"settle": 0.1e-6, "overshoot": 0.0})

    monkeypatch.setattr(step, "settle", settle)
    rest = {"v1": 0.61, "v2": 0.62, "xcore.xamp.z": 0.6, "xcore.xamp.vc": 0.59}
    table = {"tt-1000-40": {"xcore.xamp.z": 0.55}, "tt-1000-60": {"xcore.xamp.z": 0.65},
             "tt-1000-50": rest | {"xcore.xamp.w": 1.0}}
    results, responses = step.run("tt", 1000, case.folder, table=table, finals={"tt-1000-50": 50.3}, jobs=2)
    assert results["up"]["start_z"] == 0.55 and results["down"]["start_z"] == 0.65
    assert all(figures["final_seen"] == 50.3 and figures["final_pct"] == 50.3 for figures in results.values())
    assert all(figures["rest"] == rest for figures in results.values())
    assert set(responses) == {"up", "down"}


def test_reach_adds_the_offset_the_ripple_and_the_tail_still_to_come():
    # ratio 0.25, so a third of the last change of 1.5 % is still to come
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.04, 0.01], 0.5) == pytest.approx(0.005 + 0.002 + 0.005)
    assert step.reach([0.48, 0.495], [0.004, 0.002], [0.04, 0.01], 0.5) == pytest.approx(0.005 + 0.002 + 0.005)
    # ratio 0.5 leaves the whole last change to come
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.04, 0.02], 0.5) == pytest.approx(0.005 + 0.002 + 0.015)
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.04, 0.02], 0.51) == pytest.approx(0.005 + 0.002 + 0.015)


def test_reach_needs_a_state_closing_in_on_rest():
    assert step.reach([0.505], [0.002], [0.01], 0.5) is None
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.01, 0.04], 0.5) is None
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.01, 0.008], 0.5) is None
    assert step.reach([0.52, 0.505], [0.004, 0.002], [0.0, 0.0], 0.5) is None


REST = {"v1": 0.60, "v2": 0.62, "xcore.xamp.z": 0.64, "xcore.xamp.vc": 0.64}


def closing_pieces(monkeypatch, offsets_mv, z_steps, response, final=0.5):
    """As pieces, with the slow nodes offsets_mv from REST at the end of each piece."""
    moves, offsets = iter(z_steps), iter(offsets_mv)

    def run_piece(case, nodes, folder, offset):
        start = offset + np.arange(0, step.PIECE, 1e-9)
        away = next(offsets) * 1e-3
        end = {node: value + away for node, value in REST.items()}
        end["xcore.xamp.z"] = nodes["xcore.xamp.z"] + next(moves) * 1e-3
        return start, final + response(start), 0.5, end["xcore.xamp.z"] - nodes["xcore.xamp.z"], end

    monkeypatch.setattr(step, "run_piece", run_piece)


def test_settle_ends_once_the_rest_of_the_step_stays_in_half_the_band(case, monkeypatch):
    # the last 50 cycles of each piece sit near 0.1 exp(-t / 0.2 us): 0.0150, 0.0020 and 0.0003 at the ends of
    # the pieces; the slow nodes close in by a ratio 0.25, so a third of the last change is still to come, which
    # leaves 0.0068 after the second piece and 0.0010 after the third
    response = lambda t: 0.1 * np.exp(-t / 0.2e-6)
    closing_pieces(monkeypatch, [40.0, 10.0, 2.5, 0.6], [30.0, 8.0, 2.0, 0.5], response)
    figures, judged = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0, REST)
    assert figures["pieces"] == 3 and figures["ended_by"] == "reach" and figures["settled"]
    last = [response(piece * step.PIECE - np.arange(1, step.CYCLES + 1) * 1e-9) for piece in (2, 3)]
    left = np.mean(last[1]) + np.max(np.abs(last[1] - np.mean(last[1]))) + (np.mean(last[0]) - np.mean(last[1])) / 3
    assert left == pytest.approx(0.0010, abs=1e-4)
    assert figures["reach_pct"] == pytest.approx(100 * left, rel=1e-6)
    assert judged["settle"] == pytest.approx(0.2e-6 * math.log(10), abs=2e-9)
    assert judged["overshoot"] == pytest.approx(figures["reach_pct"] / 100 / step.STEP)

    # without the rest state only rest ends it
    closing_pieces(monkeypatch, [40.0, 10.0, 2.5, 0.6, 0.15], [30.0, 8.0, 2.0, 0.5, 0.03], response)
    figures, judged = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0)
    assert figures["pieces"] == 5 and figures["ended_by"] == "rest" and "reach_pct" not in figures


def test_settle_goes_on_while_the_slow_nodes_move_away_from_rest(case, monkeypatch):
    response = lambda t: 0.1 * np.exp(-t / 0.2e-6)
    closing_pieces(monkeypatch, [10.0, 12.0, 14.0, 15.0, 15.5], [30.0, 8.0, 2.0, 0.5, 0.03], response)
    figures, judged = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0, REST)
    assert figures["pieces"] == 5 and figures["ended_by"] == "rest"


def test_settle_goes_on_while_the_rest_of_the_step_can_leave_half_the_band(case, monkeypatch):
    # a level 0.6 % off the final is outside half the band however still the state
    response = lambda t: 0.1 * np.exp(-t / 0.2e-6) + 0.006
    closing_pieces(monkeypatch, [40.0, 10.0, 2.5, 0.6, 0.15], [30.0, 8.0, 2.0, 0.5, 0.03], response)
    figures, judged = step.settle(case, {"xcore.xamp.z": 0.6}, 50.0, REST)
    assert figures["pieces"] == 5 and figures["ended_by"] == "rest"
