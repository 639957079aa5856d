"""Loop bandwidth after a drift: codes calibrated at one end of the temperature and supply range, run at the other."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import fit, model, model_bench, spice

ENDS = {"cold": {"name": "cold", "process": "tt", "temp": -40, "vdd": 1.26},
        "hot": {"name": "hot", "process": "tt", "temp": 125, "vdd": 1.14}}
BANDWIDTH_HZ = 2e6
BANDWIDTH_SPREAD = 0.25


class End:
    """Block runs at one end of the range, at typical process."""

    def __init__(self, entry, folder):
        self.corner = entry["name"]
        self.vdd = float(entry["vdd"])
        self.temp = entry["temp"]
        self.header = spice.header(entry)
        self.cells = spice.netlists(model_bench.CELLS)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, deck):
        return spice.run(deck, self.folder / name, self.header, self.cells)


def fit_ends(folder):
    """Fitted blocks at both ends; the fine ring points cover the bands chosen at either end."""
    ends = {name: End(entry, Path(folder) / name) for name, entry in ENDS.items()}
    with ThreadPoolExecutor(model_bench.PARALLEL_RUNS) as pool:
        jobs = {name: model_bench.start(end, pool) for name, end in ends.items()}
        bands = {name: model_bench.search_bands(end, jobs[name]) for name, end in ends.items()}
        codes = set().union(*(model_bench.chosen_bands(table) for table in bands.values()))
        for name, end in ends.items():
            model_bench.refine(end, pool, bands[name], codes)
        fitted = {name: (bands[name], *model_bench.finish(end, jobs[name])[:2]) for name, end in ends.items()}
    return ends, fitted


def drift(ends, fitted, calibrated, running):
    """(N, calibration, operating point or error text) with the codes of one end run on the other's blocks."""
    found = []
    calibration_bands = fitted[calibrated][0]
    bands, pump, filter_values = fitted[running]
    for n in model.N_VALUES:
        calibration = model.calibrate(calibration_bands, n)
        if calibration.fail:
            found.append((n, calibration, f"cal_fail at {calibrated}, {calibration.fail}"))
            continue
        try:
            found.append((n, calibration, model.solve(calibration, bands, ends[running].vdd, pump, filter_values)))
        except (model.ModelError, fit.FitError) as error:
            found.append((n, calibration, str(error)))
    return found


def report(ends, fitted):
    """Print both directions per N and their spans; False when a bandwidth is missing or outside 2 MHz +-25 %."""
    low, high = BANDWIDTH_HZ * (1 - BANDWIDTH_SPREAD), BANDWIDTH_HZ * (1 + BANDWIDTH_SPREAD)
    met = True
    for calibrated, running in (("cold", "hot"), ("hot", "cold")):
        source, target = ends[calibrated], ends[running]
        print(f"calibrated at {source.temp} C and {source.vdd:g} V, run at {target.temp} C and {target.vdd:g} V "
              f"(tt, schematic block runs)")
        print("  N  band  code  icp uA  vctrl/VDD  Kvco MHz/V  pm deg  bw MHz  peak dB")
        widths = []
        for n, calibration, point in drift(ends, fitted, calibrated, running):
            if isinstance(point, str):
                print(f"  {n:2d}  {calibration.band:4d}  {calibration.code:4d}  failed: {point}")
                met = False
                continue
            widths.append(point.bandwidth_hz)
            print(f"  {n:2d}  {calibration.band:4d}  {calibration.code:4d}  {point.loop.icp_a * 1e6:6.2f}  "
                  f"{point.fraction:9.4f}  {point.kvco_hz_per_v / 1e6:10.2f}  {point.phase_margin_deg:6.1f}  "
                  f"{point.bandwidth_hz / 1e6:6.3f}  {point.peaking_db:7.3f}")
        if widths:
            inside = low <= min(widths) and max(widths) <= high
            met = met and inside
            print(f"  bandwidth {min(widths) / 1e6:.3f} to {max(widths) / 1e6:.3f} MHz, "
                  f"{'inside' if inside else 'outside'} {low / 1e6:g} to {high / 1e6:g} MHz")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu: {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"drift_met = {int(met)}")
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.model_drift")
    parser.add_argument("--out", default="build/model_drift")
    args = parser.parse_args(argv)
    try:
        return 0 if report(*fit_ends(args.out)) else 1
    except (spice.SimulationError, fit.FitError, model.ModelError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
