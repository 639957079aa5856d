"""Clock at the load with the gain stage driven to each rail, from benches/pwcl_reach.sp, at 40 and 60 % input."""

import argparse
import os
import sys
from pathlib import Path

from tenvara import measure, spice

DECK = spice.ROOT / "benches/pwcl_reach.sp"
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "bias"]
CASES = [(din, side) for din in (40, 60) for side in (1, -1)]
CYCLES = 20


def run(fclk, din, side, folder, header, cells, vdd):
    words = [f"fclk_mhz={fclk:g}", f"din_pct={din:g}", f"side={side:d}"]
    text = DECK.read_text().rstrip()
    if not text.endswith("\n.end"):
        raise measure.MeasureError(f"{DECK} does not end with .end")
    spice.run(text[:-len(".end")] + "".join(f".param {word}\n" for word in words) + ".end\n", folder, header, cells)

    level = vdd / 2
    period = 1e-6 / fclk
    time, (clock, _, _) = measure.read_wrdata(folder / "pwcl_reach_wave.txt")
    state_time, (vc, vref, *_) = measure.read_wrdata(folder / "pwcl_reach_state.txt")
    start = time[-1] - (CYCLES + 1) * period
    missing = measure.missing_cycles(time, clock, level, period, start)
    duty = 100 * measure.duty(time, clock, level, CYCLES) if missing == 0 else None
    return missing, duty, 1e3 * (vc[-1] - vref[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.reach")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=1000)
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

    worst = 0
    try:
        for din, side in CASES:
            name = f"din{din}_{'up' if side > 0 else 'down'}"
            missing, duty, split_mv = run(args.fclk, din, side, out / name, header, cells, vdd)
            print(f"{name}_split_mv = {split_mv:.6g}")
            print(f"{name}_missing_cycles = {missing}")
            if duty is not None:
                print(f"{name}_duty_pct = {duty:.6g}")
            worst = max(worst, missing)
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"reach: {error}")
        return 1
    print(f"missing_cycles = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
