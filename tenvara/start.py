"""Start-up of the PWCL with z at a rail, from benches/pwcl_start.sp: a cold start and a re-enable."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tenvara import measure, spice

DECK = spice.ROOT / "benches/pwcl_start.sp"
CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "chain", "div2", "mon", "bias"]
CYCLES = 50
PART = 8

# each rail of z is started with the input duty that a split steered by it works against: z at vss pulls the
# load duty up, which stops a 60 % input first, and z at vdd stops a 40 % input first
CASES = {"cold": ("reenable=0", "z0=0", 60), "reenable": ("reenable=1", "z0={vdd}", 40)}

DUTY_LOW, DUTY_HIGH = 48.0, 52.0
SETTLE_BAND = 0.01
DRIFT_MV = 0.5


def run(case, corner, fclk, folder):
    entry = spice.corner(corner)
    *words, din = CASES[case]
    words += [f"fclk_mhz={fclk:g}", f"din_pct={din:g}"]
    text = DECK.read_text().rstrip()
    if not text.endswith("\n.end"):
        raise measure.MeasureError(f"{DECK} does not end with .end")
    text = text[:-len(".end")] + "".join(f".param {word}\n" for word in words) + ".end\n"
    spice.run(text, folder, spice.header(entry), spice.netlists(CELLS))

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


def verdict(figures):
    return (figures["missing_cycles"] == 0 and DUTY_LOW <= figures["duty_pct"] <= DUTY_HIGH
            and math.isfinite(figures["settle_us"]) and abs(figures["z_drift_mv"]) <= DRIFT_MV)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.start")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=1000)
    parser.add_argument("--case", nargs="+", choices=sorted(CASES), default=sorted(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "build/start"))
    args = parser.parse_args(argv)

    def one(case):
        name = f"{case}-{args.corner}-{args.fclk:g}-{CASES[case][-1]:g}"
        try:
            return name, run(case, args.corner, args.fclk, Path(args.out) / name)
        except (spice.SimulationError, measure.MeasureError, OSError) as error:
            return name, error

    status = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, result in pool.map(one, args.case):
            if isinstance(result, Exception):
                print(f"{name}: {result}")
                status = 1
                continue
            for figure, value in result.items():
                print(f"{name} {figure} = {value:.6g}")
            good = verdict(result)
            print(f"{name} started = {int(good)}")
            status |= not good
    return status


if __name__ == "__main__":
    sys.exit(main())
