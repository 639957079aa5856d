"""Start-up runs of the blocks with state, each from a supply ramp, judged on the first edges after it."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from tenvara import measure, spice
from tenvara.measure import MeasureError

DECKS = ("pfd", "div", "div2", "mon")
RAMP_END = 1e-6

# case, deck suffix, sign of up minus dn
PFD_CASES = (("ref_lead", "a", 1), ("fb_lead", "b", -1), ("ref_lead_high", "c", 1), ("fb_lead_high", "d", -1))

# lowest and highest value of each figure, None for an open side
LIMITS = {
    "pfd": {
        **{f"{case}_cleared_mv": (None, 100.0) for case, _, _ in PFD_CASES},
        **{f"{case}_set_drop_mv": (None, 100.0) for case, _, _ in PFD_CASES},
        **{f"{case}_idle_mv": (None, 100.0) for case, _, _ in PFD_CASES},
        **{f"{case}_bad_cycles": (0, 0) for case, _, _ in PFD_CASES},
        **{f"{case}_diff_first_ps": (950.0, 1050.0) if sign > 0 else (-1050.0, -950.0) for case, _, sign in PFD_CASES},
        **{f"{case}_diff_error_ps": (None, 50.0) for case, _, _ in PFD_CASES},
        **{f"{case}_reset_first_ps": (100.0, 400.0) for case, _, _ in PFD_CASES},
    },
    "div": {
        **{f"n{n}_first_edge_cycles": (1, n + 4) for n in (8, 16)},
        "n8_first_count": (8, 8),
        "n16_first_count": (16, 16),
        **{f"n{n}_count_error": (0, 0) for n in (8, 16)},
    },
    "div2": {
        "missed_toggles": (0, 0),
        "first_delay_ps": (0.0, 500.0),
    },
    "mon": {
        "zero_dv_mv": (-5.0, 5.0),
        "plus_dv_mv": (35.0, 45.0),
        "minus_dv_mv": (-45.0, -35.0),
        **{f"{case}_wrong_reads": (0, 0) for case in ("zero", "plus", "minus")},
    },
}

# wrdata columns of each deck, in order
COLUMNS = {
    "pfd": ("vdd", *(f"{node}_{suffix}" for suffix in "abcd" for node in ("ref", "fb", "up", "dn", "en", "set_up", "set_dn"))),
    "div": ("vdd", "in_8", "out_8", "in_16", "out_16"),
    "div2": ("vdd", "clk_out", "ref50"),
    "mon": ("vdd", "clk", "v1_z", "v2_z", "hi_z", "lo_z", "v1_p", "v2_p", "hi_p", "lo_p", "v1_n", "v2_n", "hi_n", "lo_n"),
}


# measurements

def edges_after(signal, level, start, edge="rise"):
    found = measure.crossings(*signal, level, edge)
    return found[found > start]


def pfd_cleared(vdd, en, up, dn, set_up, set_dn, level, start=RAMP_END):
    """en's first rise after the ramp, and the peak of up and dn and the largest fall of a set node below vdd
    from the ramp's end to that rise."""
    rises = edges_after(en, level, start)
    if not len(rises):
        raise MeasureError("en does not rise after the ramp")
    time = np.asarray(en[0])
    low = (time >= start) & (time < rises[0])
    if not np.any(low):
        raise MeasureError("no samples between the ramp and the rise of en")
    if np.max(en[1][low]) >= level:
        raise MeasureError("en is not low between the ramp and its rise")
    outputs = max(np.max(up[1][low]), np.max(dn[1][low]))
    drop = max(np.max(vdd[1][low] - set_up[1][low]), np.max(vdd[1][low] - set_dn[1][low]))
    return rises[0], outputs, drop


def ramp_peak(up, dn, end=RAMP_END):
    """The peak of up and dn while the supply ramps."""
    time = np.asarray(up[0])
    ramp = time < end
    if not np.any(ramp):
        raise MeasureError("no samples during the ramp")
    return max(np.max(up[1][ramp]), np.max(dn[1][ramp]))


def pfd_cycles(ref, fb, up, dn, level, cycles, idle_from=RAMP_END, guard=1e-9):
    """Idle level, and the width difference and reset of each cycle, from the first ref or fb edge on.

    Each cycle runs from guard before its earlier input edge to guard before the next cycle's. A cycle with
    other than one up pulse and one dn pulse is bad and gives no width or reset.
    """
    ref_edges = edges_after(ref, level, idle_from)
    fb_edges = edges_after(fb, level, idle_from)
    if min(len(ref_edges), len(fb_edges)) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} ref and {len(fb_edges)} fb edges, {cycles + 1} of each needed")
    starts = np.minimum(ref_edges[:cycles + 1], fb_edges[:cycles + 1]) - guard

    time = np.asarray(up[0])
    quiet = (time >= idle_from) & (time < starts[0])
    if not np.any(quiet):
        raise MeasureError("no samples before the first input edge")
    idle = max(np.max(up[1][quiet]), np.max(dn[1][quiet]))

    up_rise, up_fall = edges_after(up, level, starts[0]), edges_after(up, level, starts[0], "fall")
    dn_rise, dn_fall = edges_after(dn, level, starts[0]), edges_after(dn, level, starts[0], "fall")
    diffs, resets, bad = [], [], 0
    for start, stop in zip(starts[:-1], starts[1:]):
        found = [edges[(edges >= start) & (edges < stop)] for edges in (up_rise, up_fall, dn_rise, dn_fall)]
        if any(len(edges) != 1 for edges in found):
            bad += 1
            diffs.append(math.nan)
            resets.append(math.nan)
            continue
        (ur,), (uf,), (dr,), (df,) = found
        diffs.append((uf - ur) - (df - dr))
        resets.append(min(uf, df) - max(ur, dr))
    return idle, np.array(diffs), np.array(resets), bad


def divider_counts(clock, out, level, periods, start=RAMP_END):
    """Input cycles to the first output edge, and the input cycles in each of the next output periods."""
    clock_edges = edges_after(clock, level, start)
    if len(clock_edges) < 2:
        raise MeasureError("the input clock has fewer than two edges after the ramp")
    out_edges = edges_after(out, level, clock_edges[0])
    if len(out_edges) < periods + 1:
        raise MeasureError(f"{len(out_edges)} output edges after the first input edge, {periods + 1} needed")
    first = int(np.searchsorted(clock_edges, out_edges[0]))
    counts = measure.cycle_counts(clock_edges, out_edges[:periods + 1])
    return first, counts


def toggles(clock, out, level, edges, start=RAMP_END):
    """Output transitions in each of the first input cycles, and the delay from the first input edge to the first."""
    clock_edges = edges_after(clock, level, start)
    if len(clock_edges) < edges + 1:
        raise MeasureError(f"{len(clock_edges)} input edges after the ramp, {edges + 1} needed")
    changes = np.sort(np.concatenate([edges_after(out, level, clock_edges[0], kind) for kind in ("rise", "fall")]))
    if not len(changes):
        raise MeasureError("the output never changes after the first input edge")
    per_cycle = np.diff(np.searchsorted(changes, clock_edges[:edges + 1]))
    return per_cycle, changes[0] - clock_edges[0]


def reads(clock, flag, level, edges, delay, start=RAMP_END):
    """The flag (1 high, 0 low) delay after each of the first clock edges, and its level just before the first."""
    clock_edges = edges_after(clock, level, start)
    if len(clock_edges) < edges:
        raise MeasureError(f"{len(clock_edges)} clock edges after the ramp, {edges} needed")
    times = clock_edges[:edges] + delay
    time, value = flag
    if times[-1] > time[-1]:
        raise MeasureError("the run ends before the last read")
    read = (np.interp(times, time, value) > level).astype(int)
    before = int(np.interp(clock_edges[0] - 1e-9, time, value) > level)
    return read, before


# figures of each deck

def pfd_figures(waves, level, lead=1e-9, cycles=3):
    figures = {}
    for case, suffix, sign in PFD_CASES:
        up, dn = waves[f"up_{suffix}"], waves[f"dn_{suffix}"]
        enabled, cleared, drop = pfd_cleared(waves["vdd"], waves[f"en_{suffix}"], up, dn, waves[f"set_up_{suffix}"],
                                             waves[f"set_dn_{suffix}"], level)
        idle, diffs, resets, bad = pfd_cycles(waves[f"ref_{suffix}"], waves[f"fb_{suffix}"], up, dn, level, cycles,
                                              idle_from=enabled)
        figures[f"{case}_ramp_peak_mv"] = ramp_peak(up, dn) * 1e3
        figures[f"{case}_cleared_mv"] = cleared * 1e3
        figures[f"{case}_set_drop_mv"] = drop * 1e3
        figures[f"{case}_idle_mv"] = idle * 1e3
        figures[f"{case}_bad_cycles"] = bad
        if not math.isnan(diffs[0]):
            figures[f"{case}_diff_first_ps"] = diffs[0] * 1e12
            figures[f"{case}_reset_first_ps"] = resets[0] * 1e12
        if not bad:
            figures[f"{case}_diff_error_ps"] = np.max(np.abs(diffs - sign * lead)) * 1e12
    return figures


def div_figures(waves, level, periods=5):
    figures = {}
    for n in (8, 16):
        first, counts = divider_counts(waves[f"in_{n}"], waves[f"out_{n}"], level, periods)
        figures[f"n{n}_first_edge_cycles"] = first
        figures[f"n{n}_first_count"] = int(counts[0])
        figures[f"n{n}_count_error"] = int(np.max(np.abs(counts - n)))
    return figures


def div2_figures(waves, level, edges=16):
    per_cycle, delay = toggles(waves["clk_out"], waves["ref50"], level, edges)
    return {"missed_toggles": int(np.sum(per_cycle != 1)), "first_delay_ps": delay * 1e12}


def mon_figures(waves, level, edges=3, delay=12e-9):
    figures = {}
    for case, suffix, expected in (("zero", "z", (0, 0)), ("plus", "p", (1, 0)), ("minus", "n", (0, 1))):
        hi, hi_before = reads(waves["clk"], waves[f"hi_{suffix}"], level, edges, delay)
        lo, lo_before = reads(waves["clk"], waves[f"lo_{suffix}"], level, edges, delay)
        first = measure.crossings(*waves["clk"], level)
        first = first[first > RAMP_END]
        time, v1 = waves[f"v1_{suffix}"]
        _, v2 = waves[f"v2_{suffix}"]
        figures[f"{case}_dv_mv"] = float(np.interp(first[0], time, v1 - v2)) * 1e3
        figures[f"{case}_wrong_reads"] = int(np.sum((hi != expected[0]) | (lo != expected[1])))
        figures[f"{case}_hi_before"] = hi_before
        figures[f"{case}_lo_before"] = lo_before
    return figures


FIGURES = {"pfd": pfd_figures, "div": div_figures, "div2": div2_figures, "mon": mon_figures}


# judging

def judge(figures, limits):
    """(figure, value, verdict) for every limited figure; a figure missing or not a finite number is a miss."""
    rows = []
    for name, (low, high) in limits.items():
        value = figures.get(name)
        if value is None:
            rows.append((name, None, "missing"))
            continue
        try:
            value = float(value)
        except (TypeError, ValueError):
            rows.append((name, value, "not a number"))
            continue
        if not math.isfinite(value):
            rows.append((name, value, "not a number"))
        elif low is not None and value < low or high is not None and value > high:
            rows.append((name, value, "miss"))
        else:
            rows.append((name, value, "met"))
    return rows


def shown(value):
    return f"{value:.6g}" if isinstance(value, (int, float)) else str(value)


def load(path, deck):
    time, vectors = measure.read_wrdata(path)
    if len(vectors) != len(COLUMNS[deck]):
        raise MeasureError(f"{path}: {len(vectors)} vectors, {len(COLUMNS[deck])} expected for {deck}")
    return {name: (time, vector) for name, vector in zip(COLUMNS[deck], vectors)}


def run_deck(deck, corner, out):
    """Run one deck at one corner and return its figures; a failed run raises."""
    entry = spice.corner(corner)
    text = (spice.ROOT / "benches/startup" / f"{deck}.sp").read_text()
    spice.run(text, out, spice.header(entry), spice.netlists())
    waves = load(Path(out) / "waves.txt", deck)
    return FIGURES[deck](waves, entry["vdd"] / 2)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,slow,fast", help="corners, with commas")
    parser.add_argument("--out", default=str(spice.ROOT / "build/startup"))
    parser.add_argument("--record", help="CSV file for deck, corner, figure, value, verdict")
    parser.add_argument("decks", nargs="*", default=list(DECKS))
    args = parser.parse_args(argv)

    unknown = [deck for deck in args.decks if deck not in DECKS]
    if unknown:
        parser.error(f"no start-up deck {' '.join(unknown)}")
    rows, failed = [], []
    for corner in args.corner.split(","):
        for deck in args.decks:
            try:
                figures = run_deck(deck, corner, Path(args.out) / corner / deck)
            except (spice.SimulationError, MeasureError) as error:
                print(f"{deck} at {corner}: failed, {error}")
                rows.append((deck, corner, "run", "", "failed"))
                failed.append(f"{deck} at {corner}")
                continue
            verdicts = judge(figures, LIMITS[deck])
            judged = {name for name, _, _ in verdicts}
            misses = [name for name, _, verdict in verdicts if verdict != "met"]
            print(f"{deck} at {corner}: {'missed' if misses else 'met'}")
            for name, value, verdict in verdicts:
                print(f"  {name} = {shown(value)}  {verdict}")
                rows.append((deck, corner, name, value, verdict))
            for name, value in figures.items():
                if name not in judged:
                    print(f"  {name} = {shown(value)}")
                    rows.append((deck, corner, name, value, "reported"))
            if misses:
                failed.append(f"{deck} at {corner}")
            sys.stdout.flush()
    if args.record:
        with open(args.record, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["deck", "corner", "figure", "value", "verdict"])
            writer.writerows(rows)
    if failed:
        print("failed: " + ", ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
