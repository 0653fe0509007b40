"""yield bench: the FSM's search through the phase-domain model over 500 mismatch draws."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from rodoc import cosim, figures, lopath, search
from rodoc.bench import LO_LINES, BenchError, Plan, Runner, Segment, logic_supply
from rodoc.phase import MeasurementError
from rodoc.post import time_average

SEEDS = (11, 12)
DRAWS = 500
DRAW_SEED = 2
LIMIT_DEG = 2.0
MID = search.TOP // 2
PRODUCTS = [(f"{lopath.DETECTOR}.p{k}", f"{lopath.DETECTOR}.n{k}") for k in range(4)]
SAVES = LO_LINES + [node for pair in PRODUCTS for node in pair]

# segments of every run: mid-scale with each swap; the nominal run adds both ends for the slopes
MID_SWAP0 = Segment((MID,) * 4, det_en=1, settle=1.25e-9, window=0.2e-9)
MID_SWAP1 = Segment((MID,) * 4, swap=1, det_en=1, settle=1.3e-9, window=0.1e-9)
LOW = Segment((0,) * 4, det_en=1, settle=0.5e-9, window=0.1e-9)
HIGH = Segment((search.TOP,) * 4, det_en=1, settle=0.5e-9, window=0.1e-9)
NOMINAL = Plan([MID_SWAP0, LOW, HIGH, MID_SWAP1])
SAMPLE = Plan([MID_SWAP0, MID_SWAP1])

MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)\s*$", re.M)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    text, count = MISMATCH_SECTIONS.subn(lambda m: f"{m.group(1)}{m.group(2)}_mismatch", text)
    if count != 5:
        raise BenchError(f"the header has {count} of the 5 model sections that take a mismatch draw")
    text, count = re.subn(r"^(\.option\s.*?)\bseed=\d+", rf"\g<1>seed={seed}", text, flags=re.M)
    if count != 1:
        raise BenchError("the header sets no seed to replace")
    return text


@dataclass
class Reading:
    """One window: the eight gap errors (deg) and the four products (V)."""

    gaps: np.ndarray
    products: np.ndarray

    @property
    def balance(self):
        """x_k: the 45-to-0 gap less the 0-to-45 gap of each adder, deg."""
        return np.array([self.gaps[2 * k + 1] - self.gaps[2 * k] for k in range(4)])


def node(waves, name):
    try:
        return waves.column(f"v({name})")
    except MeasurementError:
        return waves.column(name)


def read_window(waves, window):
    spacing = figures.octet_spacing(lopath.line_phases(waves, window))
    products = [time_average(waves, node(waves, p) - node(waves, n), window) for p, n in PRODUCTS]
    return Reading(np.array(spacing.gap_errors_deg), np.array(products))


def line_lags(gaps):
    """Lags of the eight lines behind their nominal places (deg), line 0 at zero."""
    return np.concatenate([[0.0], np.cumsum(gaps[:-1])])


@dataclass
class Detector:
    """Each quadrant's detector, referred to the comparator's decision."""

    gain: np.ndarray  # V/deg of balance as the comparator sees it
    offset: np.ndarray  # V at the comparator, swapped by swap
    skew: np.ndarray  # deg of balance that the swap does not cancel


def detector_of(swap0, swap1, slope, thresholds, sense):
    """Offsets and skews from the two swap readings at one code.

    With swap low the product is P + K*(x + skew), with swap high P - K*(x + skew),
    K being the product's slope; the comparator decides on sense*(product - threshold).
    """
    x = swap0.balance
    common = (swap0.products + swap1.products) / 2
    skew = (swap0.products - swap1.products) / (2 * slope) - x
    return Detector(sense * slope, sense * (common - thresholds), skew)


def slopes(readings):
    """Each quadrant's product slope against its balance, least squares over the readings (V/deg)."""
    x = np.array([r.balance for r in readings])
    m = np.array([r.products for r in readings])
    result = []
    for k in range(4):
        xs, ms = x[:, k] - x[:, k].mean(), m[:, k] - m[:, k].mean()
        if np.dot(xs, xs) <= 0:
            raise BenchError(f"quadrant {k}: the balance does not move with the code")
        result.append(np.dot(xs, ms) / np.dot(xs, xs))
    return np.array(result)


@dataclass
class Nominal:
    lags: np.ndarray  # eight lines at mid-scale
    steps: np.ndarray  # deg a code, each 45-degree line
    bows: np.ndarray  # deg a code squared
    detector: Detector


def nominal_of(mid, low, high, swap1, thresholds, sense):
    """The nominal run's parameters, and each quadrant's product slope (V/deg)."""
    gain = slopes([low, mid, high])
    if np.any(sense * gain <= 0):
        raise BenchError(f"the detector's sense is reversed in some quadrant: slopes {gain} V/deg, comparator sense {sense}")
    lags = [line_lags(r.gaps) for r in (low, mid, high)]
    odd = slice(1, 8, 2)
    low_lag, mid_lag, high_lag = (lag[odd] - lag[0:8:2] for lag in lags)
    steps = (high_lag - low_lag) / search.TOP
    bows = (high_lag + low_lag - 2 * mid_lag) / (2 * MID**2)
    return Nominal(line_lags(mid.gaps), steps, bows, detector_of(mid, swap1, gain, thresholds, sense)), gain


@dataclass
class Spread:
    line_deg: float
    offset_v: float
    skew_deg: float
    samples: int


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def spread_of(nominal_mid, nominal_detector, samples):
    """RMS deviations of the mismatch samples (Reading, Detector) from the nominal run.

    Each gap is the difference of two lines, so the line sigma is the gap's over sqrt(2).
    """
    gaps = np.array([reading.gaps - nominal_mid.gaps for reading, _ in samples])
    offsets = np.array([detector.offset - nominal_detector.offset for _, detector in samples])
    skews = np.array([detector.skew - nominal_detector.skew for _, detector in samples])
    return Spread(rms(gaps) / math.sqrt(2), rms(offsets), rms(skews), len(samples))


def draw(nominal, spread, count=DRAWS, seed=DRAW_SEED):
    """Model parameter sets: every line, offset and skew drawn about the nominal run."""
    rng = np.random.default_rng(seed)
    detector = nominal.detector
    gain = float(np.mean(detector.gain))
    # each quadrant's offset is scaled so that its balance point stays where its own slope puts it
    scale = gain / detector.gain
    sets = []
    for _ in range(count):
        lags = nominal.lags + rng.normal(0.0, spread.line_deg, 8)
        offsets = (detector.offset + rng.normal(0.0, spread.offset_v, 4)) * scale
        skews = detector.skew + rng.normal(0.0, spread.skew_deg, 4)
        parameters = {"det_gain": gain}
        for k in range(4):
            parameters[f"zero{2 * k}"] = lags[2 * k]
            parameters[f"lag{k}"] = lags[2 * k + 1]
            parameters[f"step{k}"] = nominal.steps[k]
            parameters[f"bow{k}"] = nominal.bows[k]
            parameters[f"offset{k}"] = offsets[k]
            parameters[f"skew{k}"] = skews[k]
        sets.append({name: float(value) for name, value in parameters.items()})
    return sets


def passed(errors, limit=LIMIT_DEG):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("no residuals, or residuals that are not numbers")
    return 100.0 * float(np.mean(np.abs(errors) <= limit))


# transistor runs

def measure(runner, vdd_logic):
    thresholds, sense = lopath.comparator_thresholds(runner, vdd_logic)
    waves = runner.run("nominal", NOMINAL, SAVES)
    mid, low, high, swap1 = (read_window(waves, window) for window in NOMINAL.windows())
    nominal, slope = nominal_of(mid, low, high, swap1, np.array(thresholds), sense)

    header = open(runner.header).read()
    nominal_header = runner.header
    samples = []
    for seed in SEEDS:
        path = runner.folder / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(header, seed))
        runner.header = str(path)
        try:
            waves = runner.run(f"seed{seed}", SAMPLE, SAVES)
        finally:
            runner.header = nominal_header
        swap0, swap1 = (read_window(waves, window) for window in SAMPLE.windows())
        samples.append((swap0, detector_of(swap0, swap1, slope, np.array(thresholds), sense)))
    return nominal, mid, spread_of(mid, nominal.detector, samples), samples


def report(nominal, spread, samples):
    print(f"det_gain_mv_per_deg = {1e3 * float(np.mean(nominal.detector.gain)):.4f}")
    for k in range(4):
        print(f"adder{k}_step_deg = {nominal.steps[k]:.4f}")
        print(f"adder{k}_offset_mv = {1e3 * nominal.detector.offset[k]:.4f}")
        print(f"adder{k}_skew_deg = {nominal.detector.skew[k]:.4f}")
    for index, (reading, detector) in enumerate(samples):
        print(f"seed{SEEDS[index]}_worst_gap_error_deg = {figures.signed_worst(reading.gaps):.4f}")
        print(f"seed{SEEDS[index]}_worst_skew_deg = {figures.signed_worst(detector.skew):.4f}")
    print(f"sigma_line_deg = {spread.line_deg:.4f}")
    print(f"sigma_offset_mv = {1e3 * spread.offset_v:.4f}")
    print(f"sigma_skew_deg = {spread.skew_deg:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        runner = Runner()
        vdd_logic = logic_supply()
        nominal, _, spread, samples = measure(runner, vdd_logic)
        report(nominal, spread, samples)
        sets = draw(nominal, spread)
        outcomes = cosim.search_many(sets, vdd_logic, runner.folder)
        errors = [outcome.err_deg for outcome in outcomes]
        kept = [[result.code for result in cosim.expected(parameters)] for parameters in sets]
        reference = [cosim.model_err(parameters, codes) for parameters, codes in zip(sets, kept)]
        agree = sum(list(outcome.codes) == codes for outcome, codes in zip(outcomes, kept))
        print(f"draws = {len(sets)}")
        print(f"reference_pass_pct = {passed(reference):.2f}")
        print(f"fsm_agrees_pct = {100.0 * agree / len(sets):.2f}")
        print(f"range_end_pct = {100.0 * np.mean([any(outcome.range_end) for outcome in outcomes]):.2f}")
        print(f"residual_p95_deg = {float(np.percentile(np.abs(errors), 95)):.4f}")
        print(f"pass_pct = {passed(errors):.2f}")
    except (BenchError, MeasurementError, cosim.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
