"""Duty at the load in a chain of runs from the duty testbench to the whole loop, tt, 1000 MHz."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from tenvara import duty, loop, measure, spice

CORNER = "tt"
N = 16
FCLK_MHZ = 1000

# the ring's vctrl for 1000 MHz at tt in band 28, as the loop testbench finds it
VCTRL = 0.5894

# duty of ck_vco at that band and vctrl, from the loop testbench's ring run
RING_DUTY_PCT = 46.31

DECKS = {
    "bench": spice.ROOT / "benches/pwcl_duty.sp",
    "ring": spice.ROOT / "benches/duty_trace/ring.sp",
    "ref50": spice.ROOT / "benches/duty_trace/ref50.sp",
    "loads": spice.ROOT / "benches/duty_trace/loads.sp",
    "top": spice.ROOT / "benches/duty_trace/top.sp",
}
RUNS = ("bench", "ring", "ref50", "loads", "top", "whole")
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "mon", "bias", "ring", "div23_tspc",
         "div23", "pfd", "cp", "lf"]

STARTS = 8
CYCLES = duty.CYCLES
PART = duty.PART

# probes by run: the PWCL's input, its reference and its integrator
TOP = "xtop."
PROBES = {
    "flat": {"load": "clk_out", "input": "in", "ref50": "ref50", "v1": "v1", "v2": "v2", "z": "xcore.xamp.z",
             "vc": "xcore.xamp.vc", "cp1": "xcore.xcp1.ck", "cp2": "xcore.xcp2.ck"},
    "top": {"load": "clk_out", "input": TOP + "ck_vco", "ref50": TOP + "ref50", "v1": TOP + "v1", "v2": TOP + "v2",
            "z": TOP + "xpwcl.xamp.z", "vc": TOP + "xpwcl.xamp.vc", "cp1": TOP + "xpwcl.xcp1.ck",
            "cp2": TOP + "xpwcl.xcp2.ck"},
    "whole": {"load": "clk_out", "input": TOP + "ck_vco", "ref50": TOP + "ref50", "v1": TOP + "v1", "v2": TOP + "v2",
              "z": TOP + "xpwcl.xamp.z", "vc": TOP + "xpwcl.xamp.vc"},
}

# the top's ports keep their outer names when the top is flattened
TOP_PORTS = {"vdd", "vss", "ref_clk", "clk_out", "fdiv", "pwcl_hi", "pwcl_lo"}
TOP_NAMES = {"in": "ck_vco", "out": "ctrl_out", "ib_cs": "i_cs", "ib_cp": "i_pcp", "ib_amp": "i_amp"}
TOP_PREFIXES = {"xcore.": "xpwcl."}


def probes(run):
    return PROBES[run if run in ("top", "whole") else "flat"]


def to_top(name):
    """A node of the flat testbenches by its name in the flattened top."""
    if name in TOP_PORTS:
        return name
    for old, new in TOP_PREFIXES.items():
        if name.startswith(old):
            return TOP + new + name[len(old):]
    return TOP + TOP_NAMES.get(name, name)


def carried(state, run, vdd):
    """The slow nodes of the PWCL and the ring's nodes of a state, by their names in the next run.

    A ring that the state does not hold starts from two opposite nodes, and the top's filter at the ring's
    vctrl. The PFD clears itself while cp_en is low."""
    keep = {name: value for name, value in state.items()
            if name in ("v1", "v2") or name.startswith(("xcore.xamp.", "xcore.xref.", "xcore.xcp", "xring."))}
    if not any(name.startswith("xring.") for name in keep):
        keep |= {"xring.x1": 0.0, "xring.x2": vdd}
    if run == "top":
        keep = {to_top(name): value for name, value in keep.items()}
        keep |= {TOP + name: VCTRL for name in ("vctrl", "cp_out", "xlf.c1")}
    return keep


def source_nodes(text):
    """Nodes that a voltage source holds to ground; a start state must not name them."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower().startswith("v") and words[2] == "0":
            found.add(words[1].lower())
    return found


def raw_signals(path):
    """(names, data, signal) of a raw file, where signal(node) gives (time, value)."""
    names, data = measure.read_raw(path)
    columns = {name.lower(): column for column, name in enumerate(names)}

    def signal(node):
        column = columns.get(f"v({node})")
        if column is None:
            raise measure.MeasureError(f"{path}: no node {node}")
        return data[:, 0], data[:, column]

    return names, data, signal


def figures(signal, run, vdd):
    """Duty of the load, its input and ref50, and the drift of the PWCL's nodes over the judged cycles."""
    level = vdd / 2
    nodes = probes(run)
    load = signal(nodes["load"])
    edges = measure.crossings(*load, level, "rise")
    found = {
        "duty_pct": 100 * measure.duty(*load, level, CYCLES),
        "din_pct": 100 * measure.duty(*signal(nodes["input"]), level, CYCLES),
        "ref50_pct": 100 * measure.duty(*signal(nodes["ref50"]), level, CYCLES // 2),
        "freq_mhz": 1e-6 * measure.frequency(*load, level, CYCLES),
    }
    alternation, skew = ref50_split(load, signal(nodes["ref50"]), level, CYCLES // 2)
    found["alternation_ps"], found["ref50_skew_ps"] = 1e12 * alternation, 1e12 * skew
    late = {}
    for name in ("z", "v1", "v2"):
        drift, late[name] = measure.window_drift(*signal(nodes[name]), edges, CYCLES, PART)
        found[f"{name}_drift_mv"] = 1e3 * drift
    found["v1_minus_v2_mv"] = 1e3 * (late["v1"] - late["v2"])

    # the duty that each pump steers by, after its two sense inverters; the whole loop does not write them
    if "cp1" in nodes:
        found["cp1_pct"] = 100 * measure.duty(*signal(nodes["cp1"]), level, CYCLES)
        found["cp2_pct"] = 100 * measure.duty(*signal(nodes["cp2"]), level, CYCLES // 2)
    return found


def ref50_split(clock, ref50, level, cycles):
    """(alternation, skew) of ref50 over its last whole cycles, each a mean in seconds.

    div2 starts each half of ref50 at a rising edge of the clock. alternation is the clock period that ref50's
    high half spans less the one its low half spans, and skew is ref50's delay from the clock at its fall less
    that at its rise. ref50's high time is the high period plus skew."""
    clock_edges = measure.crossings(*clock, level, "rise")
    rising = measure.crossings(*ref50, level, "rise")
    falling = measure.crossings(*ref50, level, "fall")
    if len(rising) < 2 or len(clock_edges) < 3:
        raise measure.MeasureError("ref50 or the clock has too few edges")
    rising = rising[(rising > clock_edges[0]) & (rising < clock_edges[-3])]
    rising = rising[np.searchsorted(falling, rising) < len(falling)]
    if len(rising) < cycles:
        raise measure.MeasureError(f"{len(rising)} whole ref50 cycles, {cycles} needed")
    rising = rising[-cycles:]
    fall = falling[np.searchsorted(falling, rising)]
    start = np.searchsorted(clock_edges, rising) - 1
    middle, end = clock_edges[start + 1], clock_edges[start + 2]
    if np.any(fall < middle) or np.any(fall > end):
        raise measure.MeasureError("a ref50 fall does not follow the clock edge after its rise")
    high, low = middle - clock_edges[start], end - middle
    skew = (fall - middle) - (rising - clock_edges[start])
    return float(np.mean(high - low)), float(np.mean(skew))


def run_deck(run, nodes, folder, header, cells, vdd):
    """One transient of a testbench of the chain, from its precharge when nodes is None."""
    deck = DECKS[run]
    words = [f"fclk_mhz={FCLK_MHZ}", f"din_pct={RING_DUTY_PCT}"] if run == "bench" else []
    text = deck.read_text()
    extra = []
    if nodes:
        held = source_nodes(text)
        words += ["preset=1", f"tpreset={duty.TPRESET:g}"]
        extra = duty.ic_lines({name: value for name, value in nodes.items() if name not in held})
    parameters = dict(word.split("=", 1) for word in words)
    spice.run(spice.extend(text, parameters, extra, str(deck)), folder, header, cells)
    raw = folder / "pwcl_nodes.raw"
    names, data, signal = raw_signals(raw)
    found = figures(signal, run, vdd)
    found["max_step_ps"] = 1e12 * float(np.max(np.diff(data[:, 0])))
    nodes = probes(run)
    end = duty.end_state(names, data, source_nodes(text), [nodes[name] for name in ("v1", "v2", "z", "vc")])
    raw.unlink()
    return found, end


def settle(run, seed, folder, header, cells, vdd, starts=STARTS):
    """Continue a run from its own end state until z moves less than duty.DRIFT_MV in one run."""
    z = probes(run)["z"]
    nodes = seed
    for start in range(1, starts + 1):
        found, end = run_deck(run, nodes, folder / f"start{start}", header, cells, vdd)
        found["starts"] = start
        found["z_step_mv"] = 1e3 * (end[z] - nodes[z]) if nodes and z in nodes else math.inf
        show(f"{run} start {start}", found)
        (folder / f"start{start}" / "state.json").write_text(json.dumps({"figures": found, "nodes": end}))
        if abs(found["z_step_mv"]) <= duty.DRIFT_MV:
            return found, end, True
        nodes = end
    return found, end, False


def show(label, found):
    print(f"{label}: " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()), flush=True)


# whole loop

TRACE = ["clk_out", "xtop.ck_vco", "xtop.ref50", "xtop.v1", "xtop.v2", "xtop.xpwcl.xamp.z", "xtop.xpwcl.xamp.vc"]


def whole(folder, stop, again=False):
    """The loop testbench's whole run, with the PWCL's input, reference and integrator written as well.

    With again, the figures are taken once more from the files of an earlier run in the same folder."""
    setup = loop.Setup(CORNER, folder)
    values = {"n": N}
    if not again:
        values = loop.preset(setup, N)
        show("whole presets", {"band": values["band"], "code": values["code"], "vctrl": values["vctrl"],
                               "ring_duty_pct": 100 * values["duty"]})
        delay, _ = loop.reference_delay(setup, "whole", values, loop.PHASE_ERROR)
        deck = loop.loop_deck(setup, "whole", values, delay=delay, stop=stop)
        if "\n.endc" not in deck:
            raise measure.MeasureError("the loop deck has no .endc line")
        deck = deck.replace("\n.endc", "\nwrdata trace.txt " + " ".join(f"v({node})" for node in TRACE) + "\n.endc", 1)
        setup.run("whole", deck)

    verdict = loop.judge(setup, "whole", values, with_duty=True)
    time, vectors = measure.read_wrdata(setup.folder / "whole" / "trace.txt")
    table = dict(zip(TRACE, vectors))

    def signal(node):
        if node not in table:
            raise measure.MeasureError(f"trace.txt: no node {node}")
        return time, table[node]

    found = figures(signal, "whole", setup.vdd)
    found["max_step_ps"] = 1e12 * float(np.max(np.diff(time)))
    found["loop_duty_pct"] = 100 * verdict["duty"]
    found["phase_error_ps"] = 1e12 * verdict["mean_offset"]
    found["locked"] = int(verdict["locked"])
    found["z_step_mv"] = 1e3 * run_step(time, table["xtop.xpwcl.xamp.z"])
    show("whole", found)
    return found


def run_step(time, value, length=duty.TPRESET, span=duty.REPEAT_S):
    """Change of a node over the last run length, each end the mean over one repeat of the sources."""
    end = time[-1]
    late = measure.average(time, value, end - span, end)
    early = measure.average(time, value, end - length - span, end - length)
    return late - early


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.duty_trace")
    parser.add_argument("runs", nargs="*", default=list(RUNS), choices=RUNS)
    parser.add_argument("--out", default=str(spice.ROOT / "build/duty_trace"))
    parser.add_argument("--stop", type=float, default=3.2e-6, help="simulated time of the whole loop, s")
    parser.add_argument("--seed-from", help="state.json whose nodes start the first run")
    parser.add_argument("--again", action="store_true", help="take the whole loop's figures from an earlier run")
    args = parser.parse_args(argv)
    out = Path(args.out)
    entry = spice.corner(CORNER)
    header = spice.header(entry)
    vdd = float(entry["vdd"])
    seed = json.loads(Path(args.seed_from).read_text())["nodes"] if args.seed_from else None
    status = 0
    try:
        cells = spice.netlists(CELLS)
        for run in args.runs:
            if run == "whole":
                whole(out / "whole", args.stop, args.again)
                continue
            if run == "bench":
                # the duty testbench starts from its own whole state, by default the stored one of 40 % input
                start = seed or duty.preset_for(duty.read_presets(), duty.Case(CORNER, FCLK_MHZ, 40))
            else:
                start = carried(seed, run, vdd) if seed else None
            found, end, settled = settle(run, start, out / run, header, cells, vdd)
            print(f"{run}: settled = {int(settled)}", flush=True)
            status |= not settled
            seed = end
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"duty_trace: {error}")
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
