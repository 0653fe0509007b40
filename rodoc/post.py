"""Figures of the plain-deck benches, read from the files their decks write.

Run after the deck in its own folder: python3 -m rodoc.post BENCH [FOLDER].
Prints 'name = number' lines; any missing or garbled input is an error.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from rodoc import figures, netlist
from rodoc.phase import MeasurementError, measure_tones, read_wrdata

RF_AVAILABLE_W = 1e-6
LO_AVAILABLE_W = 1e-3
WINDOW = (2e-9, 3e-9)
STRESS_WINDOW = (1.2e-9, 2.2e-9)
CORE_BASES = [f"xr.lo{k}" for k in range(8)]
BOLTZMANN_OVER_Q = 8.617333e-5


class PostError(Exception):
    pass


def column(waves, *names):
    for name in names:
        try:
            return waves.column(name)
        except MeasurementError:
            continue
    raise PostError(f"{waves.path}: none of {', '.join(names)} in the file")


def _node(waves, node):
    if node == "0":
        return np.zeros_like(waves.time)
    return column(waves, node, f"v({node})")


def _window(waves, window):
    t0, t1 = window
    inside = (waves.time >= t0 - 1e-15) & (waves.time <= t1 + 1e-15)
    if inside.sum() < 10:
        raise PostError(f"{waves.path}: fewer than 10 samples in {t0:g} to {t1:g} s")
    return inside


def time_average(waves, values, window):
    """Average over the window by the trapezoid rule (transient steps are not uniform)."""
    inside = _window(waves, window)
    t = waves.time[inside]
    return float(np.trapezoid(values[inside], t) / (t[-1] - t[0]))


def vce_extremes(waves, window, fixture=netlist.FIXTURE):
    """Smallest and largest collector-emitter voltage of every npn13G2, with their device paths."""
    inside = _window(waves, window)
    terminals = netlist.bench_terminals(fixture)
    if not terminals:
        raise PostError("no npn13G2 found in the bench")
    low, high = (np.inf, ""), (-np.inf, "")
    for path, collector, emitter in terminals:
        vce = (_node(waves, collector) - _node(waves, emitter))[inside]
        low = min(low, (float(vce.min()), path))
        high = max(high, (float(vce.max()), path))
    return low, high


def limiter_swing_ratio(waves, window, positive, negative, top):
    """Differential swing of a limiting pair over its full I*R, from its collector waveforms.

    Each side carries half the tail on average, so I*R is twice the mean drop of
    one collector below the load's top node.
    """
    inside = _window(waves, window)
    plus = _node(waves, positive)[inside]
    minus = _node(waves, negative)[inside]
    supply = _node(waves, top)[inside]
    full = 2 * float(np.mean(supply - plus))
    if full <= 0:
        raise PostError(f"{positive}: no drop across its load")
    difference = plus - minus
    return (float(difference.max()) - float(difference.min())) / 2 / full


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (float(temp_c) + 273.15)


def chain(folder):
    waves = read_wrdata(folder / "chain.txt")
    tones = measure_tones(waves, ["ifl_p", "ifl_n"], {"if": 1e9, "lo": 20e9}, WINDOW)
    cg = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], RF_AVAILABLE_W)
    isolation = figures.lo_isolation(tones["ifl_p"]["lo"], tones["ifl_n"]["lo"], LO_AVAILABLE_W)
    vcc_current = -column(waves, "i(vcc)", "vcc#branch")
    supply = time_average(waves, vcc_current, WINDOW)
    (vce_min, low_path), _ = vce_extremes(waves, WINDOW)
    bases = measure_tones(waves, CORE_BASES, {"lo": 20e9}, WINDOW)
    swing = min(bases[name]["lo"].amplitude for name in CORE_BASES)
    if "SIGNOFF_TEMP" not in os.environ:
        raise PostError("SIGNOFF_TEMP is not set (run through signoff)")
    print(f"cg_db = {cg:.4f}")
    print(f"ivcc_ma = {supply * 1e3:.4f}")
    print(f"lo_swing_mv = {swing * 1e3:.2f}")
    print(f"lo_swing_vt = {swing / thermal_voltage(os.environ['SIGNOFF_TEMP']):.3f}")
    ratios = [
        limiter_swing_ratio(waves, WINDOW, f"xr.xlo.xd{k}.c1", f"xr.xlo.xd{k}.c2", "vcc") for k in range(8)
    ]
    print(f"limiter_swing_ratio = {min(ratios):.3f}")
    print(f"vce_min_v = {vce_min:.4f}")
    print(f"lo_if_isolation_db = {isolation.isolation_db:.3f}")
    print(f"* lowest Vce in {low_path}")


def stress(folder):
    highest = (-np.inf, "")
    for case in ("det_on", "det_off"):
        waves = read_wrdata(folder / f"stress_{case}.txt")
        _, high = vce_extremes(waves, STRESS_WINDOW)
        print(f"vce_max_{case}_v = {high[0]:.4f}")
        highest = max(highest, high)
    print(f"vce_max_v = {highest[0]:.4f}")
    print(f"* highest Vce in {highest[1]}")


# loops of the stability bench: (name, file index of the return node, of the controlling node)
LOOPS = [("classc_line0", 0, 1), ("classc_line1", 2, 3), ("bias_core", 4, 5)]
STEP_AT = 1.5e-9
LO_PERIOD = 50e-12


def read_ac(path):
    """Complex node voltages of an AC sweep written by wrdata (two columns a vector)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0].lower() != "frequency":
        raise PostError(f"{path}: expected a header that starts with 'frequency' and data rows")
    names = lines[0][1:]
    if len(names) % 2 or names[0::2] != names[1::2]:
        raise PostError(f"{path}: the header does not name each complex vector twice")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise PostError(f"{path}: a non-numeric value in the data") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise PostError(f"{path}: garbled or truncated data rows")
    return data[:, 0], [data[:, 1 + k] + 1j * data[:, 2 + k] for k in range(0, len(names), 2)]


def loop_gain(return_run, control_run, return_node, control_node):
    """Loop gain from two current injections, at the return node and at the controlling node.

    The loop's controlled current G*v(control) leaves the return node; the rest
    of the network is taken as reciprocal. Run 1 injects at the return node,
    run 2 at the controlling node; T = G*v1c / (1 - G*v1c).
    """
    v1r, v1c = return_run[return_node], return_run[control_node]
    v2r, v2c = control_run[return_node], control_run[control_node]
    denominator = v1c * v2r - v1r * v2c
    if np.any(denominator == 0):
        raise PostError("loop gain: the two injections are not independent")
    transconductance = (v2r - v1c) / denominator
    product = transconductance * v1c
    return product / (1 - product)


def phase_margin(frequency, gain):
    """Phase margin at the first unity crossing of |T|, or None when |T| stays below 1."""
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above[0]:
        if np.any(above):
            raise PostError("loop gain rises through unity: not a simple loop")
        return None, None
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) == 0:
        raise PostError("loop gain never falls to unity within the sweep")
    k = crossings[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    phase = np.unwrap(np.angle(gain))
    at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + np.degrees(at), crossing


def period_averages(time, values, start, stop, period=LO_PERIOD):
    edges = np.arange(start, stop - period / 2, period)
    centres, averages = [], []
    for left in edges:
        inside = (time >= left) & (time <= left + period)
        t = time[inside]
        averages.append(np.trapezoid(values[inside], t) / (t[-1] - t[0]))
        centres.append(left + period / 2)
    return np.array(centres), np.array(averages)


def step_settling(time, values, step_at=STEP_AT, band=0.05):
    """Settling time and overshoot of a step, on averages over whole LO periods."""
    centres, averages = period_averages(time, values, step_at - 0.5e-9, time[-1])
    before = averages[centres < step_at].mean()
    after = averages[centres > time[-1] - 0.5e-9].mean()
    size = after - before
    if abs(size) < 1e-6:
        raise PostError("the reference step moved the loop by less than 1 uV")
    error = (averages - after) / size
    outside = np.flatnonzero((np.abs(error) > band) & (centres > step_at))
    settle = (centres[outside[-1]] + LO_PERIOD / 2 - step_at) if len(outside) else 0.0
    # error is negative while the response is short of its final value
    overshoot = max(0.0, float(np.max(error[centres > step_at])))
    return settle, overshoot, size


def stability(folder):
    runs = [read_ac(folder / f"loop_{k}") for k in range(6)]
    frequency = runs[0][0]
    margins = []
    for name, return_index, control_index in LOOPS:
        gain = loop_gain(runs[return_index][1], runs[control_index][1], return_index, control_index)
        margin, crossing = phase_margin(frequency, gain)
        print(f"{name}_dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
        if margin is None:
            print(f"{name}_gain_max_db = {20 * np.log10(np.abs(gain).max()):.2f}")
            print(f"* {name}: |T| stays below 1, so it has no crossover")
            continue
        print(f"{name}_phase_margin_deg = {margin:.2f}")
        print(f"{name}_crossover_ghz = {crossing / 1e9:.4f}")
        margins.append(margin)
    if not margins:
        raise PostError("no loop with a unity crossing")
    print(f"phase_margin_deg = {min(margins):.2f}")

    waves = read_wrdata(folder / "step.txt")
    settle, overshoot, size = step_settling(waves.time, waves.column("v(xr.xlo.xd0.vb)"))
    print(f"step_settle_ns = {settle * 1e9:.3f}")
    print(f"step_overshoot_pct = {100 * overshoot:.2f}")
    print(f"step_size_mv = {size * 1e3:.3f}")


BENCHES = {"chain": chain, "stress": stress, "stability": stability}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](pathlib.Path(args.folder))
    except (MeasurementError, PostError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
