"""Loop model parameters from the fitting testbenches' output files."""

import re
from pathlib import Path

import numpy as np

from . import measure, spice
from .model import CODE_MAX, CODE_MIN, PWCL_FREQUENCIES, PWCL_POINTS, Band, Pwcl

SEARCH_POINTS = (0.3, 0.5, 0.7)
FINE_POINTS = (0.35, 0.4, 0.6, 0.65)
RING_CYCLES = 4
RING_LEAST_CYCLES = 6
CHARGE_CODE = 29
CHARGE_EXTENSION_S = 200e-12
FILTER_FIT_TOLERANCE = 0.01


class FitError(ValueError):
    pass


def ring_file(folder, code, fraction):
    return Path(folder) / f"ring_b{code}_v{round(fraction * 100)}.txt"


def ring_frequency(path, vdd):
    """Frequency in Hz over the last few whole cycles of a ring run."""
    try:
        time, value = measure.read_signal(path)
        rising = measure.crossings(time, value, vdd / 2, "rise")
        if len(rising) - 1 < RING_LEAST_CYCLES:
            raise FitError(f"{path}: {max(len(rising) - 1, 0)} whole cycles, {RING_LEAST_CYCLES} needed")
        return measure.frequency(time, value, vdd / 2, cycles=RING_CYCLES)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def ring_bands(folder, points_by_code, vdd):
    """Band tables from the ring runs, one file per band and point."""
    return {code: Band(code, {fraction: ring_frequency(ring_file(folder, code, fraction), vdd) for fraction in points})
            for code, points in points_by_code.items()}


def _read_sweep(path):
    try:
        codes, vectors = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if len(vectors) != 1:
        raise FitError(f"{path}: holds {len(vectors)} vectors, one expected")
    return codes, vectors[0]


class Pump:
    """Icp per code: the DC current, mean of up and down, scaled to the incremental current of the charge run."""

    def __init__(self, codes, up_a, down_a, incremental_a=None):
        self.codes = np.asarray(codes, dtype=float)
        self.up_a = np.asarray(up_a, dtype=float)
        self.down_a = np.asarray(down_a, dtype=float)
        mean = self.dc_a(CHARGE_CODE)
        self.ratio = 1.0 if incremental_a is None else incremental_a / mean
        if not 0.8 < self.ratio < 1.1:
            raise FitError(f"incremental pump current {incremental_a * 1e6:.2f} uA against {mean * 1e6:.2f} uA DC "
                           f"at code {CHARGE_CODE}, outside 0.8 to 1.1 of it")

    def dc_a(self, code):
        if not self.codes[0] <= code <= self.codes[-1]:
            raise FitError(f"pump code {code} outside the fitted codes {self.codes[0]:.0f} to {self.codes[-1]:.0f}")
        return float(np.interp(code, self.codes, (self.up_a + self.down_a) / 2))

    def __call__(self, code):
        return self.dc_a(code) * self.ratio


def pump_currents(folder):
    """(codes, up, down) from the DC sweeps over the code, each code 8 to 63 once, currents rising."""
    folder = Path(folder)
    codes_up, up = _read_sweep(folder / "cp_up.txt")
    codes_down, down = _read_sweep(folder / "cp_dn.txt")
    expected = np.arange(CODE_MIN, CODE_MAX + 1)
    for name, codes in (("cp_up.txt", codes_up), ("cp_dn.txt", codes_down)):
        if len(codes) != len(expected) or np.max(np.abs(codes - expected)) > 1e-3:
            raise FitError(f"{folder / name}: codes are not {CODE_MIN} to {CODE_MAX}")
    for name, current in (("up", up), ("down", down)):
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise FitError(f"{folder}: {name} current does not rise with the code")
    return expected, up, down


def incremental_current(log_text):
    """Mean of up and down incremental current from the two charge runs (one pulse 200 ps longer each)."""
    found = dict(re.findall(r"(?m)^q_case([12]) = ([-+0-9.eE]+)\s*$", log_text))
    if set(found) != {"1", "2"}:
        raise FitError(f"charge runs printed cases {sorted(found) or 'none'}, 1 and 2 needed")
    try:
        charge = {case: float(text) for case, text in found.items()}
    except ValueError:
        raise FitError("a charge value is not a number") from None
    current = (charge["1"] - charge["2"]) / (2 * CHARGE_EXTENSION_S)
    if not current > 0:
        raise FitError(f"charge runs give {current:.3g} A of incremental current")
    return current


def _filter_admittance(omega, r_ohm, c1_f, c2_f, leak_s=0.0):
    return leak_s + 1j * omega * c2_f + 1j * omega * c1_f / (1 + 1j * omega * r_ohm * c1_f)


def filter_values(path, hold_ohm, leak=None):
    """(R ohm, C1 F, C2 F) from the AC transimpedance of the filter, by Gauss-Newton on the relative error.

    A shunt conductance is fitted as well, because the junctions on the pump node leak when hot, and is
    returned through leak (a list) when one is given. The start is read off the ends of the sweep: C1 + C2
    and the conductance at the lowest frequency, C2 and 1 / R at the highest."""
    try:
        frequency, vectors = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if len(vectors) != 2:
        raise FitError(f"{path}: holds {len(vectors)} vectors, the real and imaginary parts expected")
    impedance = vectors[0] + 1j * vectors[1]
    if np.any(impedance == 0) or np.any(frequency <= 0):
        raise FitError(f"{path}: zero impedance or frequency")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance - 1 / hold_ohm

    c2 = admittance[-1].imag / omega[-1]
    c1 = admittance[0].imag / omega[0] - c2
    r = 1 / admittance[-1].real
    if not (c1 > 0 and c2 > 0 and r > 0):
        raise FitError(f"{path}: the sweep's ends give R {r:.3g} ohm, C1 {c1:.3g} F, C2 {c2:.3g} F")

    # conductance in nS, so that every unknown moves on a scale near 1
    def residual(unknowns):
        relative = _filter_admittance(omega, *np.exp(unknowns[:3]), unknowns[3] * 1e-9) / admittance - 1
        return np.concatenate([relative.real, relative.imag])

    unknowns = np.append(np.log([r, c1, c2]), admittance[0].real * 1e9)
    for _ in range(30):
        base = residual(unknowns)
        jacobian = np.column_stack([(residual(unknowns + step) - base) / 1e-6 for step in np.eye(4) * 1e-6])
        change, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        unknowns = unknowns + change
        if np.max(np.abs(change)) < 1e-9:
            break
    r, c1, c2 = np.exp(unknowns[:3])
    conductance = unknowns[3] * 1e-9
    error = float(np.max(np.abs(_filter_admittance(omega, r, c1, c2, conductance) / admittance - 1)))
    if not np.isfinite(error) or error > FILTER_FIT_TOLERANCE:
        raise FitError(f"{path}: filter fit misses the sweep by {100 * error:.2f} %")
    if leak is not None:
        leak.append(float(conductance))
    return float(r), float(c1), float(c2)


# PWCL

SWEEP_LINE = re.compile(r"(?m)^dvc_mv = (\S+) (?:duty_pct = (\S+)|(no clock at the load))\s*$")
DIVIDER_CHECK_N = 8


def pwcl_slope(log_text):
    """dD/dvc in per V at the load's 50 % crossing of an open-loop sweep, from the two steps either side of it.

    The load duty must fall as vc rises, and the sweep must cross 50 % exactly once among the steps that
    leave a clock at the load."""
    announced = len(re.findall(r"(?m)^dvc_mv = ", log_text))
    rows = SWEEP_LINE.findall(log_text)
    if not rows or len(rows) != announced:
        raise FitError(f"open-loop sweep: {len(rows)} readable steps of {announced}")
    try:
        points = sorted((float(step) * 1e-3, float(duty) / 100) for step, duty, stopped in rows if not stopped)
    except ValueError:
        raise FitError("open-loop sweep: a step or duty is not a number") from None
    crossings = [(low, high) for low, high in zip(points, points[1:]) if (low[1] - 0.5) * (high[1] - 0.5) <= 0
                 and low[1] != high[1]]
    if len(crossings) != 1:
        raise FitError(f"open-loop sweep crosses 50 % at the load {len(crossings)} times, once needed")
    (vc_low, duty_low), (vc_high, duty_high) = crossings[0]
    slope = -(duty_high - duty_low) / (vc_high - vc_low)
    if slope <= 0:
        raise FitError(f"load duty rises with vc at 50 % ({-slope:.3f} per V), so the loop sign is positive")
    return slope


def figure(log_text, name, low, high):
    """One 'name = number' figure of a block run, which must lie between low and high."""
    found = spice.values(log_text)
    if name not in found:
        raise FitError(f"block run printed no {name}")
    value = found[name]
    if not low <= value <= high:
        raise FitError(f"{name} = {value:.4g}, outside {low:g} to {high:g}")
    return value


def stage_delay_s(log_text, fout_hz):
    if spice.values(log_text).get("stage_ok") != 1:
        raise FitError(f"pwcl_delay at {fout_hz / 1e6:g} MHz: an edge of the control stage was not found within "
                       "half a period")
    return figure(log_text, "stage_delay_ps", 1, 1000) * 1e-12


def pwcl_blocks(logs):
    """The PWCL's fit from its block runs' logs: pwcl_offset, pwcl_amp, chain, pwcl_delay keyed by
    ("pwcl_delay", fout Hz) and the four open-loop sweeps keyed by (fout Hz, input duty)."""
    return Pwcl(pump_gain_v=figure(logs["pwcl_offset"], "gain_v", 0.5, 20),
                gm_s=figure(logs["pwcl_amp"], "gm_us", 0.5, 50) * 1e-6,
                stage_delays={fout: stage_delay_s(logs["pwcl_delay", fout], fout) for fout in PWCL_FREQUENCIES},
                chain_delay_s=figure(logs["chain"], "chain_delay_ps", 10, 2000) * 1e-12,
                slopes={point: pwcl_slope(logs[point]) for point in PWCL_POINTS})


def divider_delay_s(log_text):
    """Input edge to fdiv rising edge, from a run whose fdiv period holds exactly N input cycles."""
    period = figure(log_text, "div_period", 0, 100)
    if abs(period - DIVIDER_CHECK_N) > 0.01:
        raise FitError(f"divider delay run counts {period:.3f} input cycles, {DIVIDER_CHECK_N} expected")
    return figure(log_text, "div_delay_ps", 1, 2000) * 1e-12
