"""PWCL settling after a 10 % step of the input duty, from benches/pwcl_step.sp started at a settled state."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from tenvara import duty, measure, spice

DECK = spice.ROOT / "benches/pwcl_step.sp"

# each step starts from the stored state at one input, runs at FINAL_PCT and is judged against the stored
# state at FINAL_PCT, so both steps share one final that neither of them sets
STEPS = {"up": 40, "down": 60}
FINAL_PCT = 50
STEP = 0.10
BAND = 0.01

# a multiple of the 16 ns repeat, so each piece continues the last in the same phase of every source
PIECE = 0.4e-6
PIECES = 16
CYCLES = 50

# a step has ended once its 50-cycle mean moves less than this from one piece to the next
FINAL_TOLERANCE = 0.0002
MOTION_RATIO = 0.7

# the duty can hold still for a piece while z still moves by several mV (sf, 500 MHz)
Z_STEP_MAX = 1e-3

# z held still over a piece
DRIFT_MV = 0.05

# a step has also ended once the rest of it cannot take the duty further than this from the final
REACH_LIMIT = BAND / 2


class Case(duty.Case):
    def __init__(self, corner, fclk, direction, folder=None):
        super().__init__(corner, fclk, STEPS[direction], folder=folder)
        self.direction = direction
        self.folder = Path(folder or spice.ROOT / "build/step" / f"{self.corner}-{fclk:g}") / direction

    def final_key(self):
        return f"{self.corner}-{self.fclk:g}-{FINAL_PCT:g}"


def piece_deck(case, nodes):
    parameters = {"fclk_mhz": f"{case.fclk:g}", "din_pct": f"{FINAL_PCT:g}", "tpiece": f"{PIECE:g}"}
    return spice.bench(DECK.name, parameters, duty.ic_lines(nodes))


def run_piece(case, nodes, folder, offset):
    """One piece from nodes; returns its cycle starts and duty, input duty, the change of z and the state at its
    end."""
    spice.run(piece_deck(case, nodes), folder, case.header, case.cells)
    level = case.vdd / 2
    time, (load, source) = measure.read_wrdata(folder / "pwcl_wave.txt")
    start, series = measure.duty_series(time, load, level)
    raw = folder / "pwcl_nodes.raw"
    end = duty.end_state(*measure.read_raw(raw))
    raw.unlink()
    if not math.isclose(end_time(time), PIECE, rel_tol=1e-9):
        raise measure.MeasureError(f"{folder}: the piece ends at {time[-1]:g} s, not at {PIECE:g} s")
    din = measure.duty(time, source, level, CYCLES)
    z_step = end["xcore.xamp.z"] - nodes["xcore.xamp.z"]
    return start + offset, series, din, z_step, end


def end_time(time):
    return duty.repeat_end(time[-1])


def at_rest(levels, z_steps, drift_mv=DRIFT_MV, tolerance=FINAL_TOLERANCE):
    """True once the duty at the load has stopped moving and z holds still or its motion dies away.

    z can take a few more pieces to come to rest than the duty, whose share of that slow motion is a few
    hundredths of a percent. While z's step shrinks by a ratio r per piece, what is left to come is at most
    r / (1 - r) times the last change, so the ratio is held under MOTION_RATIO. z alone does not do: at fast
    and 500 MHz z moved 0.016 mV in a piece while the duty moved 0.08 %.
    """
    if len(levels) < 2 or abs(levels[-1] - levels[-2]) > tolerance:
        return False
    if abs(z_steps[-1]) <= drift_mv * 1e-3:
        return True
    return abs(z_steps[-1]) <= min(MOTION_RATIO * abs(z_steps[-2]), Z_STEP_MAX)


def reach(levels, ripples, distances, final):
    """How far from final the duty can still go, or None while the state does not close in on the rest state.

    distances are those of the PWCL's slow nodes from the stored state at rest at the final input, at the end
    of each piece. While they shrink by a ratio r per piece, the level can still move by at most r / (1 - r)
    times its last change, and the cycles scatter about it by the last piece's ripple.
    """
    if len(levels) < 2 or not distances[-2] > 0:
        return None
    ratio = distances[-1] / distances[-2]
    if ratio > MOTION_RATIO:
        return None
    return abs(levels[-1] - final) + ripples[-1] + ratio / (1 - ratio) * abs(levels[-1] - levels[-2])


def distance(nodes, rest):
    return max(abs(nodes[node] - rest[node]) for node in duty.PWCL_NODES)


def settle(case, nodes, final_pct, rest=None, pieces=PIECES):
    """Run pieces until the step has ended, then judge it against the stored final duty.

    A step has ended once the case is at rest, or once the rest of it cannot take the duty more than
    REACH_LIMIT from the final while its slow nodes close in on rest, the stored state at the final input.
    The end of the step, the mean of the last CYCLES cycles, is reported beside the final but does not judge
    it. A step that has not ended after the last piece is not judged.
    """
    final = final_pct / 100
    starts, series, levels, ripples, z_steps, distances = [], [], [], [], [], []
    ended_by, left = None, None
    began = monotonic()
    for piece in range(1, pieces + 1):
        start, cycle_duty, din, z_step, nodes = run_piece(case, nodes, case.folder / f"piece{piece}", (piece - 1) * PIECE)
        starts.append(start)
        series.append(cycle_duty)
        levels.append(float(np.mean(cycle_duty[-CYCLES:])))
        ripples.append(float(np.max(np.abs(cycle_duty[-CYCLES:] - levels[-1]))))
        z_steps.append(z_step)
        if rest is not None:
            distances.append(distance(nodes, rest))
            left = reach(levels, ripples, distances, final)
        if at_rest(levels, z_steps):
            ended_by = "rest"
        elif left is not None and left <= REACH_LIMIT:
            ended_by = "reach"
        if ended_by:
            break
    figures = {"pieces": piece, "din_pct": 100 * din, "z_step_mv": 1e3 * z_step,
               "level_step_pct": 100 * (levels[-1] - levels[-2]) if piece > 1 else math.inf,
               "wall_s": monotonic() - began}
    if left is not None:
        figures["reach_pct"] = 100 * left
    if rest is not None:
        figures["rest_distance_mv"] = 1e3 * distances[-1]
    if ended_by is None:
        figures["settled"] = False
        return figures, None
    start, cycle_duty = np.concatenate(starts), np.concatenate(series)
    response = measure.step_response(start, cycle_duty, 0.0, final, STEP, BAND)

    # the overshoot still to come is at most what is left of the step
    if ended_by == "reach":
        response["overshoot"] = max(response["overshoot"], left / STEP)
    figures |= {"end_pct": 100 * levels[-1], "peak_pct": 100 * float(np.max(np.abs(cycle_duty - final))),
                "settled": response["settle"] is not None, "ended_by": ended_by}
    case.folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(case.folder / "duty.txt", np.column_stack([start, cycle_duty]), fmt="%.9e",
               header=f"cycle start (s) and duty at the load, final {final:.6f}, end {levels[-1]:.6f}")
    return figures, response


def run(corner, fclk, folder=None, table=None, finals=None, jobs=1):
    """Both steps of one corner and frequency; the states and the final are checked before any piece runs."""
    table = duty.read_presets() if table is None else table
    finals = duty.read_rest_duties() if finals is None else finals
    cases = {direction: Case(corner, fclk, direction, folder) for direction in STEPS}
    starts = {}
    for direction, case in cases.items():
        starts[direction] = duty.preset_for(table, case)
        if starts[direction] is None:
            raise measure.MeasureError(f"benches/pwcl_preset.json holds no state for {case.key()}; run make pwcl-preset")
    final_key = cases["up"].final_key()
    if final_key not in finals:
        raise measure.MeasureError(f"benches/pwcl_preset.json holds no state at rest for {final_key}, the final of "
                                   "both steps; run make pwcl-preset")
    final_pct = finals[final_key]
    rest = {node: table[final_key][node] for node in duty.PWCL_NODES}

    with ThreadPoolExecutor(jobs) as pool:
        done = {direction: pool.submit(settle, case, starts[direction], final_pct, rest)
                for direction, case in cases.items()}
        outcomes = {direction: future.result() for direction, future in done.items()}
    results = {direction: figures | {"final_pct": final_pct} for direction, (figures, _) in outcomes.items()}
    responses = {direction: response for direction, (_, response) in outcomes.items() if response is not None}
    return results, responses


ENDINGS = {"rest": "at rest", "reach": f"with the rest of it within {100 * REACH_LIMIT:g} % of the final"}


def report(results, responses):
    """Print the figures of both steps, the gap between their ends and the worst.

    A step that was not judged or did not settle fails. The gap is a figure and fails nothing by itself.
    """
    status = 0
    for direction, figures in results.items():
        response = responses.get(direction)
        lines = [(f"pieces_{direction}", figures["pieces"]), (f"wall_{direction}_s", figures["wall_s"]),
                 (f"din_{direction}_pct", figures["din_pct"]), (f"z_step_{direction}_mv", figures["z_step_mv"]),
                 (f"level_step_{direction}_pct", figures["level_step_pct"])]
        lines += [(f"{name}_{direction}_{unit}", figures[f"{name}_{unit}"])
                  for name, unit in (("reach", "pct"), ("rest_distance", "mv")) if f"{name}_{unit}" in figures]
        if response is not None:
            lines += [(f"end_{direction}_pct", figures["end_pct"]), (f"peak_{direction}_pct", figures["peak_pct"]),
                      (f"overshoot_{direction}_pct", 100 * response["overshoot"])]
            if response["settle"] is not None:
                lines.append((f"settle_{direction}_us", 1e6 * response["settle"]))
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        if response is None:
            print(f"step {direction}: z still moved {figures['z_step_mv']:.3f} mV in the last of {figures['pieces']} "
                  f"pieces and the duty moved {figures['level_step_pct']:.4f} %, so the step has not ended")
            status = 1
        elif response["settle"] is None:
            print(f"step {direction}: the last cycle lies outside the band around the final duty")
            status = 1
        elif "ended_by" in figures:
            print(f"step {direction} ended {ENDINGS[figures['ended_by']]}")
    finals = {figures["final_pct"] for figures in results.values()}
    if len(finals) != 1:
        raise measure.MeasureError("the steps were judged against different finals")
    print(f"final_pct = {finals.pop():.6g}")
    if all(direction in responses for direction in results):
        gap = abs(results["up"]["end_pct"] - results["down"]["end_pct"])
        print(f"step_gap_pct = {gap:.6g}")
    if status == 0:
        settle_s, overshoot, slowest, largest = measure.worst_step(responses)
        print(f"settle_us = {1e6 * settle_s:.6g}")
        print(f"overshoot_pct = {100 * overshoot:.6g}")
        print(f"worst: settling {slowest}, overshoot {largest}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.step")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK_MHZ", 1000)))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="2 runs the two steps side by side")
    args = parser.parse_args(argv)
    try:
        return report(*run(args.corner, args.fclk, args.out, jobs=args.jobs))
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"step: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
