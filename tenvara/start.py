"""Start-up of the PWCL with z at a rail, from benches/pwcl_start.sp (a cold start and a re-enable), and its
recovery from a stopped load clock, from benches/pwcl_recover.sp."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tenvara import measure, spice

DECK = spice.ROOT / "benches/pwcl_start.sp"
RECOVER_DECK = spice.ROOT / "benches/pwcl_recover.sp"
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "mon", "bias"]
CYCLES = 50
PART = 8

# each rail of z is started with the input duty that a split steered by it works against: z at vss pulls the
# load duty up, which stops a 60 % input first, and z at vdd stops a 40 % input first
CASES = {"cold": ("reenable=0", "z0=0", 60), "reenable": ("reenable=1", "z0={vdd}", 40)}

DUTY_LOW, DUTY_HIGH = 48.0, 52.0
SETTLE_BAND = 0.01
DRIFT_MV = 0.5

# the gain stage at the rail that stops the load clock at 1 GHz for each input, with the controller's pulse on
# pwcl_en (recover) or without it (hold). The operating point stops div2 with ref50 at the level of the stopped
# load clock; the flip cases start its latch node q low, so ref50 stops at the other level.
RECOVER_CASES = {"recover_up": (40, 1, 1, None), "recover_down": (60, -1, 1, None),
                 "hold_up": (40, 1, 0, None), "hold_down": (60, -1, 0, None),
                 "hold_up_flip": (40, 1, 0, 0), "hold_down_flip": (60, -1, 0, 0)}
REF_PERIOD = 16e-9
PULSE_CYCLES = 64
HOLD_CYCLES = 32
RECOVER_AT = 3e-6
RECOVER_LOW, RECOVER_HIGH = 49.0, 51.0


def deck(path, words):
    return spice.bench(path.name, dict(word.split("=", 1) for word in words))


def run(case, corner, fclk, folder):
    entry = spice.corner(corner)
    *words, din = CASES[case]
    words += [f"fclk_mhz={fclk:g}", f"din_pct={din:g}"]
    spice.run(deck(DECK, words), folder, spice.header(entry), spice.netlists(CELLS))

    level = entry["vdd"] / 2
    period = 1e-6 / fclk
    time, (clock, _) = measure.read_wrdata(folder / "pwcl_start_wave.txt")
    state_time, (z, vref, _, pwcl_en, _) = measure.read_wrdata(folder / "pwcl_start_state.txt")
    releases = measure.crossings(state_time, pwcl_en, level, "rise")
    if len(releases) != 1:
        raise measure.MeasureError(f"pwcl_en rose {len(releases)} times, once expected")
    release = float(releases[0])

    start, series = measure.duty_series(time, clock, level)
    duty = measure.duty(time, clock, level, CYCLES)
    after = start >= release
    settled = measure.settle_time(start[after], series[after], duty, SETTLE_BAND) if after.any() else None
    edges = measure.crossings(time, clock, level, "rise")
    z_at_release = float(measure.average(state_time, z - vref, release - period, release))
    return {"missing_cycles": measure.missing_cycles(time, clock, level, period, release),
            "z_release_mv": 1e3 * z_at_release,
            "duty_pct": 100 * duty,
            "settle_us": (settled - release) * 1e6 if settled is not None else math.inf,
            "z_drift_mv": 1e3 * measure.window_drift(state_time, z, edges, CYCLES, PART)[0]}


def recover(case, corner, fclk, folder):
    entry = spice.corner(corner)
    din, side, pulse, div2_q = RECOVER_CASES[case]
    words = [f"fclk_mhz={fclk:g}", f"din_pct={din:g}", f"side={side:d}", f"pulse={pulse:d}"]
    if div2_q is not None:
        words.append(f"div2_q={div2_q:d}")
    if not pulse:
        words.append(f"tstop={HOLD_CYCLES * REF_PERIOD:g}")
    spice.run(deck(RECOVER_DECK, words), folder, spice.header(entry), spice.netlists(CELLS))

    level = entry["vdd"] / 2
    time, (clock, _, load_div2) = measure.read_wrdata(folder / "pwcl_recover_wave.txt")
    state_time, (z, vref, vc, pwcl_en, _, _) = measure.read_wrdata(folder / "pwcl_recover_state.txt")
    return recover_figures(time, clock, load_div2, state_time, z - vref, vc - vref, pwcl_en, level,
                           1e-6 / fclk, pulse)


def recover_figures(time, clock, load_div2, state_time, z_split, vc_split, pwcl_en, level, period, pulse):
    """Figures of a recovery run: the load edges while stopped, the integrator's travel, and with the pulse the
    reference cycles from its start until the load clock runs again and the duty at RECOVER_AT."""
    falls = measure.crossings(state_time, pwcl_en, level, "fall")
    rises = measure.crossings(state_time, pwcl_en, level, "rise")
    if pulse:
        if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
            raise measure.MeasureError(f"pwcl_en fell {len(falls)} and rose {len(rises)} times, one pulse expected")
        width = (rises[0] - falls[0]) / REF_PERIOD
        if abs(width - PULSE_CYCLES) > 0.1:
            raise measure.MeasureError(f"the pulse on pwcl_en is {width:.3f} reference cycles, {PULSE_CYCLES} expected")
        stopped_until = float(falls[0])
    else:
        if len(falls) or len(rises) or pwcl_en[0] < level:
            raise measure.MeasureError("pwcl_en moved or is low in a run without the pulse")
        stopped_until = float(time[-1])

    def stopped_edges(value):
        edges = measure.crossings(time, value, level, "rise")
        return int(np.count_nonzero((edges >= REF_PERIOD) & (edges < stopped_until)))

    figures = {"load_edges_stopped": stopped_edges(clock),
               "load_div2_edges_stopped": stopped_edges(load_div2),
               "z_start_mv": 1e3 * float(z_split[0]),
               "z_stopped_mv": 1e3 * float(np.interp(stopped_until, state_time, z_split)),
               "vc_stopped_mv": 1e3 * float(np.interp(stopped_until, state_time, vc_split))}
    if not pulse:
        edges = measure.crossings(time, clock, level, "rise")
        edges = edges[edges >= REF_PERIOD]
        figures["first_edge_ns"] = edges[0] * 1e9 if len(edges) else math.inf
        return figures

    back = measure.clock_back(time, clock, level, period, stopped_until)
    figures["back_ref_cycles"] = math.ceil((back - stopped_until) / REF_PERIOD) if back is not None else math.inf
    figures["back_ns"] = (back - stopped_until) * 1e9 if back is not None else math.inf
    if back is not None and back <= RECOVER_AT - CYCLES * period:
        figures["duty_pct"] = 100 * measure.duty_before(time, clock, level, RECOVER_AT, CYCLES)
    else:
        figures["duty_pct"] = math.nan
    return figures


def recover_verdict(figures):
    """A recovery passes when the clock was stopped up to the pulse, runs again and sits within 1 % of 50 % at
    RECOVER_AT. A run without the pulse has no verdict."""
    if "back_ref_cycles" not in figures:
        return None
    return (figures["load_edges_stopped"] == 0 and math.isfinite(figures["back_ref_cycles"])
            and RECOVER_LOW <= figures["duty_pct"] <= RECOVER_HIGH)


def verdict(figures):
    return (figures["missing_cycles"] == 0 and DUTY_LOW <= figures["duty_pct"] <= DUTY_HIGH
            and math.isfinite(figures["settle_us"]) and abs(figures["z_drift_mv"]) <= DRIFT_MV)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.start")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=1000)
    parser.add_argument("--case", nargs="+", choices=sorted(CASES) + sorted(RECOVER_CASES), default=sorted(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "build/start"))
    args = parser.parse_args(argv)

    def one(case):
        din = CASES[case][-1] if case in CASES else RECOVER_CASES[case][0]
        name = f"{case}-{args.corner}-{args.fclk:g}-{din:g}"
        try:
            if case in CASES:
                return name, run(case, args.corner, args.fclk, Path(args.out) / name), verdict
            return name, recover(case, args.corner, args.fclk, Path(args.out) / name), recover_verdict
        except (spice.SimulationError, measure.MeasureError, OSError) as error:
            return name, error, None

    status = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, result, judge in pool.map(one, args.case):
            if isinstance(result, Exception):
                print(f"{name}: {result}")
                status = 1
                continue
            for figure, value in result.items():
                print(f"{name} {figure} = {value:.6g}")
            good = judge(result)
            if good is None:
                print(f"{name} held = {int(result['load_edges_stopped'] == 0)}")
                continue
            print(f"{name} {'started' if judge is verdict else 'recovered'} = {int(good)}")
            status |= not good
    return status

if __name__ == "__main__":
    sys.exit(main())
