"""Parameters of the phase-domain model (model/rodoc_phase.va) from block measurements."""

import math
from dataclasses import dataclass

import numpy as np

from rodoc.phase import MeasurementError, resample, wrap_deg

LINES = 8
MID = 6
NOMINAL_DEG = 360.0 / LINES
BOLTZMANN_OVER_Q = 8.617333e-5


class FitError(MeasurementError):
    """The measurements cannot give a model parameter."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{what} must be finite numbers, got {values!r}")
    return array


def thermal_voltage(temp_c):
    temp = float(temp_c)
    if not temp > -273.15:
        raise FitError(f"temperature {temp_c!r} C is below absolute zero")
    return BOLTZMANN_OVER_Q * (temp + 273.15)


# Octet lines

def line_lags(phases_deg):
    """Lag of each line behind its nominal place, degrees.

    phases_deg[n] is phi_n of cos(w*t + phi_n) of line n, which should lag line 0
    by 45*n degrees. The lags are referred to the mean of the four 0-degree lines,
    so that only spacing errors remain. Returns (zero lags of lines 0, 2, 4, 6;
    lags of the 45-degree lines 1, 3, 5, 7).
    """
    phases = _finite(phases_deg, "line phases")
    if phases.shape != (LINES,):
        raise FitError(f"expected {LINES} line phases, got {phases.shape[0] if phases.ndim == 1 else phases.shape}")
    relative = np.array([wrap_deg(phases[0] - phases[n] - NOMINAL_DEG * n) for n in range(LINES)])
    relative -= relative[0::2].mean()
    return relative[0::2], relative[1::2]


@dataclass(frozen=True)
class LineFit:
    lag: tuple
    step: tuple
    bow: tuple
    zero: tuple
    residual_deg: float

    def parameters(self):
        names = {}
        for k in range(4):
            names[f"lag{k}"] = self.lag[k]
            names[f"step{k}"] = self.step[k]
            names[f"bow{k}"] = self.bow[k]
            names[f"zero{2 * k}"] = self.zero[k]
        return names


def fit_lines(codes, phases_by_code):
    """lag, step and bow of each 45-degree line and the 0-degree lags, from line phases at three or more codes.

    codes[i] is the code of every adder in run i, phases_by_code[i] the eight line
    phases there. The 45-degree lag against code is fitted as
    lag + step*(code - 6) + bow*(code - 6)^2; the 0-degree lags are those at
    mid-scale, which must be among the codes.
    """
    codes = _finite(codes, "codes")
    if len(set(codes.tolist())) < 3:
        raise FitError(f"three different codes are needed for lag, step and bow, got {codes.tolist()}")
    if MID not in codes.tolist():
        raise FitError(f"mid-scale code {MID} is not among {codes.tolist()}")
    if len(phases_by_code) != len(codes):
        raise FitError(f"{len(codes)} codes but {len(phases_by_code)} sets of phases")
    lags = np.array([line_lags(phases)[1] for phases in phases_by_code])
    offset = codes - MID
    basis = np.column_stack([np.ones_like(offset), offset, offset**2])
    solution, _, _, _ = np.linalg.lstsq(basis, lags, rcond=None)
    residual = float(np.max(np.abs(basis @ solution - lags)))
    step = solution[1]
    if np.any(step <= 0):
        bad = [k for k in range(4) if step[k] <= 0]
        raise FitError(f"45-degree line of adder {bad} does not lag more at higher codes (step {step.round(4).tolist()} deg)")
    zero, _ = line_lags(phases_by_code[codes.tolist().index(MID)])
    return LineFit(
        lag=tuple(float(v) for v in solution[0]),
        step=tuple(float(v) for v in solution[1]),
        bow=tuple(float(v) for v in solution[2]),
        zero=tuple(float(v) for v in zero),
        residual_deg=residual,
    )


def model_lags(fit, codes):
    """The model's lags of the 45-degree lines at the given codes."""
    return [fit.lag[k] + fit.step[k] * (codes[k] - MID) + fit.bow[k] * (codes[k] - MID) ** 2 for k in range(4)]


def gap_errors(fit, codes):
    """The model's gap errors (gap_low, gap_high) of each adder."""
    lags = model_lags(fit, codes)
    zero = list(fit.zero) + [fit.zero[0]]
    return [(lags[k] - zero[k], zero[k + 1] - lags[k]) for k in range(4)]


def coherence(gaps):
    """Share of the fourth-harmonic sum that survives spacing errors e: the mean of cos(4e) over the eight gaps."""
    values = [math.cos(4 * math.radians(e)) for pair in gaps for e in pair]
    return sum(values) / len(values)


# Periodic waveforms

@dataclass(frozen=True)
class Template:
    """One period of a line waveform: dc plus harmonics h*cos(n*w*t + arg h), line 0's fundamental at phase 0."""

    frequency: float
    dc: float
    harmonics: tuple

    @property
    def amplitude(self):
        return abs(self.harmonics[0])

    def value(self, time, delay=0.0, scale=1.0):
        phase = 2 * np.pi * self.frequency * (np.asarray(time, dtype=float) - delay)
        result = np.full_like(phase, self.dc)
        for order, harmonic in enumerate(self.harmonics, start=1):
            result += scale * abs(harmonic) * np.cos(order * phase + np.angle(harmonic))
        return result



def periodic_template(time, columns, delays, frequency, window, orders=5, points=64):
    """Mean waveform of several lines over one period, each moved back by its own delay.

    columns[n] is line n sampled at time; delays[n] is how far it should lag the
    template. The window must hold whole periods. Each line is resampled on a
    uniform grid of its own period and the lines are averaged.
    """
    time = _finite(time, "time")
    frequency = float(frequency)
    t0, t1 = (float(t) for t in window)
    periods = (t1 - t0) * frequency
    if abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise FitError(f"window [{t0:.6g}, {t1:.6g}] s is not a whole number of {frequency:.6g} Hz periods")
    slack = 1e-9 * (t1 - t0)
    if time[0] > t0 + slack or time[-1] < t1 - slack:
        raise FitError(f"data cover [{time[0]:.6g}, {time[-1]:.6g}] s, not the window [{t0:.6g}, {t1:.6g}] s")
    if len(columns) != len(delays) or not len(columns):
        raise FitError(f"{len(columns)} waveforms but {len(delays)} delays")
    count = int(round(periods)) * points
    grid = np.arange(count) / count * (t1 - t0)
    mean = np.zeros(count)
    for column, delay in zip(columns, delays):
        values = _finite(column, "waveform")
        if values.shape != time.shape:
            raise FitError("a waveform and its time axis differ in length")
        # sample the line at grid + delay, folded into the window
        at = t0 + np.mod(grid + float(delay), t1 - t0)
        mean += resample(time, values, at)
    mean /= len(columns)
    spectrum = np.fft.rfft(mean) / count
    cycles = int(round(periods))
    harmonics = []
    for order in range(1, orders + 1):
        # phase of the grid start t0 removed, so that the template starts at time zero
        turn = np.exp(-2j * np.pi * order * frequency * t0)
        harmonics.append(complex(2 * spectrum[order * cycles] * turn))
    return Template(frequency, float(spectrum[0].real), tuple(harmonics))


def harmonics_at(time, values, frequency, window, orders=5, delay=0.0):
    """Complex harmonics of one waveform over whole periods, referred to time zero less delay."""
    template = periodic_template(time, [values], [delay], frequency, window, orders)
    return np.array(template.harmonics)


def predistort(template, received, limit=2.0):
    """Source harmonics that make a linear path deliver the template, given what it delivered from the template itself."""
    wanted = np.array(template.harmonics)
    received = np.asarray(received, dtype=complex)
    if received.shape != wanted.shape:
        raise FitError(f"{len(wanted)} harmonics wanted, {received.size} received")
    if np.any(np.abs(received) < np.abs(wanted) / limit) or np.any(np.abs(received) > np.abs(wanted) * limit):
        ratio = np.round(np.abs(received / np.where(wanted == 0, 1, wanted)), 3).tolist()
        raise FitError(f"the path delivers {ratio} of the wanted harmonics, beyond a factor of {limit:g}")
    return Template(template.frequency, template.dc, tuple(complex(h) for h in wanted * wanted / received))


# Detector

@dataclass(frozen=True)
class Crossing:
    product: float
    mux_gain: float
    sense: int


def comparator_crossing(product, filtered, cmp):
    """Where cmp switches in a DC sweep of one quadrant's product.

    product and filtered are p - n and lp_p - lp_n (the comparator input) at
    each point. Returns the product at the switch, the slope of the comparator
    input against the product there, and the sense (+1 when cmp is high above the
    switching point).
    """
    product = _finite(product, "product")
    filtered = _finite(filtered, "comparator input")
    cmp = _finite(cmp, "cmp")
    if not (len(product) == len(filtered) == len(cmp)) or len(product) < 4:
        raise FitError("a sweep needs at least four points of product, comparator input and cmp")
    if np.ptp(cmp) < 0.5:
        raise FitError(f"cmp does not switch over the sweep (swing {np.ptp(cmp):.3g} V)")
    half = 0.5 * (cmp.max() + cmp.min())
    flips = np.flatnonzero(np.diff((cmp > half).astype(int)))
    if len(flips) != 1:
        raise FitError(f"cmp switches {len(flips)} times over the sweep, expected once")
    k = int(flips[0])
    fraction = (half - cmp[k]) / (cmp[k + 1] - cmp[k])
    at = product[k] + fraction * (product[k + 1] - product[k])
    slope = np.polyfit(product, filtered, 1)[0]
    if not abs(slope) > 0:
        raise FitError("the comparator input does not follow the product")
    rising = (cmp[k + 1] - cmp[k]) * (product[k + 1] - product[k]) > 0
    return Crossing(float(at), float(abs(slope)), 1 if rising else -1)


def comparator_input(product, crossing):
    """The comparator input in the model's sense: positive when cmp is high."""
    return crossing.sense * crossing.mux_gain * (np.asarray(product, dtype=float) - crossing.product)


@dataclass(frozen=True)
class DetectorFit:
    gain: float
    skew_deg: float
    offset: float
    residual: float


def fit_detector(readings):
    """Slope, skew and offset of one quadrant from comparator-input readings.

    readings maps (swap, shift_deg) to the comparator input in volts, with the
    45-degree line moved later by shift_deg against ideal neighbours. The model
    reads sigma*det_gain*(gap_high - gap_low + skew) + offset with sigma = +1
    for swap low and -1 for swap high, and the shift s makes
    gap_high - gap_low = -2*s.
    """
    if len(readings) < 3:
        raise FitError(f"at least three readings are needed, got {len(readings)}")
    rows, values = [], []
    for (swap, shift), value in readings.items():
        if swap not in (0, 1):
            raise FitError(f"swap must be 0 or 1, got {swap!r}")
        sigma = 1.0 - 2.0 * swap
        rows.append([-2.0 * sigma * float(shift), sigma, 1.0])
        values.append(float(value))
    rows = _finite(rows, "shifts")
    values = _finite(values, "readings")
    if np.linalg.matrix_rank(rows) < 3:
        raise FitError("the readings need two shifts and both swap states")
    (gain, skewed, offset), _, _, _ = np.linalg.lstsq(rows, values, rcond=None)
    if not gain > 0:
        raise FitError(f"the comparator input falls as the 0-to-45 gap grows (slope {gain:.4g} V/deg)")
    residual = float(np.max(np.abs(rows @ np.array([gain, skewed, offset]) - values)))
    return DetectorFit(float(gain), float(skewed / gain), float(offset), residual)


def time_constant(time, values, step_at):
    """Time from a step until the response has covered 1 - 1/e of its change.

    The levels before and after are the means over the last fifth of the span
    before the step and the last fifth of the record.
    """
    time = _finite(time, "time")
    values = _finite(values, "response")
    if time.shape != values.shape or len(time) < 10:
        raise FitError("a step response needs at least ten points of time and value")
    before = (time < step_at) & (time >= time[0] + 0.8 * (step_at - time[0]))
    after = time >= time[-1] - 0.2 * (time[-1] - step_at)
    if before.sum() < 2 or after.sum() < 2:
        raise FitError("too few points before the step or at the end of the record")
    start, final = values[before].mean(), values[after].mean()
    change = final - start
    if not abs(change) > 0:
        raise FitError("the response does not move after the step")
    progress = (values - start) / change
    late = np.flatnonzero((time > step_at) & (progress >= 1 - math.exp(-1)))
    if not len(late):
        raise FitError("the response never covers 1 - 1/e of its change")
    k = int(late[0])
    if k == 0 or time[k - 1] < step_at:
        return float(time[k] - step_at)
    fraction = (1 - math.exp(-1) - progress[k - 1]) / (progress[k] - progress[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]) - step_at)


# Conversion gain

def drive_db(swing_vt, swing_ref, swing_knee, swing_slope, swing_curvature):
    """Fourth-harmonic drive of the class-C core in dB against its value at swing_ref.

    Down to swing_knee it is slope*L + curvature*L^2 with L = ln(swing/swing_ref);
    below the knee it falls as the fourth power of the swing.
    """
    x = np.maximum(np.asarray(swing_vt, dtype=float), 1e-3)
    knee = np.asarray(swing_knee, dtype=float)
    level = np.log(np.maximum(x, knee) / swing_ref)
    below = 80.0 * np.log10(np.minimum(x / knee, 1.0))
    return swing_slope * level + swing_curvature * level**2 + below


def compression(prf_dbm, psat_dbm, sharpness):
    """Rapp's law of the RF input amplitude a in units of its limit: (1 + a^(2p))^(-1/(2p))."""
    amplitude = 10.0 ** ((np.asarray(prf_dbm, dtype=float) - np.asarray(psat_dbm, dtype=float)) / 20.0)
    order = 2.0 * np.asarray(sharpness, dtype=float)
    return (1.0 + amplitude**order) ** (-1.0 / order)


@dataclass(frozen=True)
class GainFit:
    cg0: float
    swing_knee: float
    swing_slope: float
    swing_curvature: float
    psat_dbm: float
    psat_sharpness: float
    residual_db: float


def model_gain(fit, swing_ref, swing_vt, prf_dbm, spacing=1.0):
    """The model's conversion gain in dB, as rodoc_phase computes it."""
    return (
        fit.cg0
        + drive_db(swing_vt, swing_ref, fit.swing_knee, fit.swing_slope, fit.swing_curvature)
        + 20.0 * np.log10(spacing * compression(prf_dbm, fit.psat_dbm, fit.psat_sharpness))
    )


PSAT_RANGE = (-40.0, 30.0)
SHARPNESS_RANGE = (0.3, 30.0)
MIN_COMPRESSION_DB = 0.5


def fit_gain(points, swing_ref):
    """The conversion-gain parameters from core runs (swing in kT/q, RF dBm, gain dB).

    Three or more swings and three or more RF levels are needed. For each
    psat_dbm and psat_sharpness on a grid, cg0, swing_slope and swing_curvature
    follow by linear least squares; the grid is refined three times around its
    best point. swing_knee is the smallest swing run, the edge of what the
    runs cover. A psat_dbm on the edge of the first grid is refused, because
    the runs do not bound it, and so are runs that hardly compress.
    """
    data = _finite([[s, p, g] for s, p, g in points], "gain points")
    if data.ndim != 2 or data.shape[1] != 3:
        raise FitError("each gain point is (swing, RF level, gain)")
    swing, prf, gain = data.T
    if np.any(swing <= 0):
        raise FitError(f"LO swings must be positive, got {swing.tolist()}")
    if len(np.unique(np.round(swing, 2))) < 3:
        raise FitError("three LO swings at least are needed for swing_slope and swing_curvature")
    if len(np.unique(prf)) < 3:
        raise FitError("three RF levels at least are needed for psat_dbm and psat_sharpness")
    swing_ref = float(swing_ref)
    if not swing_ref > 0:
        raise FitError(f"swing_ref must be positive, got {swing_ref}")
    knee = float(swing.min())
    level = np.log(swing / swing_ref)
    basis = np.column_stack([np.ones_like(level), level, level**2])

    def solve(psat, sharpness):
        rest = gain[:, None] - 20 * np.log10(compression(prf[:, None], psat[None, :], sharpness[None, :]))
        solution = np.linalg.lstsq(basis, rest, rcond=None)[0]
        rms = np.sqrt(((basis @ solution - rest) ** 2).mean(axis=0))
        return solution, rms

    psats = np.linspace(*PSAT_RANGE, 141)
    sharpnesses = np.geomspace(*SHARPNESS_RANGE, 61)
    for refinement in range(4):
        grid_psat, grid_sharpness = (a.ravel() for a in np.meshgrid(psats, sharpnesses, indexing="ij"))
        solution, rms = solve(grid_psat, grid_sharpness)
        best = int(np.argmin(rms))
        i, j = np.unravel_index(best, (len(psats), len(sharpnesses)))
        # a sharpness at the top of its range is a hard limit, which the law still describes
        if refinement == 0 and (i in (0, len(psats) - 1) or j == 0):
            which = "psat_dbm" if i in (0, len(psats) - 1) else "psat_sharpness"
            raise FitError(f"{which} runs to the end of its search range: the runs do not bound it")
        cg0, slope, curvature = solution[:, best]
        result = GainFit(float(cg0), knee, float(slope), float(curvature), float(psats[i]),
                         float(sharpnesses[j]), float(rms[best]))
        psats = np.linspace(psats[max(i - 1, 0)], psats[min(i + 1, len(psats) - 1)], 21)
        sharpnesses = np.geomspace(sharpnesses[max(j - 1, 0)], sharpnesses[min(j + 1, len(sharpnesses) - 1)], 21)
    # without a compressed run psat_dbm is only a bound
    top = float(20 * np.log10(compression(prf.max(), result.psat_dbm, result.psat_sharpness)))
    if top > -MIN_COMPRESSION_DB:
        raise FitError(f"the runs compress only {-top:.3f} dB up to {prf.max():g} dBm, so psat_dbm is not bounded")
    return result


def p1db(prf_dbm, gain_db):
    """Input level at which the gain has fallen 1 dB below its value at the lowest level."""
    prf = _finite(prf_dbm, "RF levels")
    gain = _finite(gain_db, "gains")
    if prf.shape != gain.shape or len(prf) < 2:
        raise FitError("a compression curve needs two or more points of level and gain")
    if np.any(np.diff(prf) <= 0):
        raise FitError("RF levels must rise")
    drop = gain[0] - gain
    over = np.flatnonzero(drop >= 1.0)
    if not len(over):
        raise FitError(f"the gain falls only {drop.max():.3f} dB up to {prf[-1]:g} dBm")
    k = int(over[0])
    fraction = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(prf[k - 1] + fraction * (prf[k] - prf[k - 1]))


# Model card

PARAMETER_ORDER = (
    ["vlogic", "codes"]
    + [f"{name}{k}" for name in ("lag", "step", "bow") for k in range(4)]
    + ["zero0", "zero2", "zero4", "zero6", "det_gain"]
    + [f"offset{k}" for k in range(4)]
    + [f"skew{k}" for k in range(4)]
    + ["det_tau", "cmp_width", "cg0", "swing_ref", "swing_knee", "swing_slope", "swing_curvature"]
    + ["psat_dbm", "psat_sharpness"]
)


def model_card(name, parameters):
    """A .model card for rodoc_phase with the parameters in a fixed order."""
    unknown = sorted(set(parameters) - set(PARAMETER_ORDER))
    if unknown:
        raise FitError(f"not parameters of rodoc_phase: {unknown}")
    lines = [f".model {name} rodoc_phase"]
    for key in PARAMETER_ORDER:
        if key in parameters:
            value = float(parameters[key])
            if not math.isfinite(value):
                raise FitError(f"{key} is not finite")
            lines.append(f"+ {key}={value:.8g}")
    return "\n".join(lines) + "\n"
