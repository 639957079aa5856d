"""Input cycles in each output period of the divider, from the files that benches/div_hot.sp writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tenvara import measure
from tenvara.measure import MeasureError

DIVIDES = range(8, 17)
PERIODS = 3


def period_counts(clock, out, level, periods=PERIODS):
    """Input cycles in each of the output periods after the first one.

    The first output period starts from the operating point, so it is left out.
    """
    clock_edges = measure.crossings(*clock, level)
    out_edges = measure.crossings(*out, level)
    if len(clock_edges) < 2:
        raise MeasureError(f"the input has {len(clock_edges)} rising edges")
    out_edges = out_edges[out_edges > clock_edges[0]]
    if len(out_edges) < periods + 2:
        raise MeasureError(f"{len(out_edges)} output edges after the first input edge, {periods + 2} needed")
    return measure.cycle_counts(clock_edges, out_edges[1:periods + 2])


def worst(counts, n):
    """The count farthest from n, the first of them on a tie."""
    counts = np.asarray(counts)
    if not len(counts):
        raise MeasureError("no counts")
    return int(counts[np.argmax(np.abs(counts - n))])


def figures(folder, vdd, divides=DIVIDES, periods=PERIODS):
    """n_<N>, the worst count at each N, and count_errors, the number of N with a period that is not N."""
    level = vdd / 2
    found, errors = {}, 0
    for n in divides:
        time, vectors = measure.read_wrdata(Path(folder) / f"div_{n}.txt")
        if len(vectors) != 2:
            raise MeasureError(f"div_{n}.txt holds {len(vectors)} vectors, not the input and the output")
        counts = period_counts((time, vectors[0]), (time, vectors[1]), level, periods)
        found[f"n_{n}"] = worst(counts, n)
        errors += int(np.any(counts != n))
    found["count_errors"] = errors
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
