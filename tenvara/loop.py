"""The whole loop on transistors, started from presets that block runs at the same corner give."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, model, spice

FREF = 62.5e6
BITS = 5
TARGET_COUNT = 64
TRIM_CYCLES = 256
TRIM_LOW, TRIM_HIGH = 0.35, 0.65
CODE_MIN, CODE_MAX = 8, 63

# trim constant: code x (c_hi - c_lo) at the trimmed gain, x0.96 of the design point (code 29 at tt)
TRIM_K = 821

START = 40e-9
PHASE_ERROR = 1e-9
TEN_CYCLES = 10
TEN_LEAD = 100e-12
DRIFT_TOLERANCE = 0.30
INTEGRATOR = "xlf.c1"
CYCLES_JUDGED = 64

# every transistor ring run of the testbench takes the loop decks' step. at 50 steps a cycle the ring
# reads 0.13 % slower than at 2 ps, and a block fitted at a finer step would leave the ten-cycle runs off lock.
STEP = 20e-12

# the settling run's ring and divider are behavioural, so its step does not set their frequency. at tt the
# settling run's mean offset and worst deviation moved by 0.13 and 0.15 ps from 20 to 100 ps, and it ran
# in 7 minutes instead of 12.5.
SETTLE_STEP = 100e-12

# the PWCL preset runs on the ring in pieces until z moves less than this in one piece
PWCL_PIECE = 0.25e-6
PWCL_PIECES = 8
PWCL_Z_STEP = 0.2e-3
PWCL_RATIO = 0.9
PWCL_STATES = spice.ROOT / "benches/pwcl_preset.json"
# the PWCL at rest on the transistor ring at each corner, made by python3 -m tenvara.loop_preset; a state is
# taken only while the circuit, band, pump code and vctrl are those it was made at
LOOP_STATES = spice.ROOT / "benches/loop_pwcl_preset.json"
LOOP_STATE_VCTRL = 1e-3
PWCL_DUTY_CYCLES = 50


class Setup:
    """Where a run takes its models, cells and folder from: the sign-off tool's files, or the project's own."""

    def __init__(self, corner, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f".include {spice.STDCELLS}\n" + Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            entry = spice.corner(corner)
            self.header = spice.header(entry)
            self.cells = spice.netlists()
            self.vdd = float(entry["vdd"])
            self.corner = corner

    store = None

    def run(self, name, deck):
        return spice.run(deck, self.folder / name, self.header, self.cells, self.store)


# ring alone

def ring_frequency(setup, band, vctrl):
    name = f"ring_b{band}_{vctrl:.4f}"
    # 25 ns after start-up hold eight cycles or more of every band that a search for 1 GHz tries, at every corner
    setup.run(name, spice.bench("loop_ring.sp", {"band": band, "vctrl": f"{vctrl:.6f}", "tstep": f"{STEP:g}", "tstop": "30n"}))
    time, value = measure.read_signal(setup.folder / name / "ring.txt")
    keep = time > 5e-9
    return measure.frequency(time[keep], value[keep], setup.vdd / 2, cycles=8)


def ring_duty(setup, band, vctrl):
    name = f"ring_b{band}_{vctrl:.4f}"
    if not (setup.folder / name / "ring.txt").exists():
        ring_frequency(setup, band, vctrl)
    time, value = measure.read_signal(setup.folder / name / "ring.txt")
    keep = time > 5e-9
    return measure.duty(time[keep], value[keep], setup.vdd / 2, cycles=8)


def search_band(setup, target):
    """Binary search on counts of 64 reference cycles, then the nearer of band k and k + 1."""
    count = lambda frequency: math.floor(TARGET_COUNT * frequency / target)
    code, found = 0, {}
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        found[trial] = ring_frequency(setup, trial, setup.vdd / 2)
        if count(found[trial]) <= TARGET_COUNT:
            code = trial
    if code not in found:
        found[code] = ring_frequency(setup, code, setup.vdd / 2)
    if code < 2 ** BITS - 1:
        found[code + 1] = ring_frequency(setup, code + 1, setup.vdd / 2)
        if abs(found[code + 1] - target) < abs(found[code] - target):
            code += 1
    return code, found


def trim(setup, band, n):
    """Pump code from the two trim counts, as the sequencer takes it."""
    low = ring_frequency(setup, band, TRIM_LOW * setup.vdd)
    high = ring_frequency(setup, band, TRIM_HIGH * setup.vdd)
    counts = [math.floor(TRIM_CYCLES * frequency / (n * FREF)) for frequency in (low, high)]
    difference = counts[1] - counts[0]
    if difference <= 0:
        raise measure.MeasureError(f"band {band} does not rise with vctrl: trim counts {counts}")
    code = min(CODE_MAX, max(CODE_MIN, round(TRIM_K / difference)))
    return code, low, high, counts


def lock_voltage(setup, band, target, low, middle, high):
    """vctrl at which the band runs at the target, from a parabola through the three points, refined once,
    and the four points by voltage."""
    points = [(TRIM_LOW * setup.vdd, low), (setup.vdd / 2, middle), (TRIM_HIGH * setup.vdd, high)]
    voltage = _solve(points, target)
    points.append((voltage, ring_frequency(setup, band, voltage)))
    every = sorted(points)
    points.sort(key=lambda point: abs(point[0] - voltage))
    return _solve(sorted(points[:3]), target), every


def _solve(points, target):
    (x0, y0), (x1, y1), (x2, y2) = points
    # newton steps on the interpolating parabola, from the secant
    voltage = x0 + (target - y0) * (x2 - x0) / (y2 - y0)
    for _ in range(20):
        value = (y0 * (voltage - x1) * (voltage - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (voltage - x0) * (voltage - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (voltage - x0) * (voltage - x1) / ((x2 - x0) * (x2 - x1)))
        slope = (y0 * (2 * voltage - x1 - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (2 * voltage - x0 - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (2 * voltage - x0 - x1) / ((x2 - x0) * (x2 - x1)))
        voltage -= (value - target) / slope
    return voltage


# whole loop

STAGES = {
    "pfd": {"cp", "lf", "ring", "div", "pwcl"},
    "cp": {"lf", "ring", "div", "pwcl"},
    "lf": {"ring", "div", "pwcl"},
    "div": {"ring", "pwcl"},
    "ring": {"pwcl"},
    "whole": set(),
    "settle": {"ring", "div", "pwcl"},
}

def one_block(models):
    """True where the ring and the divider are one behavioural block, whose clock stays inside it."""
    return {"ring", "div"} <= set(models)


def assemble(models, ring):
    """The analog top as tenvara_loop, with the named blocks replaced by their behavioural stand-ins."""
    text = (spice.ROOT / "spice/tenvara_analog.spice").read_text()
    text = re.sub(r"\btenvara_analog\b", "tenvara_loop", text)
    if "cp" in models:
        text = re.sub(r"(?m)^(xcp .*) cp$", r"\1 cp_model", text)
    if "lf" in models:
        text = re.sub(r"(?m)^(xlf .*) lf$", r"\1 lf_model", text)
    fitted = "fcentre={frequency:.6e} vcentre={vctrl:.6e} kvco={kvco:.6e} duty={duty:.4f}".format(**ring)
    if one_block(models):
        if "pwcl" not in models:
            raise ValueError("the behavioural ring and divider give no clock, which the PWCL needs")
        text = re.sub(r"(?m)^xring .*\n", "", text)
        text = re.sub(r"(?m)^xdiv .*$", f"xringdiv vdd vss vctrl fdiv ringdiv_model {fitted} ndiv={ring['n']}\n"
                      "rck_vco ck_vco vss 1meg", text)
    elif "ring" in models:
        text = re.sub(r"(?m)^(xring .*) ring$", rf"\1 ring_model {fitted}", text)
    if "pwcl" in models:
        text = re.sub(r"(?m)^x(pre|pwcl|chain|div2|load_buf|mon|w_ctrl|w_ref50|w_load|w_v1|w_v2) .*\n", "", text)
        text = text.replace(".ends tenvara_loop", "rclk_out clk_out vss 1meg\nrload_div2 load_div2 vss 1meg\nrhi pwcl_hi vss 1meg\n"
                                                  "rlo pwcl_lo vss 1meg\n.ends tenvara_loop")
    return text


def includes(models):
    names = ["behavioural"] * bool(models) + ["div"] * ("div" not in models) + ["pwcl_core"] * ("pwcl" not in models)
    return [spice.ROOT / "spice" / f"{name}.spice" for name in names]


def deck_nodes(setup, models, preset):
    top = assemble(models, preset)
    return top, slow_nodes(top, setup.cells + "".join(path.read_text() for path in includes(models)))


class Record:
    """The vectors of a loop run by name: ref, fdiv, clock, load, supply, vctrl, and each saved node by its
    name in the top."""

    FIXED = {"ref": "v(ref_clk)", "fdiv": "v(fdiv)", "clock": "v(xtop.ck_vco)", "load": "v(clk_out)",
             "supply": "i(vsupply)", "vctrl": "v(xtop.vctrl)"}

    def __init__(self, path):
        names, data = measure.read_raw(path)
        columns = {name.lower(): index for index, name in enumerate(names)}
        if "time" not in columns:
            raise measure.MeasureError(f"{path}: no time vector")
        self.path, self.data, self.columns = path, data, columns
        self.time = data[:, columns["time"]]

    def __getitem__(self, name):
        key = self.FIXED.get(name, f"v(xtop.{name})").lower()
        if key not in self.columns:
            raise measure.MeasureError(f"{self.path}: no vector {key}")
        return self.time, self.data[:, self.columns[key]]


def run_loop(setup, name, stage, values, delay, stop, start=None, precharge=True, pump=True, step=STEP):
    """A run of benches/loop.sp on the stage's top. start gives voltages by node; by default the filter starts
    at vctrl. The record holds the fixed vectors and every capacitor node of the top."""
    models = STAGES[stage]
    top, nodes = deck_nodes(setup, models, values)
    if start is None:
        start = {node: values["vctrl"] for node in nodes if node.startswith("xlf.") or node == "cp_out"}
        start["vctrl"] = values["vctrl"]
    start = dict(start)
    if "ring" not in models:
        # the symmetric ring would rest at its metastable point
        start |= {"xring.x1": 0.0, "xring.x2": setup.vdd}
    parameters = {"n": values["n"], "band": values["band"], "icp": values["code"], "delay": f"{delay:.6e}",
                  "tperiod": f"{1 / FREF:.6e}", "tstart": f"{START:.6e}", "pump": int(pump),
                  "precharge": int(precharge), "tstep": f"{step:.4e}", "tstop": f"{stop:.6e}"}
    lines = [f".save v(xtop.{node})" for node in nodes]
    lines += [f".ic v(xtop.{node})={volts:.6f}" for node, volts in start.items()]
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_top.spice").write_text("".join(f".include {path}\n" for path in includes(models)) + top)
    setup.run(name, spice.bench("loop.sp", parameters, lines))
    return Record(folder / "loop.raw")


def preset(setup, n):
    """Band, pump code and vctrl, found as the sequencer would find them, from ring runs at this corner."""
    target = n * FREF
    band, searched = search_band(setup, target)
    code, low, high, counts = trim(setup, band, n)
    middle = searched[band]
    vctrl, points = lock_voltage(setup, band, target, low, middle, high)
    kvco = (high - low) / ((TRIM_HIGH - TRIM_LOW) * setup.vdd)
    curve = model.Band(band, {volts / setup.vdd: frequency for volts, frequency in points}).curve()
    return {"n": n, "band": band, "code": code, "vctrl": vctrl, "frequency": target, "kvco": kvco,
            "kvco_local": float(curve.deriv()(vctrl / setup.vdd) / setup.vdd), "trim_counts": counts,
            "duty": ring_duty(setup, band, vctrl)}


def nominal(n, vdd):
    """The plan's loop parameters at tt, for a behavioural ring."""
    return {"n": n, "band": 16, "code": 29, "vctrl": vdd / 2, "frequency": n * FREF, "kvco": 320e6,
            "kvco_local": 320e6, "trim_counts": [], "duty": 0.5}


def subcircuits(text):
    """{name: (ports, [(instance, nets, cell)])} of a netlist's subcircuits, and the capacitors' nodes of each."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            current = found.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:]], "parts": [], "caps": set()})
        elif first.startswith(".ends"):
            current = None
        elif current is not None and first.startswith("x") and len(words) > 2:
            cell = words[-1].lower()
            if cell == "cap_cmim":
                current["caps"].update(word.lower() for word in words[1:3])
            else:
                current["parts"].append((first, [word.lower() for word in words[1:-1]], cell))
    return found


def slow_nodes(top_text, cells_text, under=("xlf", "xpwcl")):
    """Every node of the named top-level instances that holds a MIM capacitor, by its name in the top."""
    table = subcircuits(cells_text + "\n" + top_text)
    found = set()

    def walk(cell, prefix, nets):
        entry = table.get(cell)
        if entry is None:
            return
        for node in entry["caps"]:
            if node not in ("vss", "vdd", "0"):
                found.add(nets.get(node, prefix + node))
        for instance, wires, child in entry["parts"]:
            if child in table:
                ports = table[child]["ports"]
                walk(child, f"{prefix}{instance}.", dict(zip(ports, (nets.get(w, prefix + w) for w in wires))))

    top = table["tenvara_loop"]
    for instance, wires, child in top["parts"]:
        if instance in under and child in table:
            walk(child, f"{instance}.", dict(zip(table[child]["ports"], wires)))
    return sorted(node for node in found if node not in ("vdd", "vss"))


def first_edges(setup, stage, values, start):
    """fdiv's rising edges and the reference driver's delay, with the pump held off."""
    record = run_loop(setup, f"{stage}_edges", stage, values, delay=0.0, stop=START + 3 / FREF, start=start,
                      precharge=start is None, pump=False)
    # the source starts its rise at its delay, so the driver's delay is the whole time to ref_clk's crossing
    driver = measure.crossings(*record["ref"], setup.vdd / 2, "rise")[0]
    return measure.crossings(*record["fdiv"], setup.vdd / 2, "rise"), driver


def reference_delays(setup, stage, values, errors, start=None):
    """For each phase error, the delay of the reference source that makes ref_clk lead fdiv by that error
    when the pump starts, and the time of that reference edge; one edge run serves every error."""
    edges, driver = first_edges(setup, stage, values, start)
    later = edges[edges > START + 5e-9]
    if not len(later):
        raise measure.MeasureError("fdiv has no rising edge after the pump is enabled")
    return [((later[0] - error - driver) % (1 / FREF), later[0] - error) for error in errors]


def run_stage(setup, stage, values, stop, step=STEP):
    [(delay, aimed)] = reference_delays(setup, stage, values, [PHASE_ERROR])
    record = run_loop(setup, stage, stage, values, delay=delay, stop=stop, step=step)
    verdict = judge(setup, record, values, with_duty=stage == "whole", counted=not one_block(STAGES[stage]))
    verdict["aimed"] = aimed
    verdict["record"] = record
    return verdict


def judge(setup, record, values, with_duty, counted=True):
    """Lock over the last reference cycles. Where the ring and divider are one behavioural block (counted
    False), the clock stays inside it and ring cycles are not counted, since its divider divides by N by
    construction."""
    level = setup.vdd / 2
    verdict = measure.lock_verdict(record["ref"], record["fdiv"], record["clock"] if counted else None, values["n"],
                                   level, load=record["load"] if with_duty else None)
    window = measure.crossings(*record["ref"], level, "rise")[-(CYCLES_JUDGED + 1):]
    verdict["power"] = -measure.average(*record["supply"], window[0], window[-1]) * setup.vdd
    return verdict


def final_voltages(setup, stage, values, record):
    """Every slow node at the end of a run, for a run that starts in lock."""
    _, nodes = deck_nodes(setup, STAGES[stage], values)
    return {node: float(record[node][1][-1]) for node in ["vctrl", *nodes]}


# fitted loop model

def fitted_loop(setup, values):
    """The linear loop of the model at this corner: pump and filter fitted to their own runs, the ring's local
    gain at the lock voltage from the preset's ring runs."""
    from . import model_bench

    charge_log = model_bench.run(setup, "fit_cp_charge", model_bench.deck("fit_cp_charge.sp"), "charge_fit_done")
    model_bench.run(setup, "fit_cp", model_bench.deck("fit_cp.sp"), "cp_fit_done")
    hold = model_bench.FILTER_HOLD_OHM
    model_bench.run(setup, "fit_lf", model_bench.deck("fit_lf.sp", hold=f"{hold:g}"), "lf_fit_done")
    pump = fit.Pump(*fit.pump_currents(setup.folder / "fit_cp"), fit.incremental_current(charge_log))
    filter_values = fit.filter_values(setup.folder / "fit_lf" / "lf_ac.txt", hold)
    return model.Loop(pump(values["code"]), values["kvco_local"], *filter_values, values["n"])


# pwcl preset on the ring

def pwcl_start(corner, frequency, duty, names, path=PWCL_STATES):
    """The PWCL's slow nodes from the duty testbench's settled states at 40 and 60 % input, taken at the
    ring's duty; None where that testbench has no state at this corner and frequency."""
    from .duty import read_presets

    key = f"{corner}-{frequency / 1e6:g}"
    states = read_presets(Path(path))
    if f"{key}-40" not in states or f"{key}-60" not in states:
        return None
    low, high = states[f"{key}-40"], states[f"{key}-60"]
    share = (duty - 0.4) / 0.2
    start = {}
    for name in names:
        stored = name.replace("xpwcl.", "xcore.", 1)
        if stored in low and stored in high:
            start[name] = low[stored] + share * (high[stored] - low[stored])
    return start or None


def is_pwcl_node(node):
    """A slow node of the PWCL, by its name in the top: those the preset carries from piece to piece."""
    return node.startswith("xpwcl.") or node in ("v1", "v2")


def circuit_digest(setup, values):
    """The hash of what the PWCL preset simulates, apart from the corner's models: the loop deck, the top, the
    files it includes and every subcircuit that they reach, comments left out."""
    top, _ = deck_nodes(setup, set(), values)
    texts = [(spice.ROOT / "benches/loop.sp").read_text(), top, *(path.read_text() for path in includes(set()))]
    return spice.digest(json.dumps(spice.circuit_inputs(texts, setup.cells), sort_keys=True).encode())


def stored_state(corner, values, digest, path=LOOP_STATES):
    """(the PWCL's slow nodes at rest on the ring, None) from the stored states, or (None, why not)."""
    if not Path(path).exists():
        return None, f"{Path(path).name} is missing"
    try:
        entry = json.loads(Path(path).read_text())["states"].get(f"{corner}-{values['n']}")
        if entry is None:
            return None, f"no state for {corner} at N = {values['n']}"
        if entry["circuit"] != digest:
            return None, "the stored state was made on another circuit"
        if (entry["band"], entry["code"]) != (values["band"], values["code"]) \
                or abs(entry["vctrl"] - values["vctrl"]) > LOOP_STATE_VCTRL:
            return None, (f"the stored state was made at band {entry['band']}, code {entry['code']}, "
                          f"vctrl {entry['vctrl']:.4f} V")
        nodes = {str(node): float(volts) for node, volts in entry["nodes"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error!r})") from None
    return nodes, "stored state at rest on the ring"


def pwcl_preset(setup, values, pieces=PWCL_PIECES, states=LOOP_STATES, given=None, extrapolate=True,
                z_limit=PWCL_Z_STEP):
    """The ring's clock, with the pump held off and the filter at the preset vctrl, run piece by piece until z
    holds still, from the given state (with the words that say where it came from), else from the stored
    state where it serves; the PWCL's slow nodes at the end, the load duty, the pieces taken and the start.
    Without extrapolate every piece starts from the end of the last."""
    _, nodes = deck_nodes(setup, set(), values)
    filter_nodes = {node: values["vctrl"] for node in nodes if node.startswith("xlf.") or node == "cp_out"}
    filter_nodes["vctrl"] = values["vctrl"]
    pwcl_nodes = [node for node in nodes if is_pwcl_node(node)]
    if given is not None:
        state, why = given
    else:
        state, why = stored_state(setup.corner, values, circuit_digest(setup, values), states)
    if state is not None and set(state) != set(pwcl_nodes):
        state, why = None, f"{why}, which holds other nodes"
    start = why
    if state is None:
        state = pwcl_start(setup.corner, values["frequency"], values["duty"], pwcl_nodes)
        start = f"{'duty testbench states at 40 and 60 % input' if state else 'precharge'} ({why})"
    level = setup.vdd / 2
    last, ratio = None, None
    for piece in range(1, pieces + 1):
        precharge = state is None
        record = run_loop(setup, f"pwcl_{piece}", "whole", values, delay=0.0, stop=PWCL_PIECE,
                          start=filter_nodes | (state or {}), precharge=precharge, pump=False)
        duty = measure.duty(*record["load"], level, PWCL_DUTY_CYCLES)
        end = {node: float(record[node][1][-1]) for node in pwcl_nodes}
        step = {node: end[node] - record[node][1][0] for node in pwcl_nodes}
        z_step = step["xpwcl.xamp.z"]
        # a piece from precharge does not count, because its z starts at vref
        if not precharge and abs(z_step) <= z_limit:
            return end, {"duty": duty, "pieces": piece, "z_step": z_step, "settled": True, "start": start}

        # one slow pole sets the pace, so two plain pieces in a row give its ratio, and every later piece
        # starts at the limit of the geometric series that the last step gives. the ratio is kept once found,
        # because the small steps near rest read it badly. the first piece from a stored state is left out,
        # because z waits about 20 ns before it moves.
        if not extrapolate:
            state = end
            continue
        if ratio is None and last:
            found = z_step / last["xpwcl.xamp.z"]
            ratio = found if 0 < found < PWCL_RATIO else None
        if ratio is not None:
            state = {node: end[node] + step[node] * ratio / (1 - ratio) for node in pwcl_nodes}
        else:
            state, last = end, (step if piece > 1 and not precharge else None)
    return end, {"duty": duty, "pieces": pieces, "z_step": z_step, "settled": False, "start": start}


# ten cycles on transistors

def run_ten(setup, values, start_voltages, name, delay, aimed):
    """Ten reference cycles on transistors alone, started in lock with the reference moved by a step."""
    stop = START + (TEN_CYCLES + 1.5) / FREF
    record = run_loop(setup, name, "whole", values, delay=delay, stop=stop, start=start_voltages, precharge=False)
    return judge_ten(record, values, aimed, setup.vdd, name)


def judge_ten(record, values, aimed, vdd, name):
    ref, fdiv, clock, load, supply = (record[signal] for signal in ("ref", "fdiv", "clock", "load", "supply"))
    level = vdd / 2
    ref_edges = measure.crossings(*ref, level, "rise")
    # a reference edge between the pump's enable and the aimed one is not counted
    ref_edges = ref_edges[ref_edges > aimed - 0.5 / FREF]
    if len(ref_edges) < TEN_CYCLES + 1:
        raise measure.MeasureError(f"{name}: the run holds {len(ref_edges) - 1} reference cycles")
    window = ref_edges[:TEN_CYCLES + 1]
    clock_edges = measure.crossings(*clock, level, "rise")
    counts = measure.cycle_counts(clock_edges, window + measure.midway_shift(clock_edges, window[0]))
    offsets = measure.cycle_offsets(window, measure.crossings(*fdiv, level, "rise"), TEN_CYCLES)
    start, series = measure.duty_series(*load, level)
    within = (start >= window[0]) & (start < window[-1])
    change = lambda signal: float(np.interp(window[-1], *signal) - np.interp(window[0], *signal))
    # v1 and v2 ripple by millivolts at fout and fout / 2, so the PWCL's drift compares means over the first
    # and the last reference cycle
    load_edges = measure.crossings(*load, level, "rise")
    load_edges = load_edges[(load_edges >= window[0]) & (load_edges <= window[-1])]
    part = values["n"]
    drift = lambda signal: measure.window_drift(*signal, load_edges, len(load_edges) - 1, part)[0]
    return {
        "count_errors": int(np.sum(counts != values["n"])),
        "offsets": offsets,
        # vctrl jumps by Icp R during every pump pulse, so the pump's sign is read on the integrating capacitor
        "integral_rise": change(record[INTEGRATOR]),
        "duty": float(np.mean(series[within])),
        "power": -measure.average(*supply, window[0], window[-1]) * vdd,
        "drift": {label: drift(record[label]) for label in ("xpwcl.xamp.z", "v1", "v2")},
    }


def step_comparison(loop, frequency, ahead, behind):
    """Drifts and step error of the two ten-cycle runs against the model from the same starts.

    The difference of the two runs removes whatever the testbench adds to both, such as a ring that starts
    slightly off lock, so the model is held to the half difference."""
    cycles = len(ahead)
    predicted = [model.phase_step(loop, frequency, float(run[0]), cycles) for run in (ahead, behind)]
    drift = lambda series: float(series[-1] - series[0])
    measured_drift = drift(ahead) - drift(behind)
    predicted_drift = drift(predicted[0]) - drift(predicted[1])
    return {
        "measured_drift": measured_drift,
        "predicted_drift": predicted_drift,
        "drift_error": measure.drift_error(measured_drift, predicted_drift),
        "step_error": measure.step_error((ahead - behind) / 2, (predicted[0] - predicted[1]) / 2),
        "ahead_error": measure.step_error(ahead, predicted[0]),
        "behind_error": measure.step_error(behind, predicted[1]),
        "predicted": dict(zip(("ahead", "behind"), predicted)),
    }


def whole_comparison(record, values, loop, aimed, level):
    """The model from the whole run's first offset against the whole run's offsets, every reference cycle."""
    ref_edges = measure.crossings(*record["ref"], level, "rise")
    ref_edges = ref_edges[(ref_edges > aimed - 0.5 / FREF) & (ref_edges < record.time[-1] - 0.5 / FREF)]
    offsets = measure.cycle_offsets(ref_edges, measure.crossings(*record["fdiv"], level, "rise"), len(ref_edges))
    predicted = model.phase_step(loop, values["frequency"], float(offsets[0]), len(offsets))
    return measure.step_error(offsets, predicted), offsets, predicted


def split(setup, values, stop, jobs=2):
    """The settling run and the PWCL preset side by side, the model's fitting runs after the shorter, then the
    two ten-cycle runs side by side."""
    with ThreadPoolExecutor(jobs) as pool:
        settling = pool.submit(run_stage, setup, "settle", values, stop, SETTLE_STEP)
        presetting = pool.submit(pwcl_preset, setup, values)
        fitting = pool.submit(fitted_loop, setup, values)
        settle = settling.result()
        start, pwcl = presetting.result()
        loop = fitting.result()
    start |= final_voltages(setup, "settle", values, settle["record"])
    leads = {"ahead": TEN_LEAD, "behind": -TEN_LEAD}
    delays = reference_delays(setup, "whole", values, list(leads.values()), start)
    with ThreadPoolExecutor(jobs) as pool:
        started = {name: pool.submit(run_ten, setup, values, start, f"ten_{name}", *delay)
                   for name, delay in zip(leads, delays)}
        runs = {name: job.result() for name, job in started.items()}
    comparison = step_comparison(loop, values["frequency"], runs["ahead"]["offsets"], runs["behind"]["offsets"])
    return settle, pwcl, runs, comparison, loop


def report_split(settle, pwcl, runs, comparison, loop):
    print(f"model: icp {loop.icp_a * 1e6:.2f} uA, local ring gain {loop.kvco_hz_per_v / 1e6:.1f} MHz/V, "
          f"R {loop.r_ohm / 1e3:.3f} kohm, C1 {loop.c1_f * 1e12:.2f} pF, C2 {loop.c2_f * 1e12:.3f} pF")
    print(f"settle_phase_error_ps = {settle['mean_offset'] * 1e12:.2f}")
    print(f"settle_edge_spread_ps = {settle['worst_deviation'] * 1e12:.2f}")
    if settle["count_errors"] is None:
        print("settle run: ring cycles not counted, the behavioural block divides by N by construction")
    else:
        print(f"settle_count_errors = {settle['count_errors']}")
    print(f"pwcl preset started from the {pwcl['start']}")
    print(f"pwcl_preset_duty_pct = {pwcl['duty'] * 100:.3f}")
    print(f"pwcl_preset_pieces = {pwcl['pieces']}")
    print(f"pwcl_preset_z_step_mv = {pwcl['z_step'] * 1e3:.4f}")
    for name, run in runs.items():
        print(f"ten-cycle run {name}, fdiv offset by cycle (ps): " + " ".join(f"{value * 1e12:.2f}" for value in run["offsets"]))
        print(f"model from the same start, fdiv offset by cycle (ps): "
              + " ".join(f"{value * 1e12:.2f}" for value in comparison["predicted"][name]))
        print(f"ten_{name}_count_errors = {run['count_errors']}")
        print(f"ten_{name}_c1_change_uv = {run['integral_rise'] * 1e6:.2f}")
        print(f"ten_{name}_duty_pct = {run['duty'] * 100:.3f}")
        for label, short in (("xpwcl.xamp.z", "z"), ("v1", "v1"), ("v2", "v2")):
            print(f"ten_{name}_{short}_drift_mv = {run['drift'][label] * 1e3:.4f}")
    print(f"ten_drift_measured_ps = {comparison['measured_drift'] * 1e12:.2f}")
    print(f"ten_drift_predicted_ps = {comparison['predicted_drift'] * 1e12:.2f}")
    print(f"ten_drift_error_pct = {comparison['drift_error'] * 100:.2f}")
    print(f"step_err_ahead_pct = {comparison['ahead_error'] * 100:.2f}")
    print(f"step_err_behind_pct = {comparison['behind_error'] * 100:.2f}")
    print(f"step_err_pct = {comparison['step_error'] * 100:.2f}")
    ahead, behind = runs["ahead"], runs["behind"]
    duties = [run["duty"] for run in runs.values()]
    print(f"duty_pct = {max(duties, key=lambda duty: abs(duty - 0.5)) * 100:.3f}")
    print(f"ten_duty_change_pct = {max((duty - pwcl['duty'] for duty in duties), key=abs) * 100:.3f}")
    print(f"power_mw = {ahead['power'] * 1e3:.3f}")
    locked = (settle["locked"] and pwcl["settled"]
              and all(run["count_errors"] == 0 and 0.48 <= run["duty"] <= 0.52 for run in runs.values())
              and ahead["integral_rise"] > 0 > behind["integral_rise"]
              and abs(comparison["drift_error"]) <= DRIFT_TOLERANCE)
    print(f"locked = {int(locked)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--n", type=int, default=int(float(os.environ.get("SIGNOFF_N", 16))))
    parser.add_argument("--form", choices=["whole", "split", "stage"], default="whole",
                        help="whole: one transistor run; split: fitted settling run, then ten cycles on transistors")
    parser.add_argument("--stage", choices=list(STAGES), default="whole", help="with --form stage, the swap stage to run")
    parser.add_argument("--nominal", action="store_true",
                        help="preset from the plan's loop parameters, for stages whose ring is behavioural")
    parser.add_argument("--stop", type=float, default=3.2e-6, help="simulated time of a settling run, s")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once in the split form")
    args = parser.parse_args(argv)
    if args.nominal and (args.form != "stage" or "ring" not in STAGES[args.stage]):
        parser.error("--nominal serves only stages with a behavioural ring")

    try:
        setup = Setup(args.corner, args.out)
        values = nominal(args.n, setup.vdd) if args.nominal else preset(setup, args.n)
        print(f"band = {values['band']}")
        print(f"icp_code = {values['code']}")
        print(f"vctrl_preset = {values['vctrl']:.4f}")
        print(f"kvco_mhz_per_v = {values['kvco'] / 1e6:.2f}")
        if args.form == "split":
            report_split(*split(setup, values, args.stop, args.jobs))
            return 0
        verdict = run_stage(setup, args.stage if args.form == "stage" else "whole", values, args.stop)
        if args.form == "whole":
            error, _, _ = whole_comparison(verdict["record"], values, fitted_loop(setup, values), verdict["aimed"],
                                           setup.vdd / 2)
    except (measure.MeasureError, spice.SimulationError, fit.FitError, model.ModelError) as error:
        print(f"error: {error}")
        return 1
    print(f"phase_error_ps = {verdict['mean_offset'] * 1e12:.2f}")
    print(f"edge_spread_ps = {verdict['worst_deviation'] * 1e12:.2f}")
    if verdict["count_errors"] is None:
        print("ring cycles not counted, the behavioural block divides by N by construction")
    else:
        print(f"count_errors = {verdict['count_errors']}")
    if verdict["duty"] is not None:
        print(f"duty_pct = {verdict['duty'] * 100:.3f}")
    print(f"power_mw = {verdict['power'] * 1e3:.3f}")
    if args.form == "whole":
        print(f"step_err_pct = {error * 100:.2f}")
    print(f"locked = {int(verdict['locked'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
