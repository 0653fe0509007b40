"""Phase-domain model bench: block runs fit rodoc_phase, which is then held against the chain.

python3 -m rodoc.model [model|compression], run by signoff in the bench's folder.
Prints 'name = number' lines and writes the fitted .model card there.
"""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from rodoc import figures, lopath, modelfit
from rodoc.bench import LO_HZ, LO_LINES, ROOT, BenchError, Plan, Runner, Segment, logic_supply
from rodoc.phase import MeasurementError, measure_tones, read_wrdata
from rodoc.post import PostError, time_average

OSDI = ROOT / "build" / "model" / "rodoc_phase.osdi"
CARD = "rodoc_phase_fit.model"
CARD_NAME = "rodoc_fit"
TAPS = [f"xr.xlo.tap{k}" for k in range(8)]
PERIOD = 1.0 / LO_HZ
RF_HZ = 81e9
RF_DBM = -30.0
CHAIN_STEP = 0.5e-12
FAST_OPTIONS = ".option reltol=1e-3 method=trap"

# line follower output, as the detector block testbenches drive their taps
TAP_OHMS = 35.0
ORDERS = 5
BIAS = (
    "xbias vcc vdd_logic 0 bias_ok ib_balun ib_ppf ib_q0 ib_q1 ib_q2 ib_q3"
    " ib_d0 ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_d6 ib_d7 ib_core ib_if ib_det bias"
)


def temperature():
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is not set (run through signoff)")
    return float(os.environ["SIGNOFF_TEMP"])


def tap_source(name, node, template, delay, scale="1"):
    """A line as the driver gives it: the template behind the tap's output resistance."""
    omega = 2 * math.pi * template.frequency
    terms = [f"{template.dc:.6g}"]
    for order, harmonic in enumerate(template.harmonics, start=1):
        terms.append(
            f"{scale}*{abs(harmonic):.6g}*cos({order}*{omega:.10g}*(time-({delay}))+{np.angle(harmonic):.6g})"
        )
    return [f"b{name} s{name} 0 v={'+'.join(terms)}", f"r{name} s{name} {node} {TAP_OHMS:g}"]


def deck_head(runner, title):
    return [f"* {title}", f".include {runner.header}", f".include {runner.netlist}"]


# LO path

LO_CODES = (6, 0, 12)


def lo_plan():
    """Mid-scale first, where the lines and the core-base swing are read, then both ends."""
    return Plan(
        [
            Segment((6,) * 4, settle=1.25e-9, window=0.1e-9),
            Segment((0,) * 4, settle=0.35e-9, window=0.1e-9),
            Segment((12,) * 4, settle=0.45e-9, window=0.1e-9),
        ]
    )


@dataclass(frozen=True)
class LoPath:
    lines: modelfit.LineFit
    swing_vt: float
    swing_v: float
    template: modelfit.Template


def fit_lo_path(runner, temp_c, name="lo_path"):
    """Line lags against code, the core-base swing in kT/q and the tap waveform, from one LO-path run."""
    plan = lo_plan()
    waves = runner.run(name, plan, LO_LINES + TAPS)
    phases = []
    for window in plan.windows():
        tones = measure_tones(waves, LO_LINES, {"lo": LO_HZ}, window)
        phases.append([tones[line]["lo"].phase_deg for line in LO_LINES])
    lines = modelfit.fit_lines(LO_CODES, phases)

    mid = plan.windows()[0]
    bases = measure_tones(waves, LO_LINES, {"lo": LO_HZ}, mid)
    swing = float(np.mean([bases[line]["lo"].amplitude for line in LO_LINES]))
    taps = measure_tones(waves, TAPS, {"lo": LO_HZ}, mid)
    delays = [(-taps[tap]["lo"].phase_deg / 360.0) % 1.0 * PERIOD for tap in TAPS]
    template = modelfit.periodic_template(
        waves.time, [waves.column(tap) for tap in TAPS], delays, LO_HZ, mid, ORDERS
    )
    return LoPath(lines, swing / modelfit.thermal_voltage(temp_c), swing, template)


# Detector

DETECTOR = "xdet"
SWEEP_SPAN = 100e-6
SWEEP_POINTS = 21
FINE_SPAN = 10e-6
FINE_POINTS = 41
SHIFT_DEG = 2.0
# carrier run: first reading after 3.5 ns, then one every 1.5 ns, each over the last 0.4 ns
SEGMENTS = [(0, SHIFT_DEG, 3.5e-9), (1, SHIFT_DEG, 1.5e-9), (1, -SHIFT_DEG, 1.5e-9), (0, -SHIFT_DEG, 1.5e-9)]
READ = 0.4e-9
DETECTOR_STEP = 1.5e-12
# filter run without carrier: a step of the product across the threshold
STEP_AT = 3e-9
STEP_STOP = 40e-9
STEP_CURRENT = 8e-6


def segment_ends():
    ends, total = [], 0.0
    for _, _, length in SEGMENTS:
        total += length
        ends.append(total)
    return ends


def pin_pwl(levels, ends, edge=20e-12):
    """0/1 levels that change at the given times, with real edges, scaled to vdd_logic."""
    points = [f"0 {{{levels[0]}*vdd_logic}}"]
    for level, previous, time in zip(levels[1:], levels, ends):
        if level != previous:
            points += [f"{time:.6g} {{{previous}*vdd_logic}}", f"{time + edge:.6g} {{{level}*vdd_logic}}"]
    return "pwl(" + " ".join(points) + ")"


def detector_fixture(runner, template, title):
    """The detector alone on the bias block, its taps from the LO-path template."""
    ends = segment_ends()
    lines = deck_head(runner, title) + [
        ".param lo_on=0 istart=0 ifinal=0",
        "vcc vcc 0 {vdd}",
        "vdl vdd_logic 0 {vdd_logic}",
        BIAS,
    ]
    shifts = [shift for _, shift, _ in SEGMENTS]
    moved = f"{shifts[0] / 360 * PERIOD:.6g}"
    for end, before, after in zip(ends, shifts, shifts[1:]):
        if after != before:
            moved += f"{(after - before) / 360 * PERIOD:+.6g}*u(time-{end:.6g})"
    for k in range(4):
        lines += tap_source(f"z{k}", f"z{k}", template, f"{2 * k * PERIOD / 8:.6g}", "{lo_on}")
        lines += tap_source(f"f{k}", f"f{k}", template, f"{(2 * k + 1) * PERIOD / 8:.6g}+{moved}", "{lo_on}")
        lines += [f"cw_z{k} z{k} 0 12f", f"cw_f{k} f{k} 0 12f"]
    swaps = [swap for swap, _, _ in SEGMENTS]
    lines += [
        f"vswap gswap 0 {pin_pwl(swaps, ends)}",
        "rswap gswap swap 1k",
        "vsel0 gsel0 0 dc 0",
        "vsel1 gsel1 0 dc 0",
        "vden gden 0 dc {vdd_logic}",
        "rsel0 gsel0 sel0 1k",
        "rsel1 gsel1 sel1 1k",
        "rden gden det_en 1k",
        "ccmp cmp 0 5f",
        "xdet vcc vdd_logic 0 ib_det z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector",
    ]
    # product of quadrant k as a differential current: positive raises p_k and lowers n_k
    lines += [f"iinj{k} {DETECTOR}.n{k} {DETECTOR}.p{k} dc 0" for k in range(4)]
    lines += [
        f"istep {DETECTOR}.n0 {DETECTOR}.p0 dc 0"
        f" pwl(0 {{istart}} {STEP_AT:.6g} {{istart}} {STEP_AT + 0.1e-9:.6g} {{ifinal}})"
    ]
    return lines


def sweep_lines(name, ranges, points, vdd_logic):
    filtered = ("filtered", f"v({DETECTOR}.lp_p) - v({DETECTOR}.lp_n)")
    lines = lopath.product_sweeps(name, DETECTOR, ranges, points, vdd_logic, extra=[filtered])
    return lines + ["alter vsel0 dc = 0", "alter vsel1 dc = 0"]


def read_crossings(runner, name, count=4):
    crossings, currents = [], []
    for k in range(count):
        waves = read_wrdata(runner.folder / f"{name}_{k}.txt", scale="i-sweep")
        crossing = modelfit.comparator_crossing(
            waves.column("product"), waves.column("filtered"), waves.column("v(cmp)")
        )
        # the injected current at the switch, for the next sweep and the filter step
        product = waves.column("product")
        currents.append(float(np.interp(crossing.product, product, waves.time) if product[-1] > product[0]
                              else np.interp(crossing.product, product[::-1], waves.time[::-1])))
        crossings.append(crossing)
    return crossings, currents


@dataclass(frozen=True)
class Detector:
    fits: tuple
    crossings: tuple
    tau: float

    def parameters(self):
        names = {"det_gain": float(np.mean([fit.gain for fit in self.fits])), "det_tau": self.tau}
        for k, fit in enumerate(self.fits):
            names[f"offset{k}"] = fit.offset
            names[f"skew{k}"] = fit.skew_deg
        return names


def fit_detector(runner, template, vdd_logic, name="detector"):
    """Slope, offsets, skews and filter time constant of the detector alone, with taps shaped as the LO path's."""
    coarse = f"{name}_coarse"
    lines = detector_fixture(runner, template, f"{coarse}: comparator switching point of each quadrant, LO off")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += sweep_lines(coarse, [(-SWEEP_SPAN, SWEEP_SPAN)] * 4, SWEEP_POINTS, vdd_logic)
    lines += [".endc", ".end", ""]
    runner.run_deck(coarse, "\n".join(lines))
    _, currents = read_crossings(runner, coarse)

    fine = f"{name}_fine"
    ranges = [(current - FINE_SPAN, current + FINE_SPAN) for current in currents]
    stop = segment_ends()[-1]
    lines = detector_fixture(runner, template, f"{name}: switching points, filter step and carrier readings")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += sweep_lines(fine, ranges, FINE_POINTS, vdd_logic)
    lines += [
        f"alterparam istart = {currents[0] - STEP_CURRENT:.6g}",
        f"alterparam ifinal = {currents[0] + STEP_CURRENT:.6g}",
        "reset",
        f"tran 20p {STEP_STOP:.6g} 0 20p",
        f"wrdata {name}_step.txt v({DETECTOR}.lp_p) v({DETECTOR}.lp_n)",
        "alterparam istart = 0",
        "alterparam ifinal = 0",
        "alterparam lo_on = 1",
        "reset",
        "save " + " ".join(f"v({DETECTOR}.p{k}) v({DETECTOR}.n{k})" for k in range(4)),
        f"tran {DETECTOR_STEP:.6g} {stop:.6g} {segment_ends()[0] - READ - 10e-12:.6g} {DETECTOR_STEP:.6g}",
        f"wrdata {name}_carrier.txt " + " ".join(f"v({DETECTOR}.p{k}) v({DETECTOR}.n{k})" for k in range(4)),
        ".endc",
        FAST_OPTIONS,
        ".end",
        "",
    ]
    runner.run_deck(name, "\n".join(lines))
    crossings, _ = read_crossings(runner, fine)

    step = read_wrdata(runner.folder / f"{name}_step.txt")
    filtered = step.column(f"v({DETECTOR}.lp_p)") - step.column(f"v({DETECTOR}.lp_n)")
    tau = modelfit.time_constant(step.time, filtered, STEP_AT)

    carrier = read_wrdata(runner.folder / f"{name}_carrier.txt")
    fits = []
    for k in range(4):
        product = carrier.column(f"v({DETECTOR}.p{k})") - carrier.column(f"v({DETECTOR}.n{k})")
        readings = {}
        for (swap, shift, _), end in zip(SEGMENTS, segment_ends()):
            mean = time_average(carrier, product, (end - READ, end))
            readings[(swap, shift)] = float(modelfit.comparator_input(mean, crossings[k]))
        fits.append(modelfit.fit_detector(readings))
    return Detector(tuple(fits), tuple(crossings), tau)


# Core and IF buffer

# (LO scale, RF dBm): the first is the reference, at the LO-path swing
CORE_CASES = [(1.0, RF_DBM), (0.85, RF_DBM), (1.15, RF_DBM), (1.0, -14.0), (1.0, -8.0)]
CORE_SETTLE = 2e-9
CORE_WINDOW = 1e-9
DRIVE_STOP = 1.2e-9
DRIVE_WINDOW = 0.1e-9


def core_fixture(runner, template, title):
    """rf_match, shm_core and if_buffer as in rodoc, with the eight class-C drives fed from tap sources."""
    lines = deck_head(runner, title) + [
        f".include {ROOT / 'benches' / 'lo_standin.inc'}",
        ".param scale=1 prf=-30",
        "vcc vcc 0 {vdd}",
        "vdl vdd_logic 0 {vdd_logic}",
        BIAS,
    ]
    for k in range(8):
        lines += tap_source(f"lo{k}", f"tap{k}", template, f"{k * PERIOD / 8:.6g}", "{scale}")
        lines += [f"cw_tap{k} tap{k} 0 12f", f"xd{k} vcc 0 ib_d{k} tap{k} lo{k} lo_standin", f"cw_lo{k} lo{k} 0 12f"]
    lines += [
        f"vrfp rfp_src 0 dc 0 sin(0 {{sqrt(200e-3*10**(prf/10))}} {RF_HZ:.6g})",
        f"vrfn rfn_src 0 dc 0 sin(0 {{-sqrt(200e-3*10**(prf/10))}} {RF_HZ:.6g})",
        "rrfp rfp_src rf_p 50",
        "rrfn rfn_src rf_n 50",
        "xmatch 0 rf_p rf_n rfb_p rfb_n rf_match",
        "xcore vcc 0 ib_core lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 rfb_p rfb_n ifc_p ifc_n shm_core",
        "xif vcc 0 ib_if ifc_p ifc_n if_p if_n if_buffer",
        "cw_rfb_p rfb_p 0 5f",
        "cw_rfb_n rfb_n 0 5f",
        "cw_ifc_p ifc_p 0 8f",
        "cw_ifc_n ifc_n 0 8f",
        "cifp if_p ifl_p 100p",
        "cifn if_n ifl_n 100p",
        "rifp ifl_p 0 50",
        "rifn ifl_n 0 50",
        FAST_OPTIONS,
    ]
    return lines


BASES = [f"lo{k}" for k in range(8)]
CORE_TAPS = [f"tap{k}" for k in range(8)]


def tap_harmonics(waves, window):
    """Mean harmonics of the eight taps, each moved back by its nominal place."""
    template = modelfit.periodic_template(
        waves.time, [waves.column(f"v({tap})") for tap in CORE_TAPS], [k * PERIOD / 8 for k in range(8)],
        LO_HZ, window, ORDERS,
    )
    return np.array(template.harmonics)


@dataclass(frozen=True)
class Core:
    fit: modelfit.GainFit
    points: tuple
    tap_error: float


def fit_core(runner, template, swing_ref, temp_c, name="core"):
    """cg0, swing_knee and psat_dbm from the core and IF buffer alone at a few LO swings and RF levels.

    The tap sources sit behind the follower's output resistance, so a first
    short run measures how each harmonic reaches the tap, and the sources are
    divided by that, to give the taps the LO path's waveform.
    """
    drive = f"{name}_drive"
    lines = core_fixture(runner, template, f"{drive}: what the tap resistance takes from the template")
    taps = " ".join(f"v({tap})" for tap in CORE_TAPS)
    lines += [
        f".save {taps}",
        f".tran 1.5p {DRIVE_STOP:.6g} {DRIVE_STOP - DRIVE_WINDOW - 10e-12:.6g} 1.5p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {drive}.txt {taps}",
        ".endc",
        ".end",
        "",
    ]
    runner.run_deck(drive, "\n".join(lines))
    got = tap_harmonics(read_wrdata(runner.folder / f"{drive}.txt"), (DRIVE_STOP - DRIVE_WINDOW, DRIVE_STOP))
    source = modelfit.predistort(template, got)

    stop = CORE_SETTLE + CORE_WINDOW
    window = (CORE_SETTLE, stop)
    lines = core_fixture(runner, source, f"{name}: conversion gain at a few LO swings and RF levels")
    saved = "v(ifl_p) v(ifl_n) " + " ".join(f"v({node})" for node in BASES + CORE_TAPS)
    lines += [
        f".save {saved}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for case, (scale, prf) in enumerate(CORE_CASES):
        lines += [
            f"alterparam scale = {scale:g}",
            f"alterparam prf = {prf:g}",
            "reset",
            f"tran {CHAIN_STEP:.6g} {stop:.6g} {CORE_SETTLE - 10e-12:.6g} {CHAIN_STEP:.6g}",
            f"wrdata {name}_{case}.txt {saved}",
        ]
    lines += [".endc", ".end", ""]
    runner.run_deck(name, "\n".join(lines))

    points, tap_error = [], None
    vt = modelfit.thermal_voltage(temp_c)
    for case, (scale, prf) in enumerate(CORE_CASES):
        waves = read_wrdata(runner.folder / f"{name}_{case}.txt")
        tones = measure_tones(waves, ["v(ifl_p)", "v(ifl_n)"] + [f"v({b})" for b in BASES],
                              {"if": 1e9, "lo": LO_HZ}, window)
        cg = figures.conversion_gain_db(tones["v(ifl_p)"]["if"], tones["v(ifl_n)"]["if"], figures.watts(prf))
        swing = float(np.mean([tones[f"v({b})"]["lo"].amplitude for b in BASES])) / vt
        points.append((swing, prf, cg))
        if case == 0:
            harmonics = tap_harmonics(waves, window)
            tap_error = float(np.max(np.abs(harmonics - np.array(template.harmonics))) / template.amplitude)
    return Core(modelfit.fit_gain(points, swing_ref), tuple(points), tap_error)


# Whole chain

@dataclass(frozen=True)
class Chain:
    cg_db: float
    swing_vt: float


def chain_reference(runner, prf_dbm=RF_DBM, name="chain"):
    """The whole receiver at mid-scale codes, detector off, as the chain bench measures it."""
    plan = Plan([Segment((6,) * 4, settle=2e-9, window=1e-9)])
    waves = runner.run(name, plan, ["ifl_p", "ifl_n"] + LO_LINES, prf_dbm=prf_dbm, chain=True)
    window = plan.windows()[0]
    tones = measure_tones(waves, ["ifl_p", "ifl_n"] + LO_LINES, {"if": 1e9, "lo": LO_HZ}, window)
    cg = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], figures.watts(prf_dbm))
    swing = float(np.mean([tones[line]["lo"].amplitude for line in LO_LINES]))
    return Chain(cg, swing / modelfit.thermal_voltage(temperature()))


# The model in ngspice

P1DB_SWEEP = (-40.0, 10.0, 0.1)


def run_model(runner, parameters, codes, swing_vt, prf_dbm=RF_DBM, name="model"):
    """rodoc_phase at the given codes, LO swing and RF level; returns its gain and its P1dB."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI}: no such file (make model)")
    card = runner.folder / CARD
    card.write_text(
        f"* rodoc_phase fitted by python3 -m rodoc.model at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
        + modelfit.model_card(CARD_NAME, parameters)
    )
    vlogic = parameters["vlogic"]
    low, high, step = P1DB_SWEEP
    lines = [
        f"* {name}: rodoc_phase at the chain's codes and LO swing",
        f".include {card}",
    ]
    lines += [f"vcode{k} code{k} 0 {codes[k] / 12 * vlogic:.6g}" for k in range(4)]
    lines += [
        "vsel0 sel0 0 0",
        "vsel1 sel1 0 0",
        "vswap swap 0 0",
        "vden det_en 0 0",
        f"vprf prf 0 {prf_dbm:g}",
        f"vswing swing 0 {swing_vt:.8g}",
        f"nmodel code0 code1 code2 code3 sel0 sel1 swap det_en prf swing cmp err gain {CARD_NAME}",
        "rcmp cmp 0 1meg",
        "rerr err 0 1meg",
        "rgain gain 0 1meg",
        ".control",
        f"pre_osdi {OSDI}",
        "op",
        "let model_gain = v(gain)",
        'echo "model_gain_db = $&model_gain"',
        f"dc vprf {low:g} {high:g} {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}_sweep.txt v(gain)",
        ".endc",
        ".end",
        "",
    ]
    runner.run_deck(name, "\n".join(lines))
    log = (runner.folder / f"{name}.log").read_text(errors="replace")
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("model_gain_db =")]
    if len(values) != 1:
        raise BenchError(f"{runner.folder / (name + '.log')}: no model_gain_db line")
    gain = float(values[0])
    sweep = read_wrdata(runner.folder / f"{name}_sweep.txt", scale="v-sweep")
    return gain, modelfit.p1db(sweep.time, sweep.column("v(gain)"))


# Benches

@dataclass(frozen=True)
class Fit:
    parameters: dict
    lo_path: LoPath
    detector: Detector
    core: Core


def fit_all(runner):
    temp = temperature()
    vdd_logic = logic_supply()
    lo_path = fit_lo_path(runner, temp)
    detector = fit_detector(runner, lo_path.template, vdd_logic)
    core = fit_core(runner, lo_path.template, lo_path.swing_vt, temp)
    parameters = {"vlogic": vdd_logic, "codes": 12}
    parameters.update(lo_path.lines.parameters())
    parameters.update(detector.parameters())
    parameters.update(
        cg0=core.fit.cg0,
        swing_ref=lo_path.swing_vt,
        swing_knee=core.fit.swing_knee,
        swing_slope=core.fit.swing_slope,
        swing_curvature=core.fit.swing_curvature,
        psat_dbm=core.fit.psat_dbm,
        psat_sharpness=core.fit.psat_sharpness,
    )
    return Fit(parameters, lo_path, detector, core)


def report_fit(fit):
    for key in modelfit.PARAMETER_ORDER:
        if key in fit.parameters and key not in ("vlogic", "codes"):
            print(f"{key} = {fit.parameters[key]:.6g}")
    print(f"line_fit_residual_deg = {fit.lo_path.lines.residual_deg:.4f}")
    print(f"lo_swing_mv = {1e3 * fit.lo_path.swing_v:.2f}")
    print(f"tap_amplitude_mv = {1e3 * fit.lo_path.template.amplitude:.2f}")
    for k, (detector, crossing) in enumerate(zip(fit.detector.fits, fit.detector.crossings)):
        print(f"det_gain{k} = {detector.gain:.6g}")
        print(f"det_fit_residual{k}_mv = {1e3 * detector.residual:.4f}")
        print(f"mux_gain{k} = {crossing.mux_gain:.4f}")
    print(f"gain_fit_residual_db = {fit.core.fit.residual_db:.4f}")
    print(f"core_tap_error_pct = {100 * fit.core.tap_error:.3f}")
    for case, ((scale, _), (swing, prf, cg)) in enumerate(zip(CORE_CASES, fit.core.points)):
        print(f"core{case}_swing_vt = {swing:.4f}")
        print(f"core{case}_prf_dbm = {prf:g}")
        print(f"core{case}_cg_db = {cg:.4f}")


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60.0


def model_bench(runner):
    fit = fit_all(runner)
    report_fit(fit)
    chain = chain_reference(runner)
    gain, compression_point = run_model(runner, fit.parameters, (6,) * 4, chain.swing_vt)
    print(f"chain_cg_db = {chain.cg_db:.4f}")
    print(f"chain_lo_swing_vt = {chain.swing_vt:.4f}")
    print(f"model_cg_db = {gain:.4f}")
    print(f"cg_difference_db = {gain - chain.cg_db:.4f}")
    print(f"cg_error_db = {abs(gain - chain.cg_db):.4f}")
    print(f"p1db_dbm = {compression_point:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


COMPRESSION_LEVELS = (-30.0, -20.0, -16.0, -13.0, -10.0, -7.0)


def compression_bench(runner):
    """The chain at several RF levels against the model's compression (outside CI)."""
    fit = fit_all(runner)
    report_fit(fit)
    gains = []
    for prf in COMPRESSION_LEVELS:
        label = f"minus{-prf:g}"
        chain = chain_reference(runner, prf, name=f"chain_{label}")
        model, point = run_model(runner, fit.parameters, (6,) * 4, chain.swing_vt, prf, name=f"model_{label}")
        gains.append(chain.cg_db)
        print(f"chain_cg_{label}_db = {chain.cg_db:.4f}")
        print(f"model_cg_{label}_db = {model:.4f}")
        print(f"cg_difference_{label}_db = {model - chain.cg_db:.4f}")
    print(f"p1db_dbm = {point:.3f}")
    print(f"chain_p1db_dbm = {modelfit.p1db(COMPRESSION_LEVELS, gains):.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


BENCHES = {"model": model_bench, "compression": compression_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="?", default="model", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](Runner())
    except (BenchError, MeasurementError, PostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
