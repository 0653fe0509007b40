"""LO-path command benches: the octet spacing of the transistor circuit.

python3 -m rodoc.lopath untrimmed|trim_range, run by signoff in the bench's
folder. Every figure comes from ngspice runs of the whole receiver with the
RF source off; each prints 'name = number'.
"""

import argparse
import sys

import numpy as np

from rodoc import figures
from rodoc.bench import LO_HZ, LO_LINES, BenchError, Plan, Runner, Segment
from rodoc.phase import MeasurementError, measure_tones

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
    plan = Plan([Segment((MID,) * 4)], first=3e-9, window=1e-9)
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

    ip, qp, in_, qn = (tones[n]["f1"] for n in polyphase)
    quadrature = figures.wrap_deg(ip.phase_deg - qp.phase_deg) - 90.0
    balance = 20 * np.log10(qp.amplitude / ip.amplitude)
    print(f"iq_error_deg = {quadrature:.4f}")
    print(f"iq_balance_db = {balance:.4f}")


def trim_range(runner):
    plan = Plan([Segment((code,) * 4) for code in range(13)])
    waves = runner.run("trim_range", plan, LO_LINES)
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


BENCHES = {"untrimmed": untrimmed, "trim_range": trim_range}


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
