"""The calibration FSM against the phase-domain model through d_cosim, a batch of pairs a run."""

import argparse
import math
import os
import pathlib
import random
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from rodoc import search

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "calib_fsm.sv"
PAIR = ROOT / "benches" / "fsm" / "fsm_pair.sv"
OSDI = ROOT / "build" / "model" / "rodoc_phase.osdi"

# A second ivlng instance in one run crashes ngspice, and one instance with more than about
# 400 digital connections stops it while it reads the deck, so a run holds one Icarus top
# with at most seven pairs.
MAX_PAIRS = 7
CLOCK_NS = 10.0
EDGE_NS = 0.1
DECISION_CLOCKS = 8
SETTLE_CLOCKS = 512  # the RTL's default
RESET_NS = 15.0
BIAS_NS = 20.0
START_NS = 30.0
PRF_DBM = -30.0
LO_SWING = 8.0
CLOCKS = ("pulse", "sine")
MAX_STEP_NS = {"pulse": 10.0, "sine": 2.0}

# the model's parameters and their defaults (model/rodoc_phase.va; tests/test_cosim.py compares)
DEFAULTS = {
    "vlogic": 1.2,
    "codes": 12.0,
    **{f"lag{k}": 0.0 for k in range(4)},
    **{f"step{k}": 1.0 for k in range(4)},
    **{f"bow{k}": 0.0 for k in range(4)},
    **{f"zero{k}": 0.0 for k in (0, 2, 4, 6)},
    "det_gain": 5e-3,
    **{f"offset{k}": 0.0 for k in range(4)},
    **{f"skew{k}": 0.0 for k in range(4)},
    "det_tau": 10e-9,
    "cmp_width": 0.2e-3,
    "cg0": -3.0,
    "swing_ref": 8.0,
    "swing_knee": 7.0,
    "swing_slope": 20.0,
    "swing_curvature": 0.0,
    "psat_dbm": -14.0,
    "psat_sharpness": 3.0,
}


class CosimError(Exception):
    """A run failed, or its output could not be read."""


@dataclass
class Drive:
    """How one pair is driven: start and bias_ok as (time in ns, level) steps, cmp stuck or from the model."""

    start: list = field(default_factory=lambda: [(0.0, 0), (START_NS, 1), (START_NS + 100.0, 0)])
    bias_ok: list = field(default_factory=lambda: [(0.0, 0), (BIAS_NS, 1)])
    cmp: int | None = None  # 0 or 1: the FSM's cmp from a fixed level instead of the model


@dataclass
class Search:
    """What one pair did: from the wrapper's reports, and the model's ports at the end."""

    codes: list  # kept code of each quadrant, counted on its cal pins at done
    first: list  # result of each quadrant's first pass (swap low)
    second: list  # and of its second pass (swap high)
    range_end: list  # the FSM's range_end pins at done, quadrant 0 first
    err_deg: float  # the model's worst-adder spacing error at the end
    gain_db: float
    port_codes: list  # 12 * V(code port) / vlogic at the end
    det_en_ns: float  # det_en's last rise
    done_ns: float  # done's last rise
    det_en_rises: int = 1

    @property
    def err(self):
        """The model's err at the end (deg), as rodoc.calibration_yield reads it."""
        return self.err_deg


# ---- the reference on the comparator's formula


def _params(params):
    unknown = sorted(set(params) - set(DEFAULTS))
    if unknown:
        raise CosimError(f"unknown model parameters {', '.join(unknown)}")
    return {**DEFAULTS, **params}


def lag(params, k, code):
    p = _params(params)
    x = code - p["codes"] / 2
    return p[f"lag{k}"] + p[f"step{k}"] * x + p[f"bow{k}"] * x * x


def gaps(params, k, code):
    """(gap_low, gap_high) of adder k at a code, degrees."""
    p = _params(params)
    line = lag(p, k, code)
    return line - p[f"zero{2 * k}"], p[f"zero{(2 * k + 2) % 8}"] - line


def target(params, k, code, swap):
    """The comparator's input once settled (V): det_gain*s*(gap_high - gap_low + skew_k) + offset_k."""
    p = _params(params)
    low, high = gaps(p, k, code)
    s = -1.0 if swap else 1.0
    return p["det_gain"] * s * (high - low + p[f"skew{k}"]) + p[f"offset{k}"]


def decide(params):
    """rodoc.search's decide() for the model's comparator: cmp is 1 while the target is above 0."""

    def answers(codes, swap):
        return [int(target(params, k, code, swap) > 0) for k, code in enumerate(codes)]

    return answers


def expected(params, cmp=None):
    """The reference's results (one rodoc.search.Result a quadrant), on the formula or with cmp stuck."""
    if cmp is None:
        return search.search(decide(params))
    return search.search(lambda codes, swap: [int(cmp)] * len(codes))


def model_err(params, codes):
    """The model's err port at these codes: the worst adder's signed gap error (deg)."""
    worst = 0.0
    for k, code in enumerate(codes):
        low, high = gaps(params, k, code)
        error = low if abs(low) >= abs(high) else high
        if abs(error) > abs(worst):
            worst = error
    return worst


def margin(params):
    """Least |target| over every code, quadrant and swap (V): how far any decision is from the threshold."""
    return min(abs(target(params, k, c, s)) for k in range(4) for c in range(search.CODES) for s in (0, 1))


# ---- the deck and the Icarus top


def _pwl(steps, vlogic):
    points, previous = [], None
    for t, level in steps:
        v = f"{level * vlogic:.6g}"
        if previous is None:
            points.append(f"{t:.6g}n {v}")
        else:
            points += [f"{t:.6g}n {previous}", f"{t + EDGE_NS:.6g}n {v}"]
        previous = v
    return "pwl(" + " ".join(points) + ")"


def stop_ns(drives, settle_clocks):
    """A little after the last pair can be done: its last start or bias_ok edge, settling, lead and 32 decisions."""
    last = max(max(t for t, _ in d.start + d.bias_ok) for d in drives)
    clocks = settle_clocks + 4 + DECISION_CLOCKS * (1 + 4 * 2 * search.DECISIONS) + 4
    return last + clocks * CLOCK_NS + 20.0


def pins(i):
    """Analog nodes of pair i's outputs in d_cosim's order: low[31:0] = cal[31:0], then
    high[19:0] = {det_en, swap, sel[1:0], cal[47:32]}, each MSB first."""
    cal = [f"c{i}_{b // 12}_{b % 12}" for b in range(48)]
    return cal[31::-1] + [f"den{i}", f"swap{i}", f"sel1_{i}", f"sel0_{i}"] + cal[47:31:-1]


def deck(sets, drives, vlogic, vvp, settle_clocks, clock="pulse"):
    n = len(sets)
    stop = stop_ns(drives, settle_clocks)
    lines = [f"* {n} calibration FSMs against the phase-domain model, d_cosim with Icarus ({clock} clock)"]
    # The clock is a SPICE source: one made inside Icarus gives time reversals whenever ngspice
    # rejects a step. The pulse makes ngspice step through every edge; the sine costs about 40%
    # of that and reaches the FSM up to one 2 ns step late.
    if clock == "pulse":
        high = CLOCK_NS / 2 - EDGE_NS
        lines.append(f"vclk clk 0 pulse(0 {vlogic:.6g} {CLOCK_NS / 2:.6g}n {EDGE_NS}n {EDGE_NS}n {high:.6g}n {CLOCK_NS:.6g}n)")
    else:
        # from 0 V, through vlogic/2 where the pulse is half way up or down its edges
        lines.append(f"vclk clk 0 sin({vlogic / 2:.6g} {vlogic / 2:.6g} {1e3 / CLOCK_NS:.6g}meg {CLOCK_NS / 4 + EDGE_NS / 2:.6g}n 0 -90)")
    lines += [
        f"vrst rst_n 0 {_pwl([(0.0, 0), (RESET_NS, 1)], vlogic)}",
        f"vprf prf 0 {PRF_DBM}",
        f"vswing lo_swing 0 {LO_SWING}",
        f".model to_logic adc_bridge in_low={vlogic / 2:.6g} in_high={vlogic / 2:.6g} rise_delay=10p fall_delay=10p",
        f".model to_pins dac_bridge out_low=0 out_high={vlogic:.6g} out_undef={vlogic / 2:.6g} t_rise=100p t_fall=100p",
    ]
    # start and bias_ok sources, one for each distinct waveform
    sources = {}

    def source(kind, steps):
        key = (kind, tuple(steps))
        if key not in sources:
            sources[key] = f"{kind}{len(sources)}"
            lines.append(f"v{sources[key]} {sources[key]} 0 {_pwl(steps, vlogic)}")
        return sources[key]

    # the top's inputs: [clk,] rst_n, then each pair's start, bias_ok, cmp. A bridge a pair: one
    # bridge with every pin stops ngspice with a floating-point exception.
    head = ["clk", "rst_n"]
    lines.append(f"actl [{' '.join(head)}] [{' '.join('d_' + x for x in head)}] to_logic")
    digital_in, digital_out = ["d_" + x for x in head], []
    for i, d in enumerate(drives):
        if d.cmp is None:
            cmp = f"cmp{i}"
        else:
            cmp = f"cmpfix{i}"
            lines.append(f"v{cmp} {cmp} 0 {int(d.cmp) * vlogic:.6g}")
        ins = [f"d_st{i}", f"d_bo{i}", f"d_cmp{i}"]
        lines.append(f"ain{i} [{source('st', d.start)} {source('bo', d.bias_ok)} {cmp}] [{' '.join(ins)}] to_logic")
        outs = [f"d_{pin}" for pin in pins(i)]
        lines.append(f"aout{i} [{' '.join(outs)}]\n+ [{' '.join(pins(i))}] to_pins")
        digital_in += ins
        digital_out += outs
    lines.append(f"afsm [{' '.join(digital_in)}]\n+ [{' '.join(digital_out)}] null fsm")
    lines.append(f'.model fsm d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p')

    for i, params in enumerate(sets):
        for q in range(4):
            for b in range(12):
                lines.append(f"r{i}_{q}_{b} c{i}_{q}_{b} k{i}_{q} 12k")
        codes = " ".join(f"k{i}_{q}" for q in range(4))
        lines.append(f"nm{i} {codes} sel0_{i} sel1_{i} swap{i} den{i} prf lo_swing cmp{i} err{i} gain{i} phase{i}")
        values = {**params, "vlogic": vlogic}
        _params(values)
        # Every value in one fixed-width format: ngspice crashed while it read some decks,
        # depending only on the lengths of the model cards.
        cards = [f"{k}={v:+.9e}" for k, v in values.items()]
        lines.append(f".model phase{i} rodoc_phase")
        lines += ["+ " + " ".join(cards[j : j + 4]) for j in range(0, len(cards), 4)]

    measured = []
    for i in range(n):
        measured += [(f"err{i}", f"v(err{i})"), (f"gain{i}", f"v(gain{i})")]
        measured += [(f"port{i}_{q}", f"v(k{i}_{q})") for q in range(4)]
    lines += [f".tran 1n {stop:.6g}n 0 {MAX_STEP_NS[clock]:g}n", ".control", "run"]
    lines += [f"meas tran {name} find {vector} at={stop - 1:.6g}n" for name, vector in measured]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def top(n, settle_clocks=SETTLE_CLOCKS):
    """Verilog of the d_cosim top: n FSM pairs, every input port declared before every output."""
    ports = ["input logic clk", "input logic rst_n"]
    ports += [f"input logic {pin}{i}" for i in range(n) for pin in ("start", "bias_ok", "cmp")]
    ports += [f"output logic [{w - 1}:0] {half}{i}" for i in range(n) for half, w in (("low", 32), ("high", 20))]
    body = [
        f"    fsm_pair #(.ID({i}), .SETTLE_CLOCKS({settle_clocks})) p{i} (.clk(clk), .rst_n(rst_n), "
        f".start(start{i}), .bias_ok(bias_ok{i}), .cmp(cmp{i}), .low(low{i}), .high(high{i}));"
        for i in range(n)
    ]
    return "\n".join(
        ["// written by rodoc/cosim.py", "`timescale 1ns/1ps", "module fsm_top (", "    " + ",\n    ".join(ports), ");"]
        + body
        + ["endmodule", ""]
    )


# ---- reading a run


# not anchored at the line's start: ngspice's progress lines may share a line with them
DET_EN = re.compile(r"(?<![A-Za-z_])fsm (\d+) det_en (\S+)\s*$", re.M)
PASS = re.compile(r"(?<![A-Za-z_])fsm (\d+) pass quadrant (\d) swap (\d) code (\d+) at (\S+)\s*$", re.M)
DONE = re.compile(r"(?<![A-Za-z_])fsm (\d+) done (\S+) range_end ([01xz]{4}) cal (\S{12}) (\S{12}) (\S{12}) (\S{12})\s*$", re.M)
MEASURE = re.compile(r"^(err|gain|port)(\d+)(?:_(\d))?\s*=\s*(\S+)", re.M)


def thermometer_code(bits):
    """Code from twelve cal pins printed MSB (bit 11) first; refuses a pattern that is not a thermometer."""
    code = bits.count("1")
    if bits != "0" * (12 - code) + "1" * code:
        raise CosimError(f"cal pins {bits} are not a thermometer code")
    return code


def read(log, n, vlogic, measured=True):
    """The searches of n pairs from a run's output; refuses a missing, incomplete or garbled report.

    measured=False reads the wrapper's reports alone (an Icarus run without ngspice): err, gain
    and the code ports are then NaN."""
    det_en, rises, done, passes, measures = {}, {}, {}, {}, {}
    for m in DET_EN.finditer(log):
        det_en[int(m[1])] = float(m[2])
        rises[int(m[1])] = rises.get(int(m[1]), 0) + 1
    for m in PASS.finditer(log):
        i, code = int(m[1]), int(m[4])
        if code > search.TOP:
            raise CosimError(f"pair {i}: pass code {code} out of range")
        passes.setdefault(i, []).append((float(m[5]), int(m[2]), int(m[3]), code))
    for m in DONE.finditer(log):
        if not set(m[3]) <= {"0", "1"}:
            raise CosimError(f"pair {m[1]}: range_end {m[3]} is not known")
        codes = [thermometer_code(m[7 - q]) for q in range(4)]  # printed quadrant 3 first
        done[int(m[1])] = (float(m[2]), codes, [m[3][3 - q] == "1" for q in range(4)])
    for m in MEASURE.finditer(log):
        try:
            value = float(m[4])
        except ValueError:
            raise CosimError(f"measure {m[0]!r} is not a number") from None
        measures.setdefault(int(m[2]), {})[(m[1], None if m[3] is None else int(m[3]))] = value

    results = []
    for i in range(n):
        if i not in det_en:
            raise CosimError(f"pair {i}: det_en never rose")
        if i not in done:
            raise CosimError(f"pair {i}: done never rose")
        at_done, codes, flags = done[i]
        # the last search's eight passes: those between det_en's last rise and done
        mine = sorted(p for p in passes.get(i, []) if det_en[i] <= p[0] <= at_done)
        order = [(q, s) for _, q, s, _ in mine]
        if order != [(q, s) for q in range(4) for s in (0, 1)]:
            raise CosimError(f"pair {i}: passes {order} are not two for each quadrant in turn")
        keys = [("err", None), ("gain", None)] + [("port", q) for q in range(4)]
        values = measures.get(i, {}) if measured else {k: math.nan for k in keys}
        missing = [k for k in keys if k not in values]
        if missing:
            raise CosimError(f"pair {i}: no measure of {missing}")
        results.append(
            Search(
                codes=codes,
                first=[c for _, _, s, c in mine if s == 0],
                second=[c for _, _, s, c in mine if s == 1],
                range_end=flags,
                err_deg=values[("err", None)],
                gain_db=values[("gain", None)],
                port_codes=[12 * values[("port", q)] / vlogic for q in range(4)],
                det_en_ns=det_en[i],
                done_ns=at_done,
                det_en_rises=rises[i],
            )
        )
    return results


# ---- running


def _run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def compile_fsm(folder, n, settle_clocks=SETTLE_CLOCKS, name="fsm"):
    """The Icarus top of n pairs, compiled to folder/NAME_top.vvp (a file a run: runs go side by side)."""
    folder = pathlib.Path(folder)
    source = folder / f"{name}_top.sv"
    source.write_text(top(n, settle_clocks))
    vvp = source.with_suffix(".vvp")
    process = _run(["iverilog", "-g2012", "-s", "fsm_top", "-o", str(vvp), str(source), str(PAIR), str(RTL)])
    if process.returncode != 0:
        raise CosimError(f"iverilog failed:\n{process.stdout}{process.stderr}")
    return vvp


def spiceinit(osdi=OSDI):
    """The run folder's .spiceinit: signoff's own (SPICE_USERINIT_DIR, from [spice] osdi) where it loads
    the model, else one that loads build/model/rodoc_phase.osdi. ngspice reads the folder's file alone."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and (pathlib.Path(folder) / ".spiceinit").is_file():
        text = (pathlib.Path(folder) / ".spiceinit").read_text()
        if re.search(r"^osdi .*rodoc_phase\.osdi", text, re.M):
            return text
    if not pathlib.Path(osdi).is_file():
        raise CosimError(f"{osdi}: no such file (make model)")
    return f"set num_threads=1\nosdi {osdi}\n"


# ngspice with d_cosim reads uninitialised heap memory in the digital code models (valgrind
# shows it), and some decks crash at load time, depending only on the memory layout: an empty
# HOME in CI was enough. Each run gets a small fixed environment, and a run killed by a signal
# is tried again with the environment one variable longer, three times at most.
ATTEMPTS = 3


def _ngspice(deck_name, folder):
    for attempt in range(ATTEMPTS):
        env = {"PATH": os.environ.get("PATH", ""), "OMP_NUM_THREADS": "1", "RODOC_LAYOUT": "x" * (8 * attempt)}
        process = _run(["ngspice", "-b", deck_name], cwd=folder, env=env)
        if process.returncode >= 0:
            break
    return process


def run_batch(sets, drives, vlogic, folder, name, settle_clocks=SETTLE_CLOCKS, clock="pulse"):
    """One ngspice run of up to MAX_PAIRS pairs; returns their Searches."""
    if not 0 < len(sets) <= MAX_PAIRS:
        raise ValueError(f"{len(sets)} pairs in one run; 1 to {MAX_PAIRS}")
    if clock not in CLOCKS:
        raise ValueError(f"clock {clock!r}, not one of {CLOCKS}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    vvp = compile_fsm(folder, len(sets), settle_clocks, name)
    path = folder / f"{name}.sp"
    path.write_text(deck(sets, drives, vlogic, vvp.name, settle_clocks, clock))
    process = _ngspice(path.name, folder)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    # a top that Icarus cannot load leaves ngspice running with d_cosim's port counts mismatched
    failures = r"simulation\(s\) aborted|Timestep too small|^Error|mismatched XSPICE/co-simulator"
    failed = process.returncode != 0 or re.search(failures, log, re.M)
    if failed:
        raise CosimError(f"ngspice failed on {path} (exit {process.returncode}), see {folder / (name + '.log')}")
    return read(log, len(sets), vlogic)


def searches(sets, vlogic, folder=None, drives=None, batch=MAX_PAIRS, settle_clocks=SETTLE_CLOCKS,
             clock="pulse", jobs=1, name="cosim"):
    """Runs the FSM's search on each parameter set through the model; returns one Search a set.

    sets: dicts of the model's parameters (vlogic comes from the argument). drives: one Drive a set,
    or None for a plain start. Sets run 'batch' at a time (at most MAX_PAIRS), one ngspice run a
    batch, 'jobs' runs at once. settle_clocks overrides the FSM's settling count (a shorter count
    shortens every run). clock: "pulse" or "sine" (see deck()).
    """
    sets = list(sets)
    drives = list(drives) if drives is not None else [Drive() for _ in sets]
    if len(drives) != len(sets):
        raise ValueError(f"{len(drives)} drives for {len(sets)} sets")
    batch = min(batch, MAX_PAIRS)
    folder = pathlib.Path(folder) if folder is not None else pathlib.Path(tempfile.mkdtemp(prefix="cosim_"))
    chunks = [(start, min(start + batch, len(sets))) for start in range(0, len(sets), batch)]

    def one(index):
        a, b = chunks[index]
        return run_batch(sets[a:b], drives[a:b], vlogic, folder, f"{name}_{index}", settle_clocks, clock)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        parts = list(pool.map(one, range(len(chunks))))
    return [result for part in parts for result in part]


def search_many(sets, vlogic, folder=None, clock="sine", settle_clocks=16, jobs=1):
    """searches() set up for many draws (rodoc.calibration_yield): the sine clock (about 40% of the
    pulse clock's CPU time, same results in the fsm bench) and a settling count of 16 clocks (a run
    simulates 2.9 us instead of 8.2 us). 500 searches took about 95 CPU-s (doc/logic.rst)."""
    return searches(sets, vlogic, folder=folder, clock=clock, settle_clocks=settle_clocks, jobs=jobs, name="draws")


def cpu_seconds():
    """CPU time of this process and its finished children, in seconds."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def timed(function, *args, **kwargs):
    """(result, CPU seconds, wall seconds) of a call."""
    cpu, wall = cpu_seconds(), time.monotonic()
    result = function(*args, **kwargs)
    return result, cpu_seconds() - cpu, time.monotonic() - wall


# ---- what a batch of searches costs (python3 -m rodoc.cosim [N] [--clock sine] [--jobs 4])


def random_sets(count, seed=7, spread=1.0):
    """Model parameter sets like a mismatch draw: lags, steps, bows, offsets, skews and 0-degree lags.

    spread scales every sigma and the steps' distance from 1.05 degrees."""
    rng = random.Random(seed)
    sets = []
    for _ in range(count):
        params = {}
        for k in range(4):
            params[f"lag{k}"] = rng.gauss(0, 1.6 * spread)
            params[f"step{k}"] = 1.05 + spread * rng.uniform(-0.15, 0.15)
            params[f"bow{k}"] = rng.gauss(0, 0.01 * spread)
            params[f"offset{k}"] = rng.gauss(0, 3e-3 * spread)
            params[f"skew{k}"] = rng.gauss(0, 0.5 * spread)
        for z in (0, 2, 4, 6):
            params[f"zero{z}"] = rng.gauss(0, 1 * spread)
        sets.append(params)
    return sets


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of N searches through the model")
    parser.add_argument("count", nargs="?", type=int, default=500)
    parser.add_argument("--clock", choices=CLOCKS, default="sine")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--settle", type=int, default=16, help="the FSM's settling count for these runs")
    parser.add_argument("--vlogic", type=float, default=1.2)
    parser.add_argument("--folder", default="build/cosim_cost")
    args = parser.parse_args(argv)
    sets = random_sets(args.count)
    results, cpu, wall = timed(
        searches, sets, args.vlogic, folder=args.folder, settle_clocks=args.settle, clock=args.clock, jobs=args.jobs
    )
    differ = [
        s for s, r in zip(sets, results) if [x.code for x in expected(s)] != r.codes
    ]
    near = sum(margin(s) < 1e-3 for s in differ)
    print(f"# {args.count} searches, {args.clock} clock, settling {args.settle} clocks, {args.jobs} runs at once")
    print(f"# kept codes other than the formula's: {len(differ)}, of which {near} with a decision within 1 mV")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
