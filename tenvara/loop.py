"""The whole loop on transistors, started from presets that block runs at the same corner give."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice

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
PWCL_SETTLE = 2.0e-6
INTEGRATOR = "xlf.c1"
CYCLES_JUDGED = 64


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

    def run(self, name, deck):
        return spice.run(deck, self.folder / name, self.header, self.cells)


def bus(prefix, code, count):
    return [(f"{prefix}{bit}", code >> bit & 1) for bit in reversed(range(count))]


def sources(pairs):
    return "\n".join(f"v{name} {name} 0 {{vdd * {level}}}" for name, level in pairs)


# ring alone

RING_DECK = """ring at band {band}, vctrl {vctrl:.4f} V
vsupply vdd 0 {{vdd}}
vvss vss 0 0
ven en 0 {{vdd}}
xbias vdd vss en i_cp i_ring i_cs i_pcp i_amp bias
rcp i_cp vss 10k
rcs i_cs vss 10k
rpcp i_pcp vss 10k
ramp i_amp vss 10k
vctl ctl 0 {vctrl}
rctl ctl vctrl 1k
{bands}
xring vdd vss vctrl band4 band3 band2 band1 band0 i_ring ck_vco ring
xload_wire ck_vco vss cparasitic c=30f
xload_div dummy ck_vco vdd vss sg13g2_inv_2
xload_pwcl dummy2 ck_vco vdd vss sg13g2_inv_2
* the symmetric ring would rest at its metastable point
.ic v(xring.x1)=0 v(xring.x2)={{vdd}}
.tran 5p {stop}
.control
run
wrdata ring.txt v(ck_vco)
.endc
.end
"""


def ring_frequency(setup, band, vctrl):
    name = f"ring_b{band}_{vctrl:.4f}"
    # 25 ns after start-up hold eight cycles or more of every band that a search for 1 GHz tries, at every corner
    deck = RING_DECK.format(band=band, vctrl=vctrl, stop="30n", bands=sources(bus("band", band, BITS)))
    setup.run(name, deck)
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
    """vctrl at which the band runs at the target, from a parabola through the three points, refined once."""
    points = [(TRIM_LOW * setup.vdd, low), (setup.vdd / 2, middle), (TRIM_HIGH * setup.vdd, high)]
    voltage = _solve(points, target)
    points.append((voltage, ring_frequency(setup, band, voltage)))
    points.sort(key=lambda point: abs(point[0] - voltage))
    return _solve(sorted(points[:3]), target)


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

LOOP_DECK = """tenvara loop, N = {n}, {stage}
{includes}
{top}
vsupply vdd 0 {{vdd}}
vvss vss 0 0

* reference through a driver of its own supply
vref_supply vdd_ref 0 {{vdd}}
vref_source ref_source 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {half:.6e} {period:.6e})
xref_a ref_b ref_source vdd_ref 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd_ref 0 sg13g2_inv_4

* controls
vbias_en bias_en 0 {{vdd}}
{pump_enable}
{pwcl_enable}
{controls}
xtop vdd vss ref_clk clk_out fdiv n4 n3 n2 n1 n0 band4 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en pwcl_hi pwcl_lo tenvara_loop

* the ASIC's clock net and the flag inputs of the logic
cload clk_out 0 2p
xflag_hi flag_hi_b pwcl_hi vdd_ref 0 sg13g2_inv_1
xflag_lo flag_lo_b pwcl_lo vdd_ref 0 sg13g2_inv_1
xfdiv_load fdiv_b fdiv vdd_ref 0 sg13g2_inv_1

.ic {ic}
.tran {step} {stop:.6e} 0 {step}
.control
run
wrdata loop.txt v(ref_clk) v(fdiv) v(xtop.ck_vco) v(clk_out) i(vsupply) {probes}
.endc
.end
"""


def assemble(models, ring):
    """The analog top as tenvara_loop, with the named blocks replaced by their behavioural stand-ins."""
    text = (spice.ROOT / "spice/tenvara_analog.spice").read_text()
    text = re.sub(r"\btenvara_analog\b", "tenvara_loop", text)
    if "cp" in models:
        text = re.sub(r"(?m)^(xcp .*) cp$", r"\1 cp_model", text)
    if "lf" in models:
        text = re.sub(r"(?m)^(xlf .*) lf$", r"\1 lf_model", text)
    fitted = "fcentre={frequency:.6e} vcentre={vctrl:.6e} kvco={kvco:.6e} duty={duty:.4f}".format(**ring)
    if "ring" in models and "div" in models:
        text = re.sub(r"(?m)^xring .*\n", "", text)
        text = re.sub(r"(?m)^xdiv .*$", f"xringdiv vdd vss vctrl ck_vco fdiv ringdiv_model {fitted} ndiv={ring['n']}", text)
    elif "ring" in models:
        text = re.sub(r"(?m)^(xring .*) ring$", rf"\1 ring_model {fitted}", text)
    if "pwcl" in models:
        text = re.sub(r"(?m)^x(pre|pwcl|chain|div2|mon|w_ctrl|w_ref50|w_v1|w_v2) .*\n", "", text)
        text = text.replace(".ends tenvara_loop", "rclk_out clk_out vss 1meg\nrhi pwcl_hi vss 1meg\nrlo pwcl_lo vss 1meg\n.ends tenvara_loop")
    return text


def includes(models):
    names = ["behavioural"] * bool(models) + ["div"] * ("div" not in models) + ["pwcl_core"] * ("pwcl" not in models)
    return [spice.ROOT / "spice" / f"{name}.spice" for name in names]


def deck_nodes(setup, models, preset):
    top = assemble(models, preset)
    return top, slow_nodes(top, setup.cells + "".join(path.read_text() for path in includes(models)))


def loop_deck(setup, stage, preset, delay, stop, step="20p", start=None, precharge=True, pump=True):
    """The closed-loop deck. start gives voltages by node; by default the filter starts at vctrl."""
    models = STAGES[stage]
    top, nodes = deck_nodes(setup, models, preset)
    if start is None:
        start = {node: preset["vctrl"] for node in nodes if node.startswith("xlf.") or node == "cp_out"}
        start["vctrl"] = preset["vctrl"]
    start = dict(start)
    if "ring" not in models:
        # the symmetric ring would rest at its metastable point
        start |= {"xring.x1": 0.0, "xring.x2": setup.vdd}
    # the set nodes are dynamic, so the operating point leaves them near mid-supply. at fs one resolved to a
    # pending dn, and the pump saw fdiv a whole cycle early. they start cleared, as after a reset.
    start |= {"xpfd.set_up": setup.vdd, "xpfd.set_dn": setup.vdd}
    controls = bus("n", preset["n"], BITS) + bus("band", preset["band"], BITS) + bus("icp", preset["code"], 6)
    controls += [("vc_sel1", 0), ("vc_sel0", 0)]
    period = 1 / FREF
    return LOOP_DECK.format(
        n=preset["n"], stage=stage, includes="\n".join(f".include {path}" for path in includes(models)), top=top,
        delay=delay, half=period / 2 - 50e-12, period=period,
        pump_enable=f"vcp_en cp_en 0 pwl(0 0 {START:.6e} 0 {START + 50e-12:.6e} {{vdd}})" if pump else "vcp_en cp_en 0 0",
        controls=sources(controls), ic=" ".join(f"v(xtop.{node})={volts:.6f}" for node, volts in start.items()),
        stop=stop, step=step, probes=" ".join(f"v(xtop.{node})" for node in ["vctrl", *nodes]),
        pwcl_enable=f"vpwcl_en pwcl_en 0 pwl(0 0 {START:.6e} 0 {START + 50e-12:.6e} {{vdd}})" if precharge
        # a run started from the pwcl's settled voltages must not precharge them away
        else "vpwcl_en pwcl_en 0 {vdd}")


def preset(setup, n):
    """Band, pump code and vctrl, found as the sequencer would find them, from ring runs at this corner."""
    target = n * FREF
    band, searched = search_band(setup, target)
    code, low, high, counts = trim(setup, band, n)
    middle = searched[band]
    vctrl = lock_voltage(setup, band, target, low, middle, high)
    kvco = (high - low) / ((TRIM_HIGH - TRIM_LOW) * setup.vdd)
    return {"n": n, "band": band, "code": code, "vctrl": vctrl, "frequency": target, "kvco": kvco,
            "trim_counts": counts, "duty": ring_duty(setup, band, vctrl)}


def nominal(n, vdd):
    """The plan's loop parameters at tt, for a behavioural ring."""
    return {"n": n, "band": 16, "code": 29, "vctrl": vdd / 2, "frequency": n * FREF, "kvco": 320e6,
            "trim_counts": [], "duty": 0.5}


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
    name = f"{stage}_edges"
    setup.run(name, loop_deck(setup, stage, values, delay=0.0, stop=START + 3 / FREF, start=start, precharge=start is None,
                              pump=False))
    time, vectors = measure.read_wrdata(setup.folder / name / "loop.txt")
    # the source starts its rise at its delay, so the driver's delay is the whole time to ref_clk's crossing
    driver = measure.crossings(time, vectors[0], setup.vdd / 2, "rise")[0]
    return measure.crossings(time, vectors[1], setup.vdd / 2, "rise"), driver


def reference_delay(setup, stage, values, error, start=None):
    """Delay of the reference source that makes ref_clk lead fdiv by error when the pump starts, and the time
    of that reference edge."""
    edges, driver = first_edges(setup, stage, values, start)
    later = edges[edges > START + 5e-9]
    if not len(later):
        raise measure.MeasureError("fdiv has no rising edge after the pump is enabled")
    return (later[0] - error - driver) % (1 / FREF), later[0] - error


def run_stage(setup, stage, values, stop):
    delay, _ = reference_delay(setup, stage, values, PHASE_ERROR)
    setup.run(stage, loop_deck(setup, stage, values, delay=delay, stop=stop))
    return judge(setup, stage, values, with_duty=stage == "whole")


def final_voltages(setup, stage, values):
    """Every slow node at the end of a run, for a run that starts in lock."""
    _, nodes = deck_nodes(setup, STAGES[stage], values)
    time, vectors = measure.read_wrdata(setup.folder / stage / "loop.txt")
    return {node: float(vector[-1]) for node, vector in zip(["vctrl", *nodes], vectors[5:])}


PWCL_DECK = """pwcl preset at {frequency:.4e} Hz, input duty {duty:.4f}
.include $ROOT/spice/pwcl_core.spice
vsupply vdd 0 {{vdd}}
vvss vss 0 0
vbias_en bias_en 0 {{vdd}}

* ring-like clock at the ring's own duty, through a copy of its output buffer
vsource source 0 pulse(0 {{vdd}} 0 40p 40p {high:.6e} {period:.6e})
xsource_n buffer source vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xsource_p buffer source vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xck_n ck_vco buffer vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xck_p ck_vco buffer vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

xbias vdd vss bias_en i_cp i_ring i_cs i_pcp i_amp bias
xload_cp i_cp i_cp vss vss sg13_lv_nmos w=5u l=1u ng=5
xload_ring i_ring i_ring vss vss sg13_lv_nmos w=4u l=1u ng=2

* reference for the monitor
vref_source ref_source 0 pulse(0 {{vdd}} 3n 50p 50p 7.95n 16n)
xref_a ref_b ref_source vdd vss sg13g2_inv_2
xref_b ref_clk ref_b vdd vss sg13g2_inv_4

vpre pre 0 pwl(0 {{vdd}} 20n {{vdd}} 20.05n 0)
xpwcl vdd vss ck_vco ctrl_out clk_out ref50 bias_en pre i_cs i_pcp i_amp v1 v2 pwcl_core
xchain vdd vss ctrl_out clk_out chain
cload clk_out 0 2p
xdiv2 vdd vss clk_out ref50 div2
xmon vdd vss ref_clk v1 v2 pwcl_hi pwcl_lo mon

.ic v(v1)={{vdd / 2}} v(v2)={{vdd / 2}}
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata pwcl.txt v(clk_out) {probes}
.endc
.end
"""


def pwcl_preset(setup, values):
    """The PWCL's slow nodes after it has settled on a clock at the ring's frequency and duty."""
    period = 1 / values["frequency"]
    top, nodes = deck_nodes(setup, set(), values)
    nodes = [node for node in nodes if node.startswith("xpwcl.") or node in ("v1", "v2")]
    deck = PWCL_DECK.format(frequency=values["frequency"], duty=values["duty"], high=values["duty"] * period - 40e-12,
                            period=period, step=period / 50, stop=PWCL_SETTLE, probes=" ".join(f"v({node})" for node in nodes))
    setup.run("pwcl", deck)
    time, vectors = measure.read_wrdata(setup.folder / "pwcl" / "pwcl.txt")
    start, series = measure.duty_series(time, vectors[0], setup.vdd / 2)
    return {node: float(vector[-1]) for node, vector in zip(nodes, vectors[1:])}, float(np.mean(series[-50:]))


def run_ten(setup, values, start_voltages):
    """Ten reference cycles on transistors alone, started in lock with the reference a little ahead."""
    stop = START + (TEN_CYCLES + 1.5) / FREF
    delay, aimed = reference_delay(setup, "whole", values, TEN_LEAD, start_voltages)
    setup.run("ten", loop_deck(setup, "whole", values, delay=delay, stop=stop, start=start_voltages, precharge=False))
    cache = {}
    path = setup.folder / "ten" / "loop.txt"
    ref, fdiv, clock, load, supply, vctrl = (measure.read_signal(f"{path}:{index}", cache) for index in range(1, 7))
    _, nodes = deck_nodes(setup, STAGES["whole"], values)
    integral = measure.read_signal(f"{path}:{7 + nodes.index(INTEGRATOR)}", cache)
    level = setup.vdd / 2
    ref_edges = measure.crossings(*ref, level, "rise")
    # a reference edge between the pump's enable and the aimed one is not counted
    ref_edges = ref_edges[ref_edges > aimed - 0.5 / FREF]
    if len(ref_edges) < TEN_CYCLES + 1:
        raise measure.MeasureError(f"the ten-cycle run holds {len(ref_edges) - 1} reference cycles")
    window = ref_edges[:TEN_CYCLES + 1]
    clock_edges = measure.crossings(*clock, level, "rise")
    counts = measure.cycle_counts(clock_edges, window + measure.midway_shift(clock_edges, window[0]))
    _, offsets, nearest = measure.edge_offsets(window, measure.crossings(*fdiv, level, "rise"))
    first, last = offsets[nearest == 0], offsets[nearest == TEN_CYCLES - 1]
    if not len(first) or not len(last):
        raise measure.MeasureError("fdiv has no edge near the first or the tenth reference edge")
    start, series = measure.duty_series(*load, level)
    within = (start >= window[0]) & (start < window[-1])
    # vctrl jumps by Icp R during every pump pulse, so the sign is read on the integrating capacitor
    rise = float(np.interp(window[-1], *integral) - np.interp(window[0], *integral))
    return {
        "count_errors": int(np.sum(counts != values["n"])),
        "first_offset": float(first[0]),
        "last_offset": float(last[0]),
        "integral_rise": rise,
        # the reference leads, so the pump must charge the filter; ten cycles are too few for the phase to follow
        "right_sign": bool(rise > 0),
        "duty": float(np.mean(series[within])),
        "power": -measure.average(*supply, window[0], window[-1]) * setup.vdd,
    }


def judge(setup, stage, values, with_duty):
    cache = {}
    path = setup.folder / stage / "loop.txt"
    ref, fdiv, clock, load, supply = (measure.read_signal(f"{path}:{index}", cache) for index in range(1, 6))
    verdict = measure.lock_verdict(ref, fdiv, clock, values["n"], setup.vdd / 2, load=load if with_duty else None)
    window = measure.crossings(*ref, setup.vdd / 2, "rise")[-(CYCLES_JUDGED + 1):]
    current = measure.average(*supply, window[0], window[-1])
    verdict["power"] = -current * setup.vdd
    return verdict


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
            # the settling run and the PWCL preset share no node, so they run side by side
            with ThreadPoolExecutor(2) as pool:
                settling = pool.submit(run_stage, setup, "settle", values, args.stop)
                presetting = pool.submit(pwcl_preset, setup, values)
            settle = settling.result()
            start, pwcl_duty = presetting.result()
            start |= final_voltages(setup, "settle", values)
            ten = run_ten(setup, values, start)
        else:
            verdict = run_stage(setup, args.stage if args.form == "stage" else "whole", values, args.stop)
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"error: {error}")
        return 1
    if args.form == "split":
        print(f"settle_phase_error_ps = {settle['mean_offset'] * 1e12:.2f}")
        print(f"settle_edge_spread_ps = {settle['worst_deviation'] * 1e12:.2f}")
        print(f"settle_count_errors = {settle['count_errors']}")
        print(f"pwcl_preset_duty_pct = {pwcl_duty * 100:.3f}")
        print(f"ten_count_errors = {ten['count_errors']}")
        print(f"ten_first_offset_ps = {ten['first_offset'] * 1e12:.2f}")
        print(f"ten_last_offset_ps = {ten['last_offset'] * 1e12:.2f}")
        print(f"ten_c1_rise_uv = {ten['integral_rise'] * 1e6:.2f}")
        print(f"duty_pct = {ten['duty'] * 100:.3f}")
        print(f"power_mw = {ten['power'] * 1e3:.3f}")
        locked = settle["locked"] and ten["count_errors"] == 0 and ten["right_sign"] and 0.48 <= ten["duty"] <= 0.52
        print(f"locked = {int(locked)}")
        return 0
    print(f"phase_error_ps = {verdict['mean_offset'] * 1e12:.2f}")
    print(f"edge_spread_ps = {verdict['worst_deviation'] * 1e12:.2f}")
    print(f"count_errors = {verdict['count_errors']}")
    if verdict["duty"] is not None:
        print(f"duty_pct = {verdict['duty'] * 100:.3f}")
    print(f"power_mw = {verdict['power'] * 1e3:.3f}")
    print(f"locked = {int(verdict['locked'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
