"""Clock at the load with the gain stage driven to each rail, from benches/pwcl_reach.sp, at 500 and 1000 MHz
with 40 and 60 % input."""

import argparse
import os
import sys
from pathlib import Path

from tenvara import measure, spice

DECK = spice.ROOT / "benches/pwcl_reach.sp"
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "bias"]
FREQUENCIES = (500, 1000)
CASES = [(fclk, din, side) for fclk in FREQUENCIES for din in (40, 60) for side in (1, -1)]
CYCLES = 20


def name(fclk, din, side):
    return f"f{fclk:g}_din{din:g}_{'up' if side > 0 else 'down'}"


def judge(folder, fclk, vdd):
    """(missing cycles, load duty or None when a cycle is missing, vc - vref in mV) of one finished run."""
    period = 1e-6 / fclk
    time, (clock, *_) = measure.read_wrdata(Path(folder) / "pwcl_reach_wave.txt")
    _, (vc, vref, *_) = measure.read_wrdata(Path(folder) / "pwcl_reach_state.txt")
    start = time[-1] - (CYCLES + 1) * period
    if start <= time[0]:
        raise measure.MeasureError(f"{folder}: the record is shorter than {CYCLES + 1} cycles at {fclk:g} MHz")
    missing = measure.missing_cycles(time, clock, vdd / 2, period, start)
    duty = 100 * measure.duty(time, clock, vdd / 2, CYCLES) if missing == 0 else None
    return missing, duty, 1e3 * (vc[-1] - vref[-1])


def worst(results):
    """Largest count of missing cycles over every case; a case without a result fails the whole run."""
    absent = [name(*case) for case in CASES if case not in results]
    if absent:
        raise measure.MeasureError(f"no result for {' '.join(absent)}")
    return max(results[case][0] for case in CASES)


def run(fclk, din, side, folder, header, cells, vdd):
    deck = spice.bench(DECK.name, {"fclk_mhz": f"{fclk:g}", "din_pct": f"{din:g}", "side": f"{side:d}"})
    spice.run(deck, folder, header, cells)
    return judge(folder, fclk, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.reach")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = f".include {spice.STDCELLS}\n" + Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        entry = spice.corner(args.corner)
        corner, header, cells, vdd = args.corner, spice.header(entry), spice.netlists(CELLS), entry["vdd"]
    out = Path(args.out or spice.ROOT / "build/reach" / corner)

    results = {}
    try:
        for case in CASES:
            missing, duty, split_mv = results[case] = run(*case, out / name(*case), header, cells, vdd)
            print(f"{name(*case)}_split_mv = {split_mv:.6g}")
            print(f"{name(*case)}_missing_cycles = {missing}")
            if duty is not None:
                print(f"{name(*case)}_duty_pct = {duty:.6g}")
        missing = worst(results)
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"reach: {error}")
        return 1
    print(f"missing_cycles = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
