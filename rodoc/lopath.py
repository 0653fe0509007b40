"""LO-path command benches: the octet spacing of the transistor circuit.

python3 -m rodoc.lopath untrimmed|trim_range, run by signoff in the bench's
folder. Every figure comes from ngspice runs of the whole receiver with the
RF source off; each prints 'name = number'.
"""

import argparse
import sys

import numpy as np

from rodoc import figures, post, qsearch, search
from rodoc.bench import LO_HZ, LO_LINES, ROOT, BenchError, Plan, Runner, Segment, first, logic_supply
from rodoc.phase import MeasurementError, measure_tones, read_wrdata

DETECTOR = qsearch.DETECTOR
RF_AVAILABLE_W = 1e-6
LO_AVAILABLE_W = 1e-3

MID = 6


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
    plan = Plan([Segment((MID,) * 4, settle=1.25e-9, window=0.2e-9)])
    window = plan.windows()[0]
    waves = runner.run("untrimmed", plan, LO_LINES + balun + polyphase + adders)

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


def trim_plan():
    """All thirteen codes in one transient, every adder on the same code."""
    # 0.35 ns a code: after 0.15 ns the first step at slow_hot read 0.4 degree above
    # the 1.0 degree that each code gives when it is held for 3 ns
    return Plan(
        [first(Segment((0,) * 4, window=0.1e-9), settle=2e-9)]
        + [Segment((code,) * 4, settle=0.35e-9, window=0.1e-9) for code in range(1, 13)]
    )


def trim_gaps(waves, plan):
    """Each adder's 0-to-45 gap in each window of the plan."""
    return np.array([[adder_gap(line_phases(waves, w), k) for k in range(4)] for w in plan.windows()])


def trim_range(runner):
    plan = trim_plan()
    waves = runner.run("trim_range", plan, LO_LINES)
    gaps = trim_gaps(waves, plan)

    # a step that shrinks the spacing is printed, not refused: the range rows judge it
    steps = np.diff(gaps, axis=0)
    below = gaps[MID] - gaps[0]
    above = gaps[-1] - gaps[MID]
    for k in range(4):
        print(f"adder{k}_range_low_deg = {below[k]:.4f}")
        print(f"adder{k}_range_high_deg = {above[k]:.4f}")
        print(f"adder{k}_step_max_deg = {steps[:, k].max():.4f}")
    print(f"range_deg = {min(below.min(), above.min()):.4f}")
    print(f"step_max_deg = {steps.max():.4f}")
    print(f"step_min_deg = {steps.min():.4f}")


BAND_EDGES = (18.75e9, 20.75e9)


def band_edges(runner):
    """Spacing and core-base swing at mid-scale codes at both LO band edges, 4 ns windows."""
    for frequency in BAND_EDGES:
        tag = f"{frequency / 1e9:g}".replace(".", "p")
        plan = Plan([Segment((MID,) * 4, settle=1.25e-9, window=4e-9)])
        window = plan.windows()[0]
        waves = runner.run(f"band_{tag}", plan, LO_LINES, flo=frequency)
        spacing = figures.octet_spacing(line_phases(waves, window, frequency))
        tones = measure_tones(waves, LO_LINES, {"lo": frequency}, window)
        swing = min(tones[name]["lo"].amplitude for name in LO_LINES)
        print(f"lo_{tag}ghz_spacing_error_deg = {spacing.spacing_error_deg:.4f}")
        print(f"lo_{tag}ghz_swing_min_mv = {1e3 * swing:.2f}")


def product_sweeps(name, detector, ranges, points, vdd_logic, extra=()):
    """Control lines: for each quadrant k, sel on k and a DC sweep of the current iinj{k} into its
    product over ranges[k], written to NAME_k.txt as the product, the named extra vectors and cmp."""
    lines = []
    for k, (low, high) in enumerate(ranges):
        step = (high - low) / (points - 1)
        lines += [
            f"alter vsel0 dc = {(k & 1) * vdd_logic:.4g}",
            f"alter vsel1 dc = {(k >> 1) * vdd_logic:.4g}",
            f"dc iinj{k} {low:.6g} {high:.6g} {step:.6g}",
            f"let product = v({detector}.p{k}) - v({detector}.n{k})",
        ]
        lines += [f"let {vector} = {expression}" for vector, expression in extra]
        lines.append(f"wrdata {name}_{k}.txt product " + "".join(f"{vector} " for vector, _ in extra) + "v(cmp)")
    return lines


def crossing(sweep, product, cmp, name):
    """Product at which cmp switches in one DC sweep, and the comparator's sign there."""
    half = 0.5 * float(np.max(cmp) + np.min(cmp))
    flips = np.flatnonzero(np.diff((cmp > half).astype(int)))
    if np.ptp(cmp) < 0.5 or len(flips) != 1:
        raise BenchError(f"{name}: cmp does not switch once over the sweep (swing {np.ptp(cmp):.3g} V)")
    k = flips[0]
    fraction = (half - cmp[k]) / (cmp[k + 1] - cmp[k])
    current = sweep[k] + fraction * (sweep[k + 1] - sweep[k])
    threshold = product[k] + fraction * (product[k + 1] - product[k])
    sign = 1 if (cmp[k + 1] - cmp[k]) * (product[k + 1] - product[k]) > 0 else -1
    return current, threshold, sign


def comparator_thresholds(runner, vdd_logic):
    """Each quadrant's product p_k - n_k at which cmp switches, from DC sweeps with the LO off.

    A differential current into p_k and n_k, with sel on quadrant k and swap low,
    moves the product through the mux, filter and comparator. The sweeps are
    coarse first, then fine around each switching point. Returns the thresholds
    and the comparator's sign (+1 when cmp is high above the threshold).
    """
    points = 21
    ranges = [(-100e-6, 100e-6)] * 4
    for attempt in range(2):
        name = f"threshold{attempt}"
        lines = [
            f"* {name}: comparator threshold of each quadrant's product, LO off",
            f".include {runner.header}",
            f".include {runner.netlist}",
            f".include {ROOT / 'circuits' / 'lo_path.sp'}",
            f".include {ROOT / 'circuits' / 'rodoc.sp'}",
            ".param flo=20g frf=81g prf_dbm=-300 plo_dbm=-300",
            ".param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0",
            f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
            f".include {ROOT / 'benches' / 'rodoc_static.inc'}",
            "vdet det_en 0 {vdd_logic}",
        ]
        lines += [f"iinj{k} {DETECTOR}.n{k} {DETECTOR}.p{k} dc 0" for k in range(4)]
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        lines += product_sweeps(name, DETECTOR, ranges, points, vdd_logic)
        lines += [".endc", ".end", ""]
        runner.run_deck(name, "\n".join(lines))
        results = []
        for k, (low, high) in enumerate(ranges):
            waves = read_wrdata(runner.folder / f"{name}_{k}.txt", scale="i-sweep")
            results.append(crossing(waves.time, waves.column("product"), waves.column("v(cmp)"), f"{name}_{k}"))
        # second sweeps: centred on each switching point, ten times finer
        step = (ranges[0][1] - ranges[0][0]) / (points - 1)
        ranges = [(current - step, current + step) for current, _, _ in results]
    signs = {sign for _, _, sign in results}
    if len(signs) != 1:
        raise BenchError(f"the comparator's sense differs between quadrants: {[s for _, _, s in results]}")
    return [threshold for _, threshold, _ in results], signs.pop()


def chain_at(runner, codes, name="chain"):
    """Whole receiver at the searched codes, detector off, RF at -30 dBm: gain and isolation."""
    plan = Plan([Segment(tuple(codes), settle=2e-9, window=1e-9)])
    waves = runner.run(name, plan, ["ifl_p", "ifl_n"], prf_dbm=-30.0, chain=True)
    tones = measure_tones(waves, ["ifl_p", "ifl_n"], {"if": 1e9, "lo": LO_HZ}, plan.windows()[0])
    cg = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], RF_AVAILABLE_W)
    isolation = figures.lo_isolation(tones["ifl_p"]["lo"], tones["ifl_n"]["lo"], LO_AVAILABLE_W)
    print(f"cg_db = {cg:.4f}")
    print(f"lo_if_isolation_db = {isolation.isolation_db:.3f}")
    print(f"lo_if_isolation_se_db = {isolation.single_ended_db:.3f}")


def calibration_current(waves, readings):
    """Supply current drawn in calibration (detector on, RF off): the mean over the search's readings, in A."""
    supply = -post.column(waves, "i(vcc)", "vcc#branch")
    return float(np.mean([post.time_average(waves, supply, (r.start, r.end)) for r in readings]))


def calibrated(runner, chain=True):
    vdd_logic = logic_supply()
    thresholds, sign = comparator_thresholds(runner, vdd_logic)
    for k, threshold in enumerate(thresholds):
        print(f"adder{k}_threshold_mv = {1e3 * threshold:.4f}")
    outcome = qsearch.run(runner, thresholds, sign, vdd_logic, saves=LO_LINES)
    results = outcome.results
    codes = [r.code for r in results]
    for line in outcome.decisions:
        print("* decision quadrant {} swap {} index {} code {} mo {} cmp {}".format(*line))

    # holds at the codes found, one below and one above, detector off
    spacings = {
        offset: figures.octet_spacing(line_phases(outcome.waves, window))
        for offset, window in zip(qsearch.HOLD_OFFSETS, outcome.schedule.holds)
    }
    for k, result in enumerate(results):
        errors = {offset: abs(spacings[offset].adders[k].error_deg) for offset in spacings}
        best = min(errors, key=errors.get)
        print(f"adder{k}_code = {codes[k]}")
        print(f"adder{k}_first_pass = {result.first.code}")
        print(f"adder{k}_second_pass = {result.second.code}")
        print(f"adder{k}_offset_steps = {(result.first.code - result.second.code) / 2:.1f}")
        print(f"adder{k}_best_fft_code = {min(max(codes[k] + best, 0), search.TOP)}")
        print(f"adder{k}_error_deg = {spacings[0].adders[k].error_deg:.4f}")
        print(f"adder{k}_range_end = {int(result.range_end)}")
        print(f"adder{k}_settle_steps = {outcome.settle_steps[k]:.3f}")
    print(f"settle_steps_max = {max(outcome.settle_steps):.3f}")

    current = calibration_current(outcome.waves, outcome.schedule.readings)
    print(f"ivcc_calibration_ma = {1e3 * current:.4f}")
    print(f"spacing_error_deg = {spacings[0].spacing_error_deg:.4f}")
    if chain:
        chain_at(runner, codes)


def trimmed(runner):
    calibrated(runner, chain=False)


BENCHES = {
    "untrimmed": untrimmed,
    "trim_range": trim_range,
    "calibrated": calibrated,
    "trimmed": trimmed,
    "band_edges": band_edges,
}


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
