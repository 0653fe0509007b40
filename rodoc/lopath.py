"""LO-path command benches: the octet spacing of the transistor circuit.

python3 -m rodoc.lopath untrimmed|trim_range, run by signoff in the bench's
folder. Every figure comes from ngspice runs of the whole receiver with the
RF source off; each prints 'name = number'.
"""

import argparse
import sys

import numpy as np

from rodoc import figures, qsearch, search
from rodoc.bench import LO_HZ, LO_LINES, ROOT, BenchError, Plan, Runner, Segment, first
from rodoc.phase import MeasurementError, measure_tones, read_wrdata

MO = ("xr.xlo.xdet.mo_p", "xr.xlo.xdet.mo_n")
RF_AVAILABLE_W = 1e-6
LO_AVAILABLE_W = 1e-3

MID = 6
# LO-path runs without RF: 1e-3 halves the run time (the 81 GHz chain keeps 1e-4)
LO_RELTOL = 1e-3


def line_phases(waves, window, frequency=LO_HZ):
    tones = measure_tones(waves, LO_LINES, {"lo": frequency}, window)
    return [tones[name]["lo"].phase_deg for name in LO_LINES]


def adder_gap(phases, adder):
    """Delay from 0-degree line 2k to the 45-degree line 2k+1, degrees."""
    return figures.wrap_deg(phases[2 * adder] - phases[2 * adder + 1])


def untrimmed(runner):
    balun = ["xr.xlo.bal_p", "xr.xlo.bal_n"]
    polyphase = ["xr.xlo.ip", "xr.xlo.qp", "xr.xlo.in", "xr.xlo.qn"]
    adders = [f"xr.xlo.a{n}p" for n in range(8)]
    plan = Plan([Segment((MID,) * 4, settle=1.5e-9, window=0.25e-9)])
    window = plan.windows()[0]
    waves = runner.run("untrimmed", plan, LO_LINES + balun + polyphase + adders, reltol=LO_RELTOL)

    spacing = figures.octet_spacing(line_phases(waves, window))
    print(f"error_deg = {spacing.error_deg:.4f}")
    print(f"spacing_error_deg = {spacing.spacing_error_deg:.4f}")
    for k, adder in enumerate(spacing.adders):
        print(f"adder{k}_error_deg = {adder.error_deg:.4f}")

    tones = measure_tones(waves, balun + polyphase + adders, {"f1": LO_HZ, "f3": 3 * LO_HZ}, window)
    balun_h3 = max(tones[n]["f3"].amplitude / tones[n]["f1"].amplitude for n in balun)
    adder_h3 = max(tones[n]["f3"].amplitude / tones[n]["f1"].amplitude for n in adders)
    print(f"balun_h3_pct = {100 * balun_h3:.3f}")
    print(f"adder_h3_pct = {100 * adder_h3:.3f}")

    # the adder pairs see the differential lines
    ip, qp, in_, qn = (tones[n]["f1"].phasor for n in polyphase)
    i_line, q_line = ip - in_, qp - qn
    quadrature = figures.wrap_deg(np.degrees(np.angle(i_line) - np.angle(q_line))) - 90.0
    balance = 20 * np.log10(abs(q_line) / abs(i_line))
    print(f"iq_error_deg = {quadrature:.4f}")
    print(f"iq_balance_db = {balance:.4f}")


def trim_range(runner):
    plan = Plan(
        [first(Segment((0,) * 4, window=0.15e-9), settle=1.5e-9)]
        + [Segment((code,) * 4, settle=0.2e-9, window=0.15e-9) for code in range(1, 13)]
    )
    waves = runner.run("trim_range", plan, LO_LINES, reltol=LO_RELTOL)
    gaps = np.array([[adder_gap(line_phases(waves, w), k) for k in range(4)] for w in plan.windows()])

    steps = np.diff(gaps, axis=0)
    if np.any(steps <= 0):
        code, adder = np.argwhere(steps <= 0)[0]
        raise BenchError(f"adder {adder}: the spacing does not grow from code {code} to {code + 1}")
    below = gaps[MID] - gaps[0]
    above = gaps[-1] - gaps[MID]
    for k in range(4):
        print(f"adder{k}_range_low_deg = {below[k]:.4f}")
        print(f"adder{k}_range_high_deg = {above[k]:.4f}")
        print(f"adder{k}_step_max_deg = {steps[:, k].max():.4f}")
    print(f"range_deg = {min(below.min(), above.min()):.4f}")
    print(f"step_max_deg = {steps.max():.4f}")


def comparator_threshold(runner):
    """Multiplier-output voltage at which cmp switches, from a DC sweep with the LO off.

    A differential current into mo_p and mo_n moves the comparator input; the
    sweep is coarse first, then fine around the switching point. Returns the
    threshold and the sign of the comparator (+1 when cmp is high above it).
    """
    low, high, points = -100e-6, 100e-6, 41
    for attempt in range(2):
        name = f"threshold{attempt}"
        step = (high - low) / (points - 1)
        deck = "\n".join(
            [
                f"* {name}: comparator threshold, LO off",
                f".include {runner.header}",
                f".include {runner.netlist}",
                f".include {ROOT / 'circuits' / 'lo_path.sp'}",
                f".include {ROOT / 'circuits' / 'rodoc.sp'}",
                ".param flo=20g frf=81g prf_dbm=-300 plo_dbm=-300",
                ".param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0 det_en=1",
                f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
                f".include {ROOT / 'benches' / 'rodoc_static.inc'}",
                f"iinj {MO[1]} {MO[0]} dc 0",
                f".dc iinj {low:.6g} {high:.6g} {step:.6g}",
                ".control",
                "run",
                "set wr_singlescale",
                "set wr_vecnames",
                f"let vmo = v({MO[0]}) - v({MO[1]})",
                f"wrdata {name}.txt vmo v(cmp)",
                ".endc",
                ".end",
                "",
            ]
        )
        runner.run_deck(name, deck)
        waves = read_wrdata(runner.folder / f"{name}.txt", scale="i-sweep")
        vmo, cmp = waves.column("vmo"), waves.column("v(cmp)")
        half = 0.5 * float(np.max(cmp) + np.min(cmp))
        high_side = cmp > half
        flips = np.flatnonzero(np.diff(high_side.astype(int)))
        if np.ptp(cmp) < 0.5 or len(flips) != 1:
            raise BenchError(f"{name}: cmp does not switch once over the sweep (swing {np.ptp(cmp):.3g} V)")
        k = flips[0]
        fraction = (half - cmp[k]) / (cmp[k + 1] - cmp[k])
        current = waves.time[k] + fraction * (waves.time[k + 1] - waves.time[k])
        threshold = vmo[k] + fraction * (vmo[k + 1] - vmo[k])
        sign = 1 if (cmp[k + 1] - cmp[k]) * (vmo[k + 1] - vmo[k]) > 0 else -1
        # second sweep: centred on the switching point, twenty times finer
        low, high = current - 2 * step, current + 2 * step
    return threshold, sign


def chain_at(runner, codes, name="chain"):
    """Whole receiver at the searched codes, detector off, RF at -30 dBm: gain and isolation."""
    plan = Plan([Segment(tuple(codes), settle=2e-9, window=1e-9)])
    waves = runner.run(name, plan, ["ifl_p", "ifl_n"], prf_dbm=-30.0, step=0.25e-12)
    tones = measure_tones(waves, ["ifl_p", "ifl_n"], {"if": 1e9, "lo": LO_HZ}, plan.windows()[0])
    cg = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], RF_AVAILABLE_W)
    isolation = figures.lo_isolation(tones["ifl_p"]["lo"], tones["ifl_n"]["lo"], LO_AVAILABLE_W)
    print(f"cg_db = {cg:.4f}")
    print(f"lo_if_isolation_db = {isolation.isolation_db:.3f}")
    print(f"lo_if_isolation_se_db = {isolation.single_ended_db:.3f}")


def calibrated(runner, chain=True):
    threshold, sign = comparator_threshold(runner)
    print(f"threshold_mv = {1e3 * threshold:.4f}")
    results, decisions = qsearch.run(runner, threshold, sign)
    codes = [r.code for r in results]
    for line in decisions:
        print("* decision {} quadrant {} code {} swap {} mo {} cmp {}".format(*line))

    # the codes found, one below and one above, detector off
    holds = []
    for offset in (-1, 1, 0):
        trial = tuple(min(max(c + offset, 0), search.TOP) for c in codes)
        holds.append(Segment(trial, settle=1.5e-9 if not holds else 0.25e-9, window=0.15e-9))
    plan = Plan(holds)
    waves = runner.run("holds", plan, LO_LINES, reltol=LO_RELTOL)
    spacings = {
        offset: figures.octet_spacing(line_phases(waves, window))
        for offset, window in zip((-1, 1, 0), plan.windows())
    }
    for k, result in enumerate(results):
        errors = {offset: abs(spacings[offset].adders[k].error_deg) for offset in spacings}
        best = min(errors, key=errors.get)
        print(f"adder{k}_code = {codes[k]}")
        print(f"adder{k}_first_pass = {result.first.code}")
        print(f"adder{k}_second_pass = {result.second.code}")
        print(f"adder{k}_best_fft_code = {min(max(codes[k] + best, 0), search.TOP)}")
        print(f"adder{k}_error_deg = {spacings[0].adders[k].error_deg:.4f}")
        print(f"adder{k}_range_end = {int(result.range_end)}")
    print(f"spacing_error_deg = {spacings[0].spacing_error_deg:.4f}")
    if chain:
        chain_at(runner, codes)


def trimmed(runner):
    calibrated(runner, chain=False)


BENCHES = {"untrimmed": untrimmed, "trim_range": trim_range, "calibrated": calibrated, "trimmed": trimmed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](Runner())
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
