"""Linear model of the charge-pump loop and the PWCL, and the calibration that sets the loop's codes."""

import math
from dataclasses import dataclass

import numpy as np

FREF_HZ = 62.5e6
TREF_S = 1 / FREF_HZ
N_VALUES = range(8, 17)

BANDS = 32
BITS = 5
SEARCH_POINT = 0.5
SEARCH_CYCLES = 64
TARGET_COUNT = 64
TRIM_LOW, TRIM_HIGH = 0.35, 0.65
TRIM_CYCLES = 256
TRIM_K = 821
CODE_MIN, CODE_MAX = 8, 63
COUNT_DIFF_MIN, COUNT_DIFF_MAX = 13, 115
WINDOW = (0.3, 0.7)

HALF_POWER_DB = 10 * math.log10(0.5)


class ModelError(ValueError):
    pass


# charge-pump loop

def filter_impedance_ohm(s, r_ohm, c1_f, c2_f):
    """Z(s) of R in series with C1, both in parallel with C2."""
    branch = r_ohm + 1 / (s * c1_f)
    return branch / (1 + s * c2_f * branch)


def open_loop_gain(s, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, n):
    """G(s) = Icp Kvco Z(s) / (2 pi N s), with Kvco in rad/s per volt."""
    kvco_rad_per_s_v = 2 * math.pi * kvco_hz_per_v
    return icp_a * kvco_rad_per_s_v * filter_impedance_ohm(s, r_ohm, c1_f, c2_f) / (2 * math.pi * n * s)


def closed_loop_gain(s, *loop):
    """theta_out / (N theta_ref) = G / (1 + G)."""
    gain = open_loop_gain(s, *loop)
    return gain / (1 + gain)


def _magnitude_db(response, frequency_hz):
    return 20 * np.log10(np.abs(response(2j * math.pi * np.asarray(frequency_hz, dtype=float))))


def _bisect(function, low, high, steps=80):
    """Root of function between low and high (log frequency), whose signs differ there."""
    value_low = function(low)
    if value_low * function(high) > 0:
        raise ModelError(f"no sign change between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = function(middle)
        if value * value_low > 0:
            low, value_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def sweep_hz(low=1e3, high=1e9, per_decade=400):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def bandwidth_hz(response, grid=None):
    """-3 dB frequency of a low-pass response, from a dense sweep and a bisection on the bracketing points."""
    grid = sweep_hz() if grid is None else grid
    level = _magnitude_db(response, grid)
    if not np.all(np.isfinite(level)):
        raise ModelError("response is not finite over the sweep")
    if level[0] < HALF_POWER_DB:
        raise ModelError(f"response is below -3 dB at {grid[0]:.3g} Hz")
    below = np.flatnonzero(level < HALF_POWER_DB)
    if not len(below):
        raise ModelError(f"response stays above -3 dB up to {grid[-1]:.3g} Hz")
    first = below[0]
    if np.any(level[first:] >= HALF_POWER_DB):
        raise ModelError("response returns above -3 dB after its first -3 dB crossing")
    return _bisect(lambda frequency: float(_magnitude_db(response, frequency)) - HALF_POWER_DB,
                   grid[first - 1], grid[first])


def peaking_db(response, grid=None):
    """Largest magnitude in dB, from a dense sweep refined by golden-section search around its top."""
    grid = sweep_hz() if grid is None else grid
    level = _magnitude_db(response, grid)
    if not np.all(np.isfinite(level)):
        raise ModelError("response is not finite over the sweep")
    top = int(np.argmax(level))
    if top in (0, len(grid) - 1):
        raise ModelError(f"largest magnitude at the end of the sweep ({grid[top]:.3g} Hz)")
    low, high = math.log(grid[top - 1]), math.log(grid[top + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _magnitude_db(response, math.exp(left)) > _magnitude_db(response, math.exp(right)):
            high = right
        else:
            low = left
    return max(float(level[top]), float(_magnitude_db(response, math.exp((low + high) / 2))))


@dataclass
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    n: int

    def parameters(self):
        return self.icp_a, self.kvco_hz_per_v, self.r_ohm, self.c1_f, self.c2_f, self.n

    def closed(self, s):
        return closed_loop_gain(s, *self.parameters())

    def open(self, s):
        return open_loop_gain(s, *self.parameters())

    def bandwidth_hz(self):
        return bandwidth_hz(self.closed)

    def peaking_db(self):
        return peaking_db(self.closed)

    def crossover_hz(self):
        return crossover_hz(self.open)

    def phase_margin_deg(self):
        return phase_margin_deg(self.open)


def crossover_hz(gain, grid=None):
    """Frequency at which |gain| falls through 1, the last such crossing of the sweep."""
    grid = sweep_hz() if grid is None else grid
    level = _magnitude_db(gain, grid)
    above = np.flatnonzero(level >= 0)
    if not len(above) or above[-1] == len(grid) - 1:
        raise ModelError("loop gain does not cross unity inside the sweep")
    last = above[-1]
    return _bisect(lambda frequency: float(_magnitude_db(gain, frequency)), grid[last], grid[last + 1])


def phase_margin_deg(gain, grid=None):
    """180 degrees plus the phase of the loop gain at crossover, the phase unwrapped from low frequency."""
    grid = sweep_hz() if grid is None else grid
    crossing = crossover_hz(gain, grid)
    below = grid[grid < crossing]
    points = np.append(below, crossing)
    phase = np.unwrap(np.angle(gain(2j * math.pi * points)))
    return 180 + math.degrees(phase[-1])


# phase step, cycle by cycle

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for the loop's small state matrices."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def phase_step(loop, fvco_hz, first_offset_s, cycles, tref_s=TREF_S):
    """fdiv's offset to each of cycles reference edges (positive when fdiv lags), from a loop at rest in lock
    whose reference is moved by first_offset_s.

    The pump drives its current for the whole offset, from the earlier of the two edges, into R and C1 in
    parallel with C2, and the ring's edges move by the integral of Kvco times the change of vctrl over fvco."""
    if cycles < 1 or not math.isfinite(first_offset_s) or abs(first_offset_s) >= tref_s / 4:
        raise ModelError(f"a step of {first_offset_s:.3g} s over {cycles} cycles is outside the model's reach")
    icp, kvco, r, c1, c2, _ = loop.parameters()
    if min(icp, kvco, r, c1, c2, fvco_hz) <= 0:
        raise ModelError("the phase step needs a positive pump current, ring gain, R, C1, C2 and frequency")

    # states: C1's voltage, vctrl and the advance of the ring's edges in seconds, then the constant 1
    def propagate(state, duration, current):
        system = np.zeros((4, 4))
        system[0, :2] = -1 / (r * c1), 1 / (r * c1)
        system[1, :2] = 1 / (r * c2), -1 / (r * c2)
        system[1, 3] = current / c2
        system[2, 1] = kvco / fvco_hz
        return _expm(system * duration) @ state

    # each offset is read at its own fdiv edge, found by a few fixed-point steps, because the edges move
    # by a picosecond or more over a quarter cycle while the proportional kick decays
    state, now = np.array([0.0, 0.0, 0.0, 1.0]), -tref_s / 4
    offsets = []
    for cycle in range(cycles):
        edge = cycle * tref_s
        offset = first_offset_s - propagate(state, edge - now, 0.0)[2]
        for _ in range(3):
            offset = first_offset_s - propagate(state, edge + offset - now, 0.0)[2]
        offsets.append(offset)
        begin = edge + min(offset, 0.0)
        state = propagate(state, begin - now, 0.0)
        state = propagate(state, abs(offset), icp * math.copysign(1.0, offset))
        now = begin + abs(offset)
    return np.array(offsets)


# band tables and calibration

@dataclass
class Band:
    """One band's measured frequency (Hz) at points of the tuning window, given as fractions of VDD."""
    code: int
    points: dict

    def at(self, fraction):
        if fraction not in self.points:
            raise ModelError(f"band {self.code} has no run at {fraction} VDD")
        return self.points[fraction]

    def curve(self):
        """Least-squares cubic of frequency against the VDD fraction (a quadratic through three points)."""
        fractions = np.array(sorted(self.points))
        if len(fractions) < 3:
            raise ModelError(f"band {self.code} has {len(fractions)} points, 3 or more needed")
        frequencies = np.array([self.points[fraction] for fraction in fractions])
        return np.polynomial.Polynomial.fit(fractions, frequencies, min(3, len(fractions) - 1))

    def curve_error(self):
        """Largest relative deviation of the fitted curve from the points."""
        curve = self.curve()
        return max(abs(curve(fraction) / frequency - 1) for fraction, frequency in self.points.items())


def count(frequency_hz, cycles, n):
    """fdiv edges counted over a number of reference cycles."""
    return math.floor(frequency_hz * cycles * TREF_S / n)


def search_band(bands, n):
    """Binary search on 64-cycle counts at mid window, keeping the highest band that counts at most 64,
    then whichever of band k and k + 1 counts nearer 64."""
    tally = lambda code: count(bands[code].at(SEARCH_POINT), SEARCH_CYCLES, n)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if tally(trial) <= TARGET_COUNT:
            code = trial
    if code + 1 < BANDS and abs(tally(code + 1) - TARGET_COUNT) < abs(tally(code) - TARGET_COUNT):
        code += 1
    return code


def pump_code(difference):
    """icp = round(K / (c_hi - c_lo)), saturated to the DAC's codes."""
    if difference <= 0:
        raise ModelError(f"trim counts do not rise with vctrl (c_hi - c_lo = {difference})")
    return min(CODE_MAX, max(CODE_MIN, math.floor(TRIM_K / difference + 0.5)))


def lock_fraction(curve, target_hz):
    """VDD fraction at which the fitted tuning curve reaches the target, by bisection inside the window."""
    low, high = WINDOW
    if (curve(low) - target_hz) * (curve(high) - target_hz) > 0:
        raise ModelError(f"target {target_hz / 1e6:.1f} MHz outside the band's window "
                         f"({curve(low) / 1e6:.1f} to {curve(high) / 1e6:.1f} MHz)")
    for _ in range(60):
        middle = (low + high) / 2
        if (curve(low) - target_hz) * (curve(middle) - target_hz) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@dataclass
class Calibration:
    n: int
    band: int
    c_lo: int
    c_hi: int
    code: int
    fail: str

    @property
    def difference(self):
        return self.c_hi - self.c_lo


def calibrate(bands, n):
    """Band and pump code that the sequencer picks for N, with the reason for cal_fail if it is set."""
    band = search_band(bands, n)
    c_lo = count(bands[band].at(TRIM_LOW), TRIM_CYCLES, n)
    c_hi = count(bands[band].at(TRIM_HIGH), TRIM_CYCLES, n)
    fail = ""
    if not COUNT_DIFF_MIN < c_hi - c_lo < COUNT_DIFF_MAX:
        fail = f"c_hi - c_lo = {c_hi - c_lo} outside {COUNT_DIFF_MIN + 1} to {COUNT_DIFF_MAX - 1}"
    return Calibration(n, band, c_lo, c_hi, pump_code(c_hi - c_lo), fail)


@dataclass
class Operating:
    """One N after calibration: its codes, lock point, loop and closed-loop figures."""
    calibration: Calibration
    fraction: float
    kvco_hz_per_v: float
    loop: Loop
    bandwidth_hz: float
    peaking_db: float
    crossover_hz: float
    phase_margin_deg: float


def operating_point(bands, n, vdd, pump, filter_values):
    """Calibrate, find the lock point and the local gain there, and solve the loop.

    pump maps a code to Icp in A; filter_values is (R ohm, C1 F, C2 F)."""
    calibration = calibrate(bands, n)
    if calibration.fail:
        raise ModelError(f"N = {n}: cal_fail, {calibration.fail}")
    return solve(calibration, bands, vdd, pump, filter_values)


def solve(calibration, bands, vdd, pump, filter_values):
    """The loop with the calibration's band and pump code, on blocks that may have drifted since."""
    n = calibration.n
    curve = bands[calibration.band].curve()
    target = n * FREF_HZ
    fraction = lock_fraction(curve, target)
    kvco = curve.deriv()(fraction) / vdd
    if kvco <= 0:
        raise ModelError(f"N = {n}: band {calibration.band} falls with vctrl at {fraction:.3f} VDD")
    loop = Loop(pump(calibration.code), kvco, *filter_values, n)
    return Operating(calibration, fraction, kvco, loop, loop.bandwidth_hz(), loop.peaking_db(),
                     loop.crossover_hz(), loop.phase_margin_deg())


# PWCL

@dataclass
class PwclCase:
    fout_hz: float
    input_duty: float
    slope_per_v: float


@dataclass
class Pwcl:
    """The PWCL's blocks at one corner: pump gain (V per unit of duty), gain stage Gm, the control stage's
    delay (s) by fout in Hz, the chain's delay, and the plant slope dD/dvc (per V) by (fout in Hz, input duty)."""
    pump_gain_v: float
    gm_s: float
    stage_delays: dict
    chain_delay_s: float
    slopes: dict

    def cases(self):
        missing = [f"{fout / 1e6:.0f} MHz at {duty * 100:.0f} %" for fout, duty in PWCL_POINTS
                   if (fout, duty) not in self.slopes]
        if missing:
            raise ModelError(f"PWCL plant slope not fitted at {', '.join(missing)}")
        missing = [f"{fout / 1e6:.0f} MHz" for fout in PWCL_FREQUENCIES if fout not in self.stage_delays]
        if missing:
            raise ModelError(f"PWCL control stage delay not fitted at {', '.join(missing)}")
        return [PwclCase(fout, duty, self.slopes[(fout, duty)]) for fout, duty in PWCL_POINTS]


PWCL_FREQUENCIES = (500e6, 1e9)
PWCL_POINTS = tuple((fout, duty) for fout in PWCL_FREQUENCIES for duty in (0.40, 0.60))
PWCL_PUMP_CURRENT_A = 40e-6
PWCL_PUMP_C_F = 2.5e-12
PWCL_C1_F = 5e-12
PWCL_ZERO_S = 60e3 * 5e-12
PWCL_C2_POLE_HZ = 13e6


def pwcl_timing(case, pwcl):
    """(pump pole, loop delay) in s, once the fit is checked."""
    if case.fout_hz not in pwcl.stage_delays:
        raise ModelError(f"PWCL control stage delay not fitted at {case.fout_hz / 1e6:.0f} MHz")
    stage_delay_s = pwcl.stage_delays[case.fout_hz]
    values = (pwcl.pump_gain_v, pwcl.gm_s, case.slope_per_v, stage_delay_s, pwcl.chain_delay_s)
    if not all(math.isfinite(value) for value in values) or min(values[:3]) <= 0 or min(values[3:]) < 0:
        raise ModelError(f"PWCL fit out of range: gain {values[0]:.3g} V, Gm {values[1]:.3g} S, "
                         f"slope {values[2]:.3g} per V, delays {values[3]:.3g} and {values[4]:.3g} s")

    # the pump pole is R_eff C with R_eff = Kp / (Ip + In), both pump currents being 20 uA
    pump_pole_s = pwcl.pump_gain_v / PWCL_PUMP_CURRENT_A * PWCL_PUMP_C_F

    # cp2 sees the 50 % reference at fout / 2, so the sampling delay is taken as one period of fout / 2
    return pump_pole_s, stage_delay_s + pwcl.chain_delay_s + 2 / case.fout_hz


def pwcl_loop_gain(s, case, pwcl, zero_s=PWCL_ZERO_S, c2_pole_hz=PWCL_C2_POLE_HZ):
    """L(s) = Kp S Gm / (s C1) with the pump pole, the zero, the C2 pole and the loop's delay."""
    pump_pole_s, delay_s = pwcl_timing(case, pwcl)
    integrator = pwcl.pump_gain_v * case.slope_per_v * pwcl.gm_s / (s * PWCL_C1_F)
    return (integrator * (1 + s * zero_s) / (1 + s * pump_pole_s) / (1 + s / (2 * math.pi * c2_pole_hz))
            * np.exp(-s * delay_s))


def pwcl_margins(pwcl):
    """(case, crossover Hz, phase margin in degrees) for every PWCL case of one corner's fit."""
    found = []
    for case in pwcl.cases():
        gain = lambda s, case=case: pwcl_loop_gain(s, case, pwcl)
        found.append((case, crossover_hz(gain), phase_margin_deg(gain)))
    return found


def pwcl_settling_s(case, pwcl, band=0.1, step_s=0.1e-9, horizon_s=10e-6, zero_s=PWCL_ZERO_S,
                    c2_pole_hz=PWCL_C2_POLE_HZ):
    """Time after a step of the input duty until the load's error stays within band of the step, from the
    closed loop 1 / (1 + L) stepped in time (forward Euler, the delay as a shift of whole steps)."""
    pump_pole_s, delay_s = pwcl_timing(case, pwcl)
    delay_steps = round(delay_s / step_s)
    integrator_gain = pwcl.gm_s / PWCL_C1_F
    c2_rate = 2 * math.pi * c2_pole_hz

    # the error at the load, its delayed copy driving the pump, the pump's lag, the integrator and C2's pole
    steps = int(horizon_s / step_s)
    error = np.empty(steps)
    pump = integral = filtered = 0.0
    for k in range(steps):
        error[k] = 1.0 - case.slope_per_v * filtered
        sensed = error[k - delay_steps] if k >= delay_steps else 0.0
        pump_rate = (pwcl.pump_gain_v * sensed - pump) / pump_pole_s
        control = integrator_gain * (integral + zero_s * pump)
        integral += step_s * pump
        filtered += step_s * c2_rate * (control - filtered)
        pump += step_s * pump_rate
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside) or outside[-1] == steps - 1:
        raise ModelError(f"PWCL at {case.fout_hz / 1e6:.0f} MHz does not settle within {horizon_s * 1e6:g} us")
    return (outside[-1] + 1) * step_s
