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
STRESS_WINDOW = (1.5e-9, 2.5e-9)


class PostError(Exception):
    pass


def _column(waves, *names):
    for name in names:
        try:
            return waves.column(name)
        except MeasurementError:
            continue
    raise PostError(f"{waves.path}: none of {', '.join(names)} in the file")


def _node(waves, node):
    if node == "0":
        return np.zeros_like(waves.time)
    return _column(waves, node, f"v({node})")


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


def chain(folder):
    waves = read_wrdata(folder / "chain.txt")
    tones = measure_tones(waves, ["ifl_p", "ifl_n"], {"if": 1e9, "lo": 20e9}, WINDOW)
    cg = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], RF_AVAILABLE_W)
    isolation = figures.lo_isolation(tones["ifl_p"]["lo"], tones["ifl_n"]["lo"], LO_AVAILABLE_W)
    supply = -time_average(waves, _column(waves, "i(vcc)", "vcc#branch"), WINDOW)
    (vce_min, low_path), _ = vce_extremes(waves, WINDOW)
    print(f"cg_db = {cg:.4f}")
    print(f"ivcc_ma = {supply * 1e3:.4f}")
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


BENCHES = {"chain": chain, "stress": stress}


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
