"""Delay of an npn13G2 CML stage against tail current, swing and load capacitance."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rodoc import kit
from rodoc.phase import read_wrdata
from rodoc.sizing import table

NAME = "cml_delay"
TAILS_MA = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
SWINGS_MV = (200, 300, 400)
LOADS_FF = (10, 20, 30, 40, 50)
INPUT_BELOW_VCC = 0.6
CURRENT_PER_NX_MA = 2.6
RISE_PS = 20.0
FIRST_EDGE_PS = 50.0
STEP_PS = 0.5
INPUT_ESTIMATE_FF = 20.0
SETTLING_TAU = 7.0
COLUMNS = ("tail_ma", "nx", "swing_mv", "r_ohm", "c_ff", "delay_ps", "delay_rise_ps", "delay_fall_ps", "transition_ps")
FORMATS = {
    "tail_ma": ".2f", "nx": "d", "swing_mv": "d", "r_ohm": ".1f", "c_ff": "d", "delay_ps": ".2f",
    "delay_rise_ps": ".2f", "delay_fall_ps": ".2f", "transition_ps": ".2f",
}


def cases():
    for tail in TAILS_MA:
        for swing in SWINGS_MV:
            for load in LOADS_FF:
                yield {
                    "tail_ma": tail,
                    "nx": max(1, math.ceil(tail / CURRENT_PER_NX_MA - 1e-9)),
                    "swing_mv": swing,
                    "r_ohm": swing / tail,
                    "c_ff": load,
                }


def stage(prefix, index, case, inp, inn, outp, outn):
    """One differential pair with ideal R, C and tail, outputs non-inverting."""
    name = f"{prefix}s{index}"
    tail = f"{name}e"
    return [
        f"xq{name}a {outn} {inp} {tail} 0 npn13G2 Nx={case['nx']}",
        f"xq{name}b {outp} {inn} {tail} 0 npn13G2 Nx={case['nx']}",
        f"rl{name}p vcc {outp} {case['r_ohm']:.4g}",
        f"rl{name}n vcc {outn} {case['r_ohm']:.4g}",
        f"cl{name}p {outp} 0 {case['c_ff']}f",
        f"cl{name}n {outn} 0 {case['c_ff']}f",
        f"it{name} {tail} 0 {case['tail_ma']}m",
    ]


def half_period_ps(group):
    """Long enough for the slowest case of a group to settle before the next edge."""
    tau = max(case["r_ohm"] * (case["c_ff"] + INPUT_ESTIMATE_FF * case["nx"]) * 1e-3 for case in group)
    return float(min(max(SETTLING_TAU * tau + 3 * RISE_PS, 100.0), 800.0))


def chain(number, case, vcc, half):
    """Source, stage 1 (shaping), stage 2 (measured), stage 3 (load).

    Each stage input sits at vcc - 0.6 V through an ideal level shift, which
    stands for the coupler and input bias of a real stage and keeps the pair
    out of saturation at 400 mV swing.
    """
    prefix = f"c{number}"
    swing = case["swing_mv"] * 1e-3
    common = vcc - INPUT_BELOW_VCC
    shift = (vcc - swing / 2) - common
    low, high = common - swing / 2, common + swing / 2
    pulse = f"{RISE_PS}p {RISE_PS}p {half - RISE_PS}p {2 * half}p"
    lines = [
        f"vi{prefix}p {prefix}i1p 0 pulse({low:.4f} {high:.4f} {FIRST_EDGE_PS}p {pulse})",
        f"vi{prefix}n {prefix}i1n 0 pulse({high:.4f} {low:.4f} {FIRST_EDGE_PS}p {pulse})",
    ]
    for index in (1, 2, 3):
        lines += stage(prefix, index, case, f"{prefix}i{index}p", f"{prefix}i{index}n", f"{prefix}o{index}p", f"{prefix}o{index}n")
        if index < 3:
            lines += [
                f"vs{prefix}{index}p {prefix}o{index}p {prefix}i{index + 1}p {shift:.4f}",
                f"vs{prefix}{index}n {prefix}o{index}n {prefix}i{index + 1}n {shift:.4f}",
            ]
    return lines


def deck(corner, group, output):
    vcc = kit.corner(corner).vdd
    half = half_period_ps(group)
    lines = ["* npn13G2 CML stage delay, ideal R, C and tail", kit.header(corner), f"vcc vcc 0 {vcc:g}"]
    saves, outputs = [], []
    for number, case in enumerate(group):
        lines += chain(number, case, vcc, half)
        prefix = f"c{number}"
        saves += [f"v({prefix}o{index}{side})" for index in (1, 2) for side in "pn"]
        outputs += [
            (f"din{number}", f"v({prefix}o1p) - v({prefix}o1n)"),
            (f"dout{number}", f"v({prefix}o2p) - v({prefix}o2n)"),
        ]
    stop = FIRST_EDGE_PS + 2 * half
    lines += [
        f".save {' '.join(saves)}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop}p 0 {STEP_PS}p",
    ]
    lines += [f"let {name} = {expression}" for name, expression in outputs]
    lines += [f"wrdata {output} {' '.join(name for name, _ in outputs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, values, level, start, rising):
    """First crossing of level after start, linearly interpolated."""
    after = time >= start
    index = np.flatnonzero(after)[0]
    above = values[index:] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    for flip in flips:
        left = index + flip
        if (values[left + 1] > values[left]) == rising:
            fraction = (level - values[left]) / (values[left + 1] - values[left])
            return time[left] + fraction * (time[left + 1] - time[left])
    raise kit.KitError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def measure(time, differential_in, differential_out, swing, half):
    rise_start = FIRST_EDGE_PS * 1e-12
    fall_start = (FIRST_EDGE_PS + half) * 1e-12
    settled_low = float(np.mean(differential_out[time < rise_start]))
    settled_high = float(np.interp(fall_start, time, differential_out))
    earlier = float(np.interp(fall_start - 0.1 * half * 1e-12, time, differential_out))
    span = settled_high - settled_low
    if not span > swing or abs(settled_high - earlier) > 0.01 * span:
        raise kit.KitError(f"output did not settle ({span:g} V of {2 * swing:g} V differential)")

    delays = []
    for start, rising in ((rise_start, True), (fall_start, False)):
        delays.append(crossing(time, differential_out, 0.0, start, rising) - crossing(time, differential_in, 0.0, start, rising))

    # 20 to 80 % of the settled output swing on the rising edge
    early = crossing(time, differential_out, settled_low + 0.2 * span, rise_start, True)
    late = crossing(time, differential_out, settled_low + 0.8 * span, rise_start, True)
    return delays, late - early


def groups():
    """One deck a tail current and swing, so every deck stays small."""
    all_cases = list(cases())
    keys = sorted({(case["tail_ma"], case["swing_mv"]) for case in all_cases})
    return [[case for case in all_cases if (case["tail_ma"], case["swing_mv"]) == key] for key in keys]


def main(argv=None):
    options = table.options(NAME, __doc__, argv)
    batches = groups()
    rows = []
    with table.work_folder(options.work) as folder:

        def simulate(number):
            name = f"delay{number:02d}"
            kit.run(deck(options.corner, batches[number], f"{name}.txt"), folder, name)
            return read_wrdata(folder / f"{name}.txt")

        # Two ngspice processes at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(simulate, range(len(batches))))

    for group, data in zip(batches, results):
        half = half_period_ps(group)
        for number, case in enumerate(group):
            (rise, fall), transition = measure(
                data.time, data.column(f"din{number}"), data.column(f"dout{number}"), case["swing_mv"] * 1e-3, half
            )
            rows.append(
                dict(
                    case,
                    delay_ps=(rise + fall) / 2 * 1e12,
                    delay_rise_ps=rise * 1e12,
                    delay_fall_ps=fall * 1e12,
                    transition_ps=transition * 1e12,
                )
            )

    point = kit.corner(options.corner)
    comments = [
        f"generated by rodoc/sizing/{NAME}.py (python3 -m rodoc.sizing.{NAME}), kit corner {options.corner}"
        f" ({point.temp:g} C, vcc {point.vdd:g} V), SG13G2 npn13G2 models from the PDK",
        "characterisation netlist with ideal load R, load C (each output to ground), ideal tail source and an ideal"
        f" level shift to an input common mode of vcc - {INPUT_BELOW_VCC} V, not the kit's rppd or cap_cmim",
        "stage 2 of a chain of three equal stages; delay = differential zero crossing in to out, mean of both edges;"
        " transition = 20 to 80 % of the differential output, rising edge; swing = R*I per side",
    ]
    table.write(options.output, comments, COLUMNS, rows, FORMATS)
    print(f"wrote {options.output} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
