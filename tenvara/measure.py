"""Clock measurements on waveforms written by ngspice's wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# waveform files

def read_wrdata(path):
    """Return (time, vectors) of a file in wrdata's default format, one row per vector in vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not text ({error})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    widths = {len(line.split()) for line in lines}
    width = widths.pop()
    if widths or width < 2 or width % 2:
        raise MeasureError(f"{path}: rows are not time and value pairs of one width")
    try:
        data = np.array(" ".join(lines).split(), dtype=float).reshape(-1, width)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    time = data[:, 0]
    if any(not np.array_equal(data[:, column], time) for column in range(2, width, 2)):
        raise MeasureError(f"{path}: the time columns differ")
    _check_signal(time, data[:, 1], str(path))
    return time, data[:, 1::2].T


def read_raw(path):
    """Return (names, data) of an ngspice binary raw file of real vectors, one column of data per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no Binary: line, so not a binary raw file")
    try:
        lines = content[:marker].decode().splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
    except (KeyError, ValueError, IndexError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: header not read ({error})") from None
    if "real" not in flags or len(names) != count:
        raise MeasureError(f"{path}: {len(names)} of {count} variables, flags {' '.join(flags)}; real vectors expected")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, data


def read_signal(spec, cache=None):
    """(time, value) of FILE or FILE:K, the K-th vector (from 1) of a wrdata file."""
    spec = str(spec)
    path, _, index = spec.rpartition(":")
    if not path or not index.isdigit():
        path, index = spec, ""
    if cache is not None and path in cache:
        time, vectors = cache[path]
    else:
        time, vectors = read_wrdata(path)
        if cache is not None:
            cache[path] = time, vectors
    if not index:
        if len(vectors) != 1:
            raise MeasureError(f"{path}: holds {len(vectors)} vectors, name one as {path}:K")
        return time, vectors[0]
    if not 1 <= int(index) <= len(vectors):
        raise MeasureError(f"{path}: has no vector {index}")
    return time, vectors[int(index) - 1]


def _check_signal(time, value, name="signal"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{name}: time and value differ in shape")
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, value


def _check_edges(edges, name, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edges must be finite times")
    if len(edges) < least:
        raise MeasureError(f"{name}: {len(edges)} edges, at least {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edges are not in order")
    return edges


# edges, duty and period

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation between points."""
    time, value = _check_signal(time, value)
    if not math.isfinite(level):
        raise MeasureError("level must be finite")
    above = value >= level
    if edge == "rise":
        hits = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = value[hits], value[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_series(time, value, level):
    """(start, duty) of every whole cycle, from one rising crossing to the next."""
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    if len(rising) < 2 or len(falling) == 0:
        raise MeasureError("no whole cycle")
    start, end = rising[:-1], rising[1:]
    index = np.searchsorted(falling, start, side="right")
    if np.any(index >= len(falling)) or np.any(falling[np.minimum(index, len(falling) - 1)] >= end):
        raise MeasureError("a cycle has no falling crossing")
    return start, (falling[index] - start) / (end - start)


def duty(time, value, level, cycles=50):
    """Mean duty of the last whole cycles."""
    start, series = duty_series(time, value, level)
    if len(series) < cycles:
        raise MeasureError(f"{len(series)} whole cycles, {cycles} needed")
    return float(np.mean(series[-cycles:]))


def periods(time, value, level):
    """(start, period) of every whole cycle, from rising crossings."""
    rising = crossings(time, value, level, "rise")
    if len(rising) < 2:
        raise MeasureError("no whole cycle")
    return rising[:-1], np.diff(rising)


def period(time, value, level, cycles=50):
    """Mean period of the last whole cycles."""
    rising = crossings(time, value, level, "rise")
    if len(rising) < cycles + 1:
        raise MeasureError(f"{max(len(rising) - 1, 0)} whole cycles, {cycles} needed")
    return float((rising[-1] - rising[-1 - cycles]) / cycles)


def frequency(time, value, level, cycles=50):
    return 1.0 / period(time, value, level, cycles)



def _rising_after(time, value, level, period, start, tolerance):
    """The record's time and its rising crossings from start on, after the checks of a clock of known period."""
    time, value = _check_signal(time, value)
    if not (math.isfinite(period) and period > 0 and math.isfinite(start) and 0 < tolerance < 0.5):
        raise MeasureError("period must be positive, start finite and tolerance between 0 and 0.5")
    if not time[0] <= start < time[-1] - 2 * period:
        raise MeasureError("the record does not hold two periods after start")
    rising = crossings(time, value, level, "rise")
    return time, rising[rising >= start]


def missing_cycles(time, value, level, period, start, tolerance=0.1):
    """Whole cycles of a clock of known period, from start to the end of the record, that are missing or whose
    period is off by more than tolerance; 0 for a clock that runs throughout."""
    time, rising = _rising_after(time, value, level, period, start, tolerance)
    expected = int(math.floor((time[-1] - start) / period * (1 + 1e-9))) - 1
    good = int(np.count_nonzero(np.abs(np.diff(rising) - period) <= tolerance * period))
    return max(expected - good, 0)


def clock_back(time, value, level, period, start, tolerance=0.1):
    """Time of the first rising crossing at or after start from which every cycle to the end of the record is
    present and within tolerance of period, or None if the clock is not running at the end."""
    time, rising = _rising_after(time, value, level, period, start, tolerance)
    if len(rising) < 2 or time[-1] - rising[-1] > (1 + tolerance) * period:
        return None
    bad = np.flatnonzero(np.abs(np.diff(rising) - period) > tolerance * period)
    return float(rising[bad[-1] + 1 if len(bad) else 0])


def duty_before(time, value, level, stop, cycles=50):
    """Mean duty of the last whole cycles that end at or before stop."""
    start, series = duty_series(time, value, level)
    ends = np.append(start[1:], crossings(time, value, level, "rise")[-1])
    series = series[ends <= stop]
    if len(series) < cycles:
        raise MeasureError(f"{len(series)} whole cycles end before {stop:.4g} s, {cycles} needed")
    return float(np.mean(series[-cycles:]))


# edge offsets and cycle counts

def edge_offsets(ref_edges, fdiv_edges):
    """(time, offset, ref index) for each fdiv edge against its nearest ref edge; positive when fdiv lags.

    An fdiv edge more than half a reference period outside the ref record is dropped, because its
    nearest ref edge was not recorded.
    """
    ref = _check_edges(ref_edges, "ref", 2)
    fdiv = _check_edges(fdiv_edges, "fdiv", 1)
    after = np.clip(np.searchsorted(ref, fdiv), 1, len(ref) - 1)
    before = after - 1
    nearest = np.where(fdiv - ref[before] <= ref[after] - fdiv, before, after)
    offset = fdiv - ref[nearest]
    keep = np.abs(offset) < np.median(np.diff(ref)) / 2
    if not np.any(keep):
        raise MeasureError("no fdiv edge lies within the ref record")
    return fdiv[keep], offset[keep], nearest[keep]


def offset_spread(offsets):
    """(mean, peak-to-peak) of edge offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) == 0 or not np.all(np.isfinite(offsets)):
        raise MeasureError("no offsets")
    return float(np.mean(offsets)), float(np.ptp(offsets))


def settle_time(time, value, final, band):
    """Time of the first sample after which value stays within band of final, or None if the last sample is out."""
    time, value = _check_signal(time, value)
    outside = np.flatnonzero(np.abs(value - final) > band)
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(value) - 1:
        return None
    return float(time[outside[-1] + 1])


def cycle_counts(fast_edges, boundaries):
    """Number of fast rising edges in each interval [boundaries[k], boundaries[k + 1])."""
    fast = _check_edges(fast_edges, "fast clock", 1)
    boundaries = _check_edges(boundaries, "window", 2)
    return np.diff(np.searchsorted(fast, boundaries, side="left"))


def midway_shift(fast_edges, at):
    """Shift that moves the time at to the middle of the fast cycle around it."""
    fast = _check_edges(fast_edges, "fast clock", 2)
    index = np.searchsorted(fast, at, side="right")
    if index == 0 or index == len(fast):
        raise MeasureError("the fast clock has no edge on both sides of the window start")
    return float((fast[index - 1] + fast[index]) / 2 - at)


def average(time, value, start, stop):
    """Time average of a sampled value from start to stop, by the trapezoid rule on its own time points."""
    time, value = _check_signal(time, value)
    if not start < stop:
        raise MeasureError("the averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def window_drift(time, value, edges, cycles=50, part=8):
    """(late - early, late) for the means of value over the first and the last part cycles of the last whole cycles."""
    if not 0 < 2 * part <= cycles:
        raise MeasureError(f"part must lie between 1 and half the {cycles} cycles, not {part}")
    window = _check_edges(edges, "edges", cycles + 1)[-(cycles + 1):]
    early = average(time, value, window[0], window[part])
    late = average(time, value, window[-1 - part], window[-1])
    return late - early, late


# lock verdict

def lock_verdict(ref, fdiv, clock, n, level, load=None, cycles=64, tolerance=20e-12, max_offset=200e-12,
                 duty_low=0.48, duty_high=0.52):
    """Judge lock over the last reference cycles; ref, fdiv, clock and load are (time, value) pairs.

    The duty condition is left out when load is None, and duty is then None in the result. Ring cycles are
    not counted when clock is None, and count_errors is then None.
    """
    ref_edges = crossings(*ref, level, "rise")
    fdiv_edges = crossings(*fdiv, level, "rise")
    end = min(ref[0][-1], fdiv[0][-1], *([] if clock is None else [clock[0][-1]]))

    # window of whole reference cycles
    if len(ref_edges) < 2:
        raise MeasureError("ref has fewer than two edges")
    spacing = float(np.median(np.diff(ref_edges)))
    usable = ref_edges[ref_edges + spacing / 2 <= end]
    if len(usable) < cycles + 1:
        raise MeasureError(f"{max(len(usable) - 1, 0)} whole reference cycles, {cycles} needed")
    window = usable[-(cycles + 1):]
    first = len(usable) - (cycles + 1)
    starts = np.arange(first, first + cycles)

    # fdiv against ref
    _, offset, nearest = edge_offsets(ref_edges, fdiv_edges)
    inside = np.isin(nearest, starts)
    if not np.any(inside):
        raise MeasureError("no fdiv edge in the last reference cycles")
    matches = np.bincount(nearest[inside] - first, minlength=cycles)
    offsets = offset[inside]
    mean = float(np.mean(offsets))
    worst = float(np.max(np.abs(offsets - mean)))

    # ring cycles per reference cycle
    # a ring edge that lands on a ref edge would fall in either cycle by a picosecond, and a locked loop
    # could read N - 1 then N + 1. the windows keep their length and move to the middle of a ring cycle.
    count_errors = None
    if clock is not None:
        clock_edges = crossings(*clock, level, "rise")
        shift = midway_shift(clock_edges, window[0])
        count_errors = int(np.sum(cycle_counts(clock_edges, window + shift) != n))

    result = {
        "worst_deviation": worst,
        "mean_offset": mean,
        "count_errors": count_errors,
        "unmatched_edges": int(np.sum(matches != 1)),
        "duty": None,
    }
    locked = (worst <= tolerance and abs(mean) < max_offset and count_errors in (0, None)
              and result["unmatched_edges"] == 0)
    if load is not None:
        start, series = duty_series(*load, level)
        within = (start >= window[0]) & (start < window[-1])
        if not np.any(within):
            raise MeasureError("no whole load cycle in the last reference cycles")
        result["duty"] = float(np.mean(series[within]))
        locked = locked and duty_low <= result["duty"] <= duty_high
    result["locked"] = bool(locked)
    return result


# phase step

def cycle_offsets(ref_edges, fdiv_edges, cycles):
    """fdiv's offset to each of the first cycles reference edges, exactly one fdiv edge to each."""
    _, offset, nearest = edge_offsets(ref_edges, fdiv_edges)
    inside = nearest < cycles
    if len(ref_edges) < cycles or not np.array_equal(np.sort(nearest[inside]), np.arange(cycles)):
        raise MeasureError(f"the first {cycles} reference edges do not each have one fdiv edge")
    return offset[inside][np.argsort(nearest[inside])]


def step_error(measured, predicted):
    """Largest cycle-by-cycle difference of a predicted phase-step response from the measured one, as a share
    of the measured step (its first value)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or len(measured) < 2:
        raise MeasureError("the two responses must be series of equal length, two cycles or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a response holds nan or inf")
    if measured[0] == 0:
        raise MeasureError("the measured response has no step")
    return float(np.max(np.abs(measured - predicted)) / abs(measured[0]))


def drift_error(measured, predicted):
    """Measured drift over predicted drift, less one."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise MeasureError(f"drifts of {measured} against {predicted} cannot be compared")
    return measured / predicted - 1


# pwcl steps

def step_response(start, duty, at, final, step=0.10, band=0.01):
    """Settling time and overshoot of the duty after an input step at time at, against a known final duty.

    start and duty come from duty_series. Only cycles that start at or after at count. The settling time runs
    from at to the end of the last cycle outside band of final, and is None when the last cycle is outside.
    Overshoot is the largest excursion past final after the duty first crosses it, on the side away from the
    first cycle that left the band, as a share of step.
    """
    start, duty = _check_signal(start, duty, "duty series")
    for name, value in (("step time", at), ("final duty", final), ("step", step), ("band", band)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number")
    if step <= 0 or band <= 0:
        raise MeasureError("step and band must be positive")
    after = np.flatnonzero(start >= at)
    if len(after) < 2:
        raise MeasureError(f"fewer than two cycles after the step at {at:g} s")
    start, error = start[after], duty[after] - final

    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(error) - 1:
        settle = None
    else:
        settle = float(start[outside[-1] + 1] - at)

    past = 0.0
    if len(outside):
        side = np.sign(error[outside[0]])
        crossed = np.flatnonzero(side * error[outside[0]:] <= 0)
        if len(crossed):
            past = max(0.0, float(np.max(-side * error[outside[0] + crossed[0]:])))
    return {"settle": settle, "overshoot": past / step}


def worst_step(responses):
    """(settle, overshoot, name of each) worst over named step_response results; one that has not settled fails."""
    if not responses:
        raise MeasureError("no step responses")
    unsettled = [name for name, response in responses.items() if response["settle"] is None]
    if unsettled:
        raise MeasureError(f"not settled: {', '.join(unsettled)}")
    slowest = max(responses, key=lambda name: responses[name]["settle"])
    largest = max(responses, key=lambda name: responses[name]["overshoot"])
    return responses[slowest]["settle"], responses[largest]["overshoot"], slowest, largest


def step_figures(start, duty, steps, hold, step=0.10, band=0.01, tail=0.25):
    """Settling time and overshoot of each of a series of duty steps, each judged against the end of its hold.

    A step's window holds the whole cycles from its time to the end of its hold, and its final value is the
    mean of the last tail share of the hold. A step settles only if that tail lies within band of the final
    value. One that does not reports its whole hold as settling time, which is larger than any settled figure.
    """
    start, duty = _check_signal(start, duty, "duty series")
    steps = np.atleast_1d(np.asarray(steps, dtype=float))
    holds = np.broadcast_to(np.asarray(hold, dtype=float), steps.shape)
    if len(steps) == 0 or not np.all(np.isfinite(steps)) or not np.all(holds > 0):
        raise MeasureError("steps need finite times and positive holds")
    if np.any(steps[1:] - steps[:-1] < holds[:-1] * (1 - 1e-9)):
        raise MeasureError("step windows overlap")
    if not 0 < tail < 1 or step <= 0 or band <= 0:
        raise MeasureError("tail must lie in (0, 1), step and band must be positive")

    settle, overshoot, settled = [], [], []
    for time, length in zip(steps, holds):
        end = time + length
        if start[-1] < end:
            raise MeasureError(f"the duty record ends before the hold of the step at {time:g} s")
        whole = np.flatnonzero((start[:-1] >= time) & (start[1:] <= end))
        tail_cycles = whole[start[whole] >= end - tail * length]
        if len(whole) < 10 or len(tail_cycles) < 3:
            raise MeasureError(f"too few cycles in the step at {time:g} s")
        final = float(np.mean(duty[tail_cycles]))
        response = step_response(start[whole], duty[whole], time, final, step, band)

        done = response["settle"] is not None and time + response["settle"] <= start[tail_cycles[0]]
        settle.append(float(response["settle"]) if done else float(length))
        settled.append(bool(done))
        overshoot.append(response["overshoot"])

    return {"settle": settle, "overshoot": overshoot, "settled": settled,
            "worst_settle": max(settle), "worst_overshoot": max(overshoot)}


# command line

def _print(figures):
    for name, number in figures:
        if number is None or not math.isfinite(number):
            raise MeasureError(f"{name} is not a number")
    for name, number in figures:
        print(f"{name} = {number:.6g}")


def _times(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.measure",
                                     description="Clock figures from wrdata files. A signal is FILE or FILE:K.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, *signals, cycles=None):
        sub = commands.add_parser(name)
        for signal in signals:
            sub.add_argument(signal)
        sub.add_argument("--vdd", type=float, required=True, help="supply; crossings are taken at vdd / 2")
        if cycles:
            sub.add_argument("--cycles", type=int, default=cycles, help="whole cycles judged at the end of the record")
        return sub

    duty_command = command("duty", "signal", cycles=50)
    duty_command.add_argument("--figure", default="duty_pct", help="name of the printed figure")
    command("period", "signal", cycles=50)
    offsets = command("offsets", "ref", "fdiv", cycles=64)
    offsets.add_argument("--band", type=float, default=20e-12, help="settling band of the offset, s")
    offsets.add_argument("--series", help="write time and offset of every fdiv edge to this file")
    command("count", "fast", "slow", cycles=64)
    lock = command("lock", "ref", "fdiv", "clock", cycles=64)
    lock.add_argument("--n", type=int, required=True)
    judged = lock.add_mutually_exclusive_group(required=True)
    judged.add_argument("--load", help="clock at the load, whose duty is judged")
    judged.add_argument("--without-duty", action="store_true", help="leave the duty condition out")
    step = command("step", "signal")
    step.add_argument("--steps", type=_times, required=True, help="step times, s, with commas")
    step.add_argument("--hold", type=float, required=True, help="hold of each step, s")
    step.add_argument("--size", type=float, default=0.10, help="input step, as a fraction")
    args = parser.parse_args(argv)

    cache = {}
    level = args.vdd / 2
    try:
        if not math.isfinite(level) or args.vdd <= 0:
            raise MeasureError("--vdd must be a positive number")
        if args.command == "duty":
            if not args.figure.isidentifier():
                raise MeasureError(f"--figure {args.figure} is not a name")
            figures = [(args.figure, 100 * duty(*read_signal(args.signal, cache), level, args.cycles))]
        elif args.command == "period":
            value = period(*read_signal(args.signal, cache), level, args.cycles)
            figures = [("period_ps", value * 1e12), ("freq_mhz", 1e-6 / value)]
        elif args.command == "offsets":
            ref_edges = crossings(*read_signal(args.ref, cache), level, "rise")
            fdiv_edges = crossings(*read_signal(args.fdiv, cache), level, "rise")
            time, offset, _ = edge_offsets(ref_edges, fdiv_edges)
            if len(offset) < args.cycles:
                raise MeasureError(f"{len(offset)} fdiv edges, {args.cycles} needed")
            mean, spread = offset_spread(offset[-args.cycles:])
            settled = settle_time(time, offset, mean, args.band)
            if settled is None:
                raise MeasureError("the offset has not settled within its band")
            if args.series:
                np.savetxt(args.series, np.column_stack([time, offset]), fmt="%.9e")
            figures = [("offset_mean_ps", mean * 1e12), ("offset_spread_ps", spread * 1e12),
                       ("offset_settle_us", settled * 1e6), ("offset_first_ps", offset[0] * 1e12)]
        elif args.command == "count":
            fast, slow = read_signal(args.fast, cache), read_signal(args.slow, cache)
            fast_edges, slow_edges = crossings(*fast, level, "rise"), crossings(*slow, level, "rise")
            if len(slow_edges) >= 2:
                end = min(fast[0][-1], slow[0][-1]) - np.median(np.diff(slow_edges)) / 2
                slow_edges = slow_edges[slow_edges <= end]
            if len(slow_edges) < args.cycles + 1:
                raise MeasureError(f"{max(len(slow_edges) - 1, 0)} slow cycles, {args.cycles} needed")
            window = slow_edges[-(args.cycles + 1):]
            counts = cycle_counts(fast_edges, window + midway_shift(fast_edges, window[0]))
            figures = [("count_min", counts.min()), ("count_max", counts.max())]
        elif args.command == "lock":
            load = None if args.without_duty else read_signal(args.load, cache)
            result = lock_verdict(read_signal(args.ref, cache), read_signal(args.fdiv, cache),
                                  read_signal(args.clock, cache), args.n, level, load=load, cycles=args.cycles)
            figures = [("locked", int(result["locked"])), ("worst_deviation_ps", result["worst_deviation"] * 1e12),
                       ("mean_offset_ps", result["mean_offset"] * 1e12), ("count_errors", result["count_errors"]),
                       ("unmatched_edges", result["unmatched_edges"])]
            if load is not None:
                figures.append(("duty_pct", 100 * result["duty"]))
        else:
            start, series = duty_series(*read_signal(args.signal, cache), level)
            result = step_figures(start, series, args.steps, args.hold, step=args.size)
            figures = [("settle_us", result["worst_settle"] * 1e6),
                       ("overshoot_pct", 100 * result["worst_overshoot"]),
                       ("unsettled_steps", result["settled"].count(False))]
            for index, (settle, over) in enumerate(zip(result["settle"], result["overshoot"]), 1):
                figures += [(f"step{index}_settle_us", settle * 1e6), (f"step{index}_overshoot_pct", 100 * over)]
        _print(figures)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
