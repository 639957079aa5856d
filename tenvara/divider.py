"""Input cycles in each output period of the divider, and the levels of the first cell's dynamic q path, from
the files that benches/div_hot.sp writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tenvara import measure
from tenvara.measure import MeasureError

DIVIDES = range(8, 17)
PERIODS = 3

# wrdata columns of each run
COLUMNS = ("in", "out", "q_x", "q_y", "q")


def output_edges(clock, out, level):
    """Input rising edges, and the output rising edges after the first of them."""
    clock_edges = measure.crossings(*clock, level)
    if len(clock_edges) < 2:
        raise MeasureError(f"the input has {len(clock_edges)} rising edges")
    out_edges = measure.crossings(*out, level)
    return clock_edges, out_edges[out_edges > clock_edges[0]]


def first_output_edge(clock, out, level):
    _, out_edges = output_edges(clock, out, level)
    if not len(out_edges):
        raise MeasureError("no output edge after the first input edge")
    return out_edges[0]


def period_counts(clock, out, level, periods=PERIODS):
    """Input cycles in each of the output periods after the first one.

    The first output period starts from the operating point, so it is left out.
    """
    clock_edges, out_edges = output_edges(clock, out, level)
    if len(out_edges) < periods + 2:
        raise MeasureError(f"{len(out_edges)} output edges after the first input edge, {periods + 2} needed")
    return measure.cycle_counts(clock_edges, out_edges[1:periods + 2])


def worst(counts, n):
    """The count farthest from n, the first of them on a tie."""
    counts = np.asarray(counts)
    if not len(counts):
        raise MeasureError("no counts")
    return int(counts[np.argmax(np.abs(counts - n))])


def phases(clock, level, start, first, then):
    """(begin, end) of every whole clock phase from start on that begins with a first edge and ends with a then edge."""
    begins = measure.crossings(*clock, level, first)
    ends = measure.crossings(*clock, level, then)
    begins = begins[begins > start]
    found = [(begin, ends[ends > begin][0]) for begin in begins if np.any(ends > begin)]
    if not found:
        raise MeasureError(f"no whole clock phase after {start:.4g} s")
    return found


def dynamic_levels(clock, q_x, q_y, q, vdd, start):
    """(q_x lift, q_y drop, q drift) in V, the worst over the clock phases from start on.

    A q_x that is low at a rising edge floats while the clock is high, and q_y must then stay high. q floats
    while the clock is low, and its drift is taken from its level at the falling edge.
    """
    level = vdd / 2
    time = clock[0]
    if not (np.array_equal(q_x[0], time) and np.array_equal(q_y[0], time) and np.array_equal(q[0], time)):
        raise MeasureError("the node records do not share the clock's time points")
    lift, drop, drift = 0.0, 0.0, 0.0
    for begin, end in phases(clock, level, start, "rise", "fall"):
        inside = (time > begin) & (time < end)
        if np.any(inside) and np.interp(begin, time, q_x[1]) < level:
            lift = max(lift, float(np.max(q_x[1][inside])))
            drop = max(drop, float(vdd - np.min(q_y[1][inside])))
    for begin, end in phases(clock, level, start, "fall", "rise"):
        inside = (time > begin) & (time < end)
        if np.any(inside):
            drift = max(drift, float(np.max(np.abs(q[1][inside] - np.interp(begin, time, q[1])))))
    return lift, drop, drift


def figures(folder, vdd, divides=DIVIDES, periods=PERIODS):
    """n_<N>, the worst count at each N, count_errors, the number of N with a period that is not N, and the
    worst levels of the dynamic q path over every N."""
    level = vdd / 2
    found, errors, levels = {}, 0, []
    for n in divides:
        time, vectors = measure.read_wrdata(Path(folder) / f"div_{n}.txt")
        if len(vectors) != len(COLUMNS):
            raise MeasureError(f"div_{n}.txt holds {len(vectors)} vectors, not {len(COLUMNS)} ({', '.join(COLUMNS)})")
        waves = {name: (time, vector) for name, vector in zip(COLUMNS, vectors)}
        counts = period_counts(waves["in"], waves["out"], level, periods)
        found[f"n_{n}"] = worst(counts, n)
        errors += int(np.any(counts != n))
        settled = first_output_edge(waves["in"], waves["out"], level)
        levels.append(dynamic_levels(waves["in"], waves["q_x"], waves["q_y"], waves["q"], vdd, settled))
    found["count_errors"] = errors
    found["qx_lift_mv"] = round(1e3 * max(lift for lift, _, _ in levels), 1)
    found["qy_drop_mv"] = round(1e3 * max(drop for _, drop, _ in levels), 1)
    found["q_drift_mv"] = round(1e3 * max(drift for _, _, drift in levels), 1)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.divider")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder of benches/div_hot.sp")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply of the run")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder given, and SIGNOFF_DIR is not set")
        if args.vdd is None or not args.vdd > 0:
            raise MeasureError("no positive supply given, and SIGNOFF_VDD is not set")
        found = figures(args.folder, args.vdd)
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
