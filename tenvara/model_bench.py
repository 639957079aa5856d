"""Loop model testbench: block runs at one corner, the fit, the calibration over N and the loop figures."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, lock, model, model_params, spice
from .loop import Setup


@dataclass
class BlockFit:
    bands: dict
    pump: fit.Pump
    filter_values: tuple
    leak_s: float
    pwcl: model.Pwcl
    divider_delay_s: float
    # v1 - v2 of the pump run with exact 50 % clocks, as duty at the load; the pump offset row's figure
    pump_offset_pct: float


BENCHES = spice.ROOT / "benches"
PARALLEL_RUNS = 2
RING_GROUPS = ((0, 7), (8, 15), (16, 23), (24, 31))
FILTER_HOLD_OHM = 10e6
CELLS = ("bias", "cp", "lf", "ring")
# block runs already made with the same inputs, at this corner or by an earlier run of this bench
STORE = spice.ROOT / "build/cache/spice"


def deck(name, **parameters):
    """A fitting deck with its parameters set by .param lines ahead of .end."""
    text = (BENCHES / name).read_text()
    lines = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    text, found = re.subn(r"(?im)^\.end\s*$", lines.replace("\\", "\\\\") + ".end", text)
    if found != 1:
        raise spice.SimulationError(f"{name}: no single .end line")
    return text


def run(setup, folder, text, done):
    log = setup.run(folder, text)
    if f"{done} = 1" not in log or "ring_fit_failed" in log:
        raise spice.SimulationError(f"{setup.folder / folder}: run did not finish ({done} missing or a measure failed)")
    return log


def start(setup, pool):
    """Submit the ring's search runs and the pump and filter runs; their jobs by name."""
    jobs = {f"ring_{first}_{last}": pool.submit(run, setup, f"ring_{first}_{last}",
                                                deck("fit_ring.sp", band_first=first, band_last=last), "ring_fit_done")
            for first, last in RING_GROUPS}
    jobs["cp_charge"] = pool.submit(run, setup, "cp_charge", deck("fit_cp_charge.sp"), "charge_fit_done")
    jobs["cp"] = pool.submit(run, setup, "cp", deck("fit_cp.sp"), "cp_fit_done")
    jobs["lf"] = pool.submit(run, setup, "lf", deck("fit_lf.sp", hold=f"{FILTER_HOLD_OHM:g}"), "lf_fit_done")
    return jobs


def start_blocks(setup, pool):
    """Submit the PWCL, chain and divider runs; their jobs by name, the control stage's by ("pwcl_delay", fout Hz)
    and the open-loop sweeps by (fout Hz, input duty)."""
    jobs = {name: pool.submit(setup.run, name, spice.bench(f"{name}.sp"))
            for name in ("pwcl_offset", "pwcl_amp", "chain", "div_delay")}
    for fout in model.PWCL_FREQUENCIES:
        jobs["pwcl_delay", fout] = pool.submit(setup.run, f"pwcl_delay_{fout / 1e6:g}",
                                               spice.bench("pwcl_delay.sp", {"fclk_mhz": f"{fout / 1e6:g}"}))
    for fout, duty in model.PWCL_POINTS:
        parameters = {"fclk_mhz": f"{fout / 1e6:g}", "din_pct": f"{duty * 100:g}"}
        jobs[fout, duty] = pool.submit(setup.run, f"pwcl_open_{fout / 1e6:g}_{duty * 100:g}",
                                       spice.bench("pwcl_open.sp", parameters))
    return jobs


def search_bands(setup, jobs):
    """Every band at the search points, once its ring runs have ended."""
    bands = {}
    for first, last in RING_GROUPS:
        jobs[f"ring_{first}_{last}"].result()
        group = {code: fit.SEARCH_POINTS for code in range(first, last + 1)}
        bands |= fit.ring_bands(setup.folder / f"ring_{first}_{last}", group, setup.vdd)
    return bands


def chosen_bands(bands):
    return {model.search_band(bands, n) for n in model.N_VALUES}


def refine(setup, pool, bands, codes):
    """Add the fine points of the trim and lock window to the given bands."""
    jobs = {code: pool.submit(run, setup, f"ring_fine_{code}",
                              deck("fit_ring.sp", band_first=code, band_last=code, fine=1,
                                   f_hint=f"{bands[code].at(0.5):.6e}"), "ring_fit_done")
            for code in sorted(codes)}
    for code, job in jobs.items():
        job.result()
        fine = fit.ring_bands(setup.folder / f"ring_fine_{code}", {code: fit.FINE_POINTS}, setup.vdd)[code]
        bands[code].points |= fine.points


def finish(setup, jobs):
    """(pump, filter values, leak in S) once the pump and filter runs have ended."""
    charge_log = jobs["cp_charge"].result()
    jobs["cp"].result()
    jobs["lf"].result()
    codes, up, down = fit.pump_currents(setup.folder / "cp")
    pump = fit.Pump(codes, up, down, fit.incremental_current(charge_log))
    leak = []
    filter_values = fit.filter_values(setup.folder / "lf" / "lf_ac.txt", FILTER_HOLD_OHM, leak)
    return pump, filter_values, leak[0]


def blocks(jobs):
    """(PWCL fit, divider delay in s, pump offset in %) once their runs have ended."""
    logs = {name: job.result() for name, job in jobs.items() if name != "div_delay"}
    return (fit.pwcl_blocks(logs), fit.divider_delay_s(jobs["div_delay"].result()),
            fit.figure(logs["pwcl_offset"], "offset_pct", -50, 50))


def simulate(setup):
    """Every block run of the model; the ring's fine points follow once the search bands are known."""
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = start(setup, pool)
        block_jobs = start_blocks(setup, pool)
        bands = search_bands(setup, jobs)
        refine(setup, pool, bands, chosen_bands(bands))
        return BlockFit(bands, *finish(setup, jobs), *blocks(block_jobs))


def report(setup, result):
    """Print the fit and the per-N table as plain lines, then the figures; False if a figure is missing."""
    bands, pump, filter_values, pwcl = result.bands, result.pump, result.filter_values, result.pwcl
    r_ohm, c1_f, c2_f = filter_values
    print(f"model fitted to schematic block runs at {setup.corner}, vdd {setup.vdd:g} V, "
          f"temperature {os.environ.get('SIGNOFF_TEMP', 'of the corner')}")
    print(f"filter from ac: R {r_ohm / 1e3:.3f} kohm, C1 {c1_f * 1e12:.2f} pF, C2 {c2_f * 1e12:.3f} pF, "
          f"leak {result.leak_s * 1e9:.1f} nS (not in the loop model)")
    print(f"pump: {pump(29) * 1e6:.2f} uA at code 29, incremental over dc {pump.ratio:.4f}")
    print("ring, MHz at 0.3, 0.5 and 0.7 VDD:")
    for code, band in sorted(bands.items()):
        print(f"  band {code:2d}  " + "  ".join(f"{band.at(point) / 1e6:8.2f}" for point in fit.SEARCH_POINTS))

    print("  N  band  c_lo  c_hi  diff  code  icp uA  vctrl/VDD  Kvco MHz/V  curve err %  fc MHz  pm deg  "
          "bw MHz  peak dB")
    results, failures = [], []
    for n in model.N_VALUES:
        try:
            point = model.operating_point(bands, n, setup.vdd, pump, filter_values)
        except (model.ModelError, fit.FitError) as error:
            failures.append(str(error))
            print(f"  {n:2d}  failed: {error}")
            continue
        cal = point.calibration
        results.append(point)
        print(f"  {n:2d}  {cal.band:4d}  {cal.c_lo:4d}  {cal.c_hi:4d}  {cal.difference:4d}  {cal.code:4d}  "
              f"{point.loop.icp_a * 1e6:6.2f}  {point.fraction:9.4f}  {point.kvco_hz_per_v / 1e6:10.2f}  "
              f"{100 * bands[cal.band].curve_error():11.3f}  {point.crossover_hz / 1e6:6.3f}  "
              f"{point.phase_margin_deg:6.1f}  {point.bandwidth_hz / 1e6:6.3f}  {point.peaking_db:7.3f}")

    print(f"PWCL fitted at {setup.corner}: pump gain {pwcl.pump_gain_v:.3f} V, Gm {pwcl.gm_s * 1e6:.3f} uS, "
          f"chain {pwcl.chain_delay_s * 1e12:.1f} ps, control stage at a 1:1 split " +
          ", ".join(f"{delay * 1e12:.1f} ps at {fout / 1e6:g} MHz" for fout, delay in sorted(pwcl.stage_delays.items())))
    print(f"divider fitted at {setup.corner}: {result.divider_delay_s * 1e12:.1f} ps from the input edge to fdiv")
    # the pump rows' figures, from the block run benches/pwcl_offset.sp (loop open, exact 50 % clocks)
    print(f"pump_gain_v = {pwcl.pump_gain_v:.6g}")
    print(f"pump_offset_pct = {result.pump_offset_pct:.6g}")
    margins = model.pwcl_margins(pwcl)
    for case, crossing, margin in margins:
        print(f"  {case.fout_hz / 1e6:5.0f} MHz  {case.input_duty * 100:3.0f} % input  "
              f"slope {case.slope_per_v:.3f} per V  crossover {crossing / 1e6:.3f} MHz  phase margin {margin:.1f} deg  "
              f"10 % step settled to 1 % in {model.pwcl_settling_s(case, pwcl) * 1e6:.3f} us")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu: {usage.ru_utime + usage.ru_stime:.1f} s")

    if failures:
        print(f"error: {len(failures)} of {len(model.N_VALUES)} values of N have no loop figures")
        return False
    found = figures(results, [margin for _, _, margin in margins])
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return True


def figures(results, pwcl_margins_deg):
    """The worst over N of each loop figure and the least PWCL margin, in the limits' units."""
    if not results or not pwcl_margins_deg:
        raise model.ModelError("no operating point or no PWCL case to judge")
    return {"bw_min_mhz": min(point.bandwidth_hz for point in results) / 1e6,
            "bw_max_mhz": max(point.bandwidth_hz for point in results) / 1e6,
            "peaking_db": max(point.peaking_db for point in results),
            "pwcl_pm_deg": min(pwcl_margins_deg)}


def fitted_parameters(result, vdd):
    """The fitted keys of the real-number models' parameter file, in their units."""
    bands, pump, filter_values, pwcl = result.bands, result.pump, result.filter_values, result.pwcl
    values = {"vdd": vdd}
    for code, band in bands.items():
        for point in fit.SEARCH_POINTS:
            values[f"f_b{code}_{round(point * 100)}"] = band.at(point) / 1e6

    # the real-number pump is linear in the code, so its unit is taken at the charge run's code, as in the
    # typical file, and scaled to the incremental current
    for name, currents in (("up", pump.up_a), ("dn", pump.down_a)):
        at_code = float(np.interp(fit.CHARGE_CODE, pump.codes, currents))
        values[f"cp_{name}_unit_ua"] = at_code * pump.ratio / fit.CHARGE_CODE * 1e6

    r_ohm, c1_f, c2_f = filter_values
    values |= {"lf_r_ohm": r_ohm, "lf_c1_pf": c1_f * 1e12, "lf_c2_pf": c2_f * 1e12}

    values |= {"div_delay_ps": result.divider_delay_s * 1e12, "pwcl_delay_ps": pwcl.stage_delays[model_params.PWCL_DELAY_MHZ * 1e6] * 1e12,
               "pwcl_gain_v": pwcl.pump_gain_v, "pwcl_gm_us": pwcl.gm_s * 1e6,
               "chain_delay_ps": pwcl.chain_delay_s * 1e12}
    for (fout, duty), slope in pwcl.slopes.items():
        values[model_params.slope_key(fout, duty)] = slope
    return values


def lock_time(setup, result):
    """Write the corner's parameter file, run the cold start at each N and print the lock times."""
    path = setup.folder / "model_params.txt"
    fitted = fitted_parameters(result, setup.vdd)
    path.write_text(model_params.corner_lines(setup.corner, fitted))
    try:
        worst, times = lock.lock_time_us(path, setup.folder / "lock")
    except lock.NoLock as miss:
        # a miss of the design, not of the run: lock_us stays unprinted, so its row fails at this corner
        # while the loop rows are still judged; the simulator's own words stay in its log
        print(f"lock: no lock from reset at N = {miss.divider}, see {miss.log}")
        return
    for n, value in times.items():
        print(f"lock time at N = {n}: {value:.3f} us")
    print(f"lock_us = {worst:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.model_bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        setup = Setup(args.corner, args.out or Path("build/model") / args.corner)
        setup.store = spice.RunStore(STORE)
        result = simulate(setup)
        reported = report(setup, result)
        lock_time(setup, result)
        print(setup.store.summary())
        return 0 if reported else 1
    except (spice.SimulationError, fit.FitError, model.ModelError, lock.LockError, ValueError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
