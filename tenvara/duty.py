"""Duty at the load from benches/pwcl_duty.sp, started from a settled state of the PWCL where one is known."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tenvara import measure, spice

DECK = spice.ROOT / "benches/pwcl_duty.sp"
PRESETS = spice.ROOT / "benches/pwcl_preset.json"
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "mon", "bias"]
CYCLES = 50
PART = 8

# a run from a state settles for TPRESET before its last 56 cycles, and the state is at rest once z, which
# carries the integrator, moves less than DRIFT_MV over the run; at slow and 500 MHz 0.05 mV of z is worth
# about 0.003 % of duty at the load
TPRESET = 0.2e-6
DRIFT_MV = 0.025
STARTS = 3

# every source of the testbench repeats after this time, so a state taken at a multiple of it continues a
# run from t = 0 in the same phase of the clock, the reference and the monitor's clock
REPEAT_S = 16e-9
SOURCES = {"vdd", "pre", "src", "refsrc"}
IC_PER_LINE = 8

# slowest to settle first, so that the samples can start from the nominal states at tt
CORNERS = ("slow", "tt", "sf", "fs", "fast")
PRESET_STARTS = 8
# the 50 % states are the finals of the step bench, which starts from the 40 and 60 % states
CASES = [(fclk, din) for fclk in (500, 1000) for din in (40, 50, 60)]
SAMPLES = range(1, 9)
# cases at a temperature other than their corner's, as corner, fclk, din and temp
HOT_CASES = [("fast", 1000, 60, 125)]

# continuous runs from precharge, recorded over their last part and read every MARK_US
CONTINUOUS_STOP_US = 3.5
CONTINUOUS_RECORD_US = 1.5
MARK_US = 0.5


class Case:
    def __init__(self, corner, fclk, din, seed=None, folder=None, temp=None):
        self.fclk, self.din, self.seed = fclk, din, seed
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f".include {spice.STDCELLS}\n" + Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            entry = spice.corner(corner)
            self.corner = corner
            self.temp = entry["temp"] if temp is None else temp
            self.header = spice.header(entry | {"temp": self.temp}, seed)
            self.cells = spice.netlists(CELLS)
            self.vdd = entry["vdd"]
        self.folder = Path(folder or spice.ROOT / "build/duty" / self.key())
        self.deck = DECK.read_text()

    def key(self, seed=True):
        """corner-fclk-din, with -tT for a temperature other than the corner's and -sN for a mismatch sample."""
        heat = f"-t{self.temp:g}" if self.temp != spice.corner(self.corner)["temp"] else ""
        mark = f"-s{self.seed}" if self.seed and seed else ""
        return f"{self.corner}-{self.fclk:g}-{self.din:g}{heat}{mark}"


def read_presets(path=PRESETS):
    """Settled node voltages by case key; an absent file gives none, a garbled one fails."""
    return _read_states(path, lambda entry: {str(node): float(value) for node, value in entry["nodes"].items()})


def read_rest_duties(path=PRESETS):
    """Load duty (%) of every stored state that came to rest, by case key; a garbled file fails."""
    duties = _read_states(path, lambda entry: float(entry["duty_pct"]) if entry["settled"] is True else None)
    return {key: value for key, value in duties.items() if value is not None and math.isfinite(value)}


def _read_states(path, field):
    if not path.exists():
        return {}
    try:
        states = json.loads(path.read_text())["states"]
        return {key: field(entry) for key, entry in states.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise measure.MeasureError(f"{path}: not a table of settled states ({error})") from None


def preset_for(table, case):
    return table.get(case.key()) or table.get(case.key(seed=False))


def ic_lines(nodes):
    names = sorted(nodes)
    lines = []
    for first in range(0, len(names), IC_PER_LINE):
        group = names[first:first + IC_PER_LINE]
        lines.append(".ic " + " ".join(f"v({name})={nodes[name]:.6f}" for name in group))
    return lines


PWCL_NODES = ("v1", "v2", "xcore.xamp.z", "xcore.xamp.vc")


def repeat_end(time):
    """The last multiple of REPEAT_S at or before time."""
    return REPEAT_S * math.floor(time / REPEAT_S * (1 + 1e-12))


def end_state(names, data, sources=SOURCES, required=PWCL_NODES):
    """Every circuit node at the last multiple of REPEAT_S in the record, where the sources stand as at t = 0."""
    time = data[:, 0]
    snap = repeat_end(time[-1])
    if snap < time[0]:
        raise measure.MeasureError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s holds no multiple of "
                                   f"{REPEAT_S:g} s")
    nodes = {}
    for column, name in enumerate(names):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in sources or node.startswith("n."):
            continue
        nodes[node] = float(np.interp(snap, time, data[:, column]))
    if not set(required) <= set(nodes):
        raise measure.MeasureError(f"the record lacks the PWCL's own nodes {', '.join(sorted(set(required) - set(nodes)))}")
    return nodes


def run_once(case, nodes, folder):
    """One transient, from the precharge when nodes is None; returns figures and the state at its end."""
    parameters = {"fclk_mhz": f"{case.fclk:g}", "din_pct": f"{case.din:g}"}
    extra = []
    if nodes:
        parameters |= {"preset": 1, "tpreset": f"{TPRESET:g}"}
        extra = ic_lines(nodes)
    spice.run(deck_text(case, parameters, extra), folder, case.header, case.cells)

    raw = folder / "pwcl_nodes.raw"
    end = end_state(*measure.read_raw(raw))
    raw.unlink()
    return record_figures(case, folder)[0], end


def record_figures(case, folder):
    """Duty at the load and at the input over the last CYCLES cycles and the drift of the PWCL's nodes over
    them, with the load clock and z as recorded."""
    level = case.vdd / 2
    time, (clock, source) = measure.read_wrdata(folder / "pwcl_wave.txt")
    state_time, (v1, v2, z, vc) = measure.read_wrdata(folder / "pwcl_state.txt")
    edges = measure.crossings(time, clock, level, "rise")
    figures = {"duty_pct": 100 * measure.duty(time, clock, level, CYCLES),
               "din_pct": 100 * measure.duty(time, source, level, CYCLES)}
    for name, value in (("z", z), ("v1", v1), ("v2", v2), ("vc", vc)):
        figures[f"{name}_drift_mv"] = 1e3 * measure.window_drift(state_time, value, edges, CYCLES, PART)[0]
    return figures, (time, clock, state_time, z)


def settle(case, table, starts=STARTS):
    """Continue the run from its own end state until z moves less than DRIFT_MV in one run.

    A run from precharge never counts, so every figure comes from a run that started at a state."""
    nodes = preset_for(table, case)
    for start in range(1, starts + 1):
        figures, end = run_once(case, nodes, case.folder / f"start{start}")
        figures["starts"] = start
        figures["z_step_mv"] = 1e3 * (end["xcore.xamp.z"] - nodes["xcore.xamp.z"]) if nodes else math.inf
        if abs(figures["z_step_mv"]) <= DRIFT_MV:
            return figures, end, True
        nodes = end
    return figures, end, False


def report(figures, settled):
    for name in ("duty_pct", "din_pct", "z_drift_mv", "v1_drift_mv", "v2_drift_mv", "z_step_mv", "starts"):
        if not math.isfinite(figures[name]):
            raise measure.MeasureError(f"{name} is not a number")
        print(f"{name} = {figures[name]:.6g}")
    print(f"settled = {int(settled)}")
    if not settled:
        print(f"duty: z still moved {figures['z_step_mv']:.3f} mV in the last of {figures['starts']} runs, so the duty "
              "above is not the duty at rest")
    return 0 if settled else 1


def write_presets(found, path=PRESETS):
    """Write the states found over those of the same keys already in the file."""
    kept = json.loads(path.read_text())["states"] if path.exists() else {}
    states = kept | {key: {"duty_pct": round(figures["duty_pct"], 4), "starts": figures["starts"],
                           "settled": figures["settled"], "z_step_mv": round(figures["z_step_mv"], 4),
                           "nodes": {node: round(value, 6) for node, value in sorted(end.items())}}
              for key, (end, figures) in sorted(found.items())}
    text = {"generator": "python3 -m tenvara.duty preset (generated file, not edited by hand)",
            "testbench": "benches/pwcl_duty.sp", "states": dict(sorted(states.items()))}
    path.write_text(json.dumps(text, indent=1) + "\n")


def presets(jobs, out, only=None):
    """Settle every nominal case, then every mismatch sample from its nominal state, and write the end states."""
    table = read_presets()
    found = {}

    def one(case):
        try:
            figures, end, settled = settle(case, table, PRESET_STARTS)
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"{case.key()}: {error}", flush=True)
            return
        print(f"{case.key()}: duty {figures['duty_pct']:.3f} %, z drift {figures['z_drift_mv']:.4f} mV, "
              f"z step {figures['z_step_mv']:.4f} mV, {figures['starts']} starts{'' if settled else ', not settled'}", flush=True)
        (case.folder / "state.json").write_text(json.dumps({"settled": settled, "figures": figures, "nodes": end}))
        figures["settled"] = settled
        found[case.key()] = (end, figures)
        table[case.key()] = end
        write_presets(found)

    nominal = [Case(corner, fclk, din, folder=out / f"{corner}-{fclk}-{din}") for corner in CORNERS
               for fclk, din in CASES]
    hot = [Case(corner, fclk, din, folder=out / f"{corner}-{fclk}-{din}-t{temp}", temp=temp)
           for corner, fclk, din, temp in HOT_CASES]
    samples = [Case("tt", 1000, din, seed, folder=out / f"tt-1000-{din}-s{seed}") for din in (40, 60)
               for seed in SAMPLES]
    cases = [case for case in nominal + hot + samples if only is None or case.key() in only]
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, cases))
    write_presets(found)
    return 0 if all(figures["settled"] for _, figures in found.values()) and len(found) == len(cases) else 1


def deck_text(case, parameters, lines=()):
    return spice.extend(case.deck, parameters, lines, str(DECK))


def div2_start(case, folder):
    """Level of div2's latch node q at t = 0, as the operating point of the precharged deck leaves it."""
    parameters = {"fclk_mhz": f"{case.fclk:g}", "din_pct": f"{case.din:g}", "tsettle": 0, "tstop": "1n"}
    spice.run(deck_text(case, parameters), folder, case.header, case.cells)
    raw = folder / "pwcl_nodes.raw"
    names, data = measure.read_raw(raw)
    raw.unlink()
    if "v(xdiv2.q)" not in names:
        raise measure.MeasureError(f"{folder}: the record lacks div2's node q")
    return float(data[0, names.index("v(xdiv2.q)")])


def continuous(case, folder, stop_us=CONTINUOUS_STOP_US, flip=False):
    """One run from precharge to stop_us, with div2 from its operating point or started in the other state.

    Returns the duty at the load and z at every MARK_US of the record, and the figures at its end."""
    level = case.vdd / 2
    record_from = stop_us - CONTINUOUS_RECORD_US
    parameters = {"fclk_mhz": f"{case.fclk:g}", "din_pct": f"{case.din:g}", "tsettle": f"{record_from:g}u",
                  "tstop": f"{stop_us:g}u"}
    q_start = div2_start(case, folder / "op")
    lines = []
    if flip:
        q_start = 0.0 if q_start > level else case.vdd
        lines.append(f".ic v(xdiv2.q)={q_start:g}")
    spice.run(deck_text(case, parameters, lines), folder, case.header, case.cells)

    figures, (time, clock, state_time, z) = record_figures(case, folder)
    raw = folder / "pwcl_nodes.raw"
    names, data = measure.read_raw(raw)
    raw.unlink()
    for name in ("v(ref50)", "v(ref_clk)"):
        if name not in names:
            raise measure.MeasureError(f"{raw}: no {name}")

    raw_time = data[:, 0]
    phase = ref50_phase(raw_time, data[:, names.index("v(ref_clk)")], data[:, names.index("v(ref50)")], level)
    start, series = measure.duty_series(time, clock, level)
    times = np.arange(record_from + MARK_US, stop_us + MARK_US / 2, MARK_US) * 1e-6
    marks = duty_marks(start, series, 1e-6 / case.fclk, state_time, z, times)
    figures |= {"q_start_v": q_start, "ref50_phase_ns": 1e9 * phase}
    return marks, figures


def ref50_phase(time, ref_clk, ref50, level):
    """Delay of ref50's first rise after the last but one rise of the monitor's clock; a flipped div2 moves it
    by one load period."""
    ref_edges = measure.crossings(time, ref_clk, level, "rise")
    ref50_edges = measure.crossings(time, ref50, level, "rise")
    if len(ref_edges) < 2:
        raise measure.MeasureError("fewer than two rises of the monitor's clock")
    later = ref50_edges[ref50_edges > ref_edges[-2]]
    if len(later) == 0:
        raise measure.MeasureError("no rise of ref50 after the monitor's clock")
    return float(later[0] - ref_edges[-2])


def duty_marks(start, series, period, state_time, z, times):
    """(time, mean duty of the last CYCLES cycles that end by it, z at it) at each of times."""
    marks = []
    for mark in times:
        before = np.flatnonzero(start + period <= mark * (1 + 1e-9))
        if len(before) < CYCLES:
            raise measure.MeasureError(f"fewer than {CYCLES} cycles before {mark:g} s")
        marks.append((float(mark), float(np.mean(series[before[-CYCLES:]])), float(np.interp(mark, state_time, z))))
    return marks


def report_continuous(marks, figures):
    for mark, duty_at, z_at in marks:
        print(f"at {1e6 * mark:.2f} us: duty {100 * duty_at:.4f} %, z {1e3 * z_at:.3f} mV")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.duty")
    parser.add_argument("what", nargs="?", default="run", choices=("run", "preset", "continuous"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK_MHZ", 1000)))
    parser.add_argument("--din", type=float, default=float(os.environ.get("SIGNOFF_DIN_PCT", 40)))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="case keys to settle, such as slow-500-60 or tt-1000-40-s3")
    parser.add_argument("--stop-us", type=float, default=CONTINUOUS_STOP_US, help="end of a continuous run")
    parser.add_argument("--flip", action="store_true", help="start div2 in the state opposite its operating point")
    args = parser.parse_args(argv)
    try:
        if args.what == "preset":
            return presets(args.jobs, Path(args.out or spice.ROOT / "build/duty/preset"), args.only)
        case = Case(args.corner, args.fclk, args.din, args.seed or None, args.out, args.temp)
        if args.what == "continuous":
            return report_continuous(*continuous(case, case.folder, args.stop_us, args.flip))
        figures, _, settled = settle(case, read_presets())
        return report(figures, settled)
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"duty: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
