"""fsm bench: the calibration FSM against the phase-domain model, judged against rodoc.search."""

import os
import pathlib
import sys

from rodoc import cosim, search

VLOGIC_DEFAULT = 1.2
SEARCH_LIMIT_NS = 3000.0
MARGIN_V = 1e-3  # least |comparator input| at any code: well past what the filter leaves after 60 ns
ERR_TOLERANCE_DEG = 1e-3
PORT_TOLERANCE = 1e-3


class Case:
    def __init__(self, name, params, drive=None, note=""):
        self.name = name
        self.params = params
        self.drive = drive or cosim.Drive()
        self.note = note

    @property
    def reference(self):
        return cosim.expected(self.params, self.drive.cmp)


def _lag_for(params, k, balance):
    """lag_k that puts adder k's balance (gap_high - gap_low + skew = 0) at code 'balance'."""
    p = {**cosim.DEFAULTS, **params}
    middle = (p[f"zero{2 * k}"] + p[f"zero{(2 * k + 2) % 8}"] + p[f"skew{k}"]) / 2
    x = balance - p["codes"] / 2
    return middle - p[f"step{k}"] * x - p[f"bow{k}"] * x * x


def _offset_for(params, k, codes):
    """offset_k that moves each pass's crossing by 'codes' codes (signed)."""
    p = {**cosim.DEFAULTS, **params}
    return 2 * p["det_gain"] * p[f"step{k}"] * codes


def _quadrant(params, k, kept, shift):
    """Sets adder k so that the search keeps 'kept', with each pass moved by +/-shift codes: of the
    balances within a code of 'kept' (0.05 apart) that keep it, the one farthest from any threshold."""
    best = None
    for step in range(-20, 21):
        trial = dict(params)
        trial[f"offset{k}"] = _offset_for(trial, k, shift)
        trial[f"lag{k}"] = _lag_for(trial, k, kept + 0.05 * step)
        if cosim.expected(trial)[k].code == kept:
            margin = _quadrant_margin(trial, k)
            if best is None or margin > best[0]:
                best = (margin, trial)
    if best is None or best[0] < MARGIN_V:
        raise ValueError(f"no balance of adder {k} keeps code {kept} with a shift of {shift} codes")
    return best[1]


def _quadrant_margin(params, k):
    return min(abs(cosim.target(params, k, c, s)) for c in range(search.CODES) for s in (0, 1))


def every_code_cases():
    """Four sets whose sixteen adders keep every code 0..12, with offsets of both signs."""
    shapes = [
        {"step": 1.0, "bow": 0.0, "skew": 0.0},
        {"step": 0.85, "bow": 0.02, "skew": 0.4},
        {"step": 1.15, "bow": -0.015, "skew": -0.3},
        {"step": 0.95, "bow": 0.01, "skew": 0.2},
    ]
    zeros = [
        {"zero0": 0.0, "zero2": 0.0, "zero4": 0.0, "zero6": 0.0},
        {"zero0": 0.6, "zero2": -0.4, "zero4": 0.3, "zero6": -0.8},
        {"zero0": -1.1, "zero2": 0.7, "zero4": -0.2, "zero6": 0.5},
        {"zero0": 0.2, "zero2": 1.0, "zero4": -0.9, "zero6": 0.0},
    ]
    kept = [0, 5, 10, 3, 12, 1, 8, 6, 4, 11, 2, 9, 7, 6, 0, 12]
    shifts = [0.6, -1.3, 1.3, -1.3, -0.4, 1.3, -1.3, 1.3, -1.3, 1.3, -1.3, 1.3, 1.3, -2.2, -0.6, 0.4]
    cases = []
    for j in range(4):
        params = dict(zeros[j])
        for k in range(4):
            shape = shapes[(j + k) % 4]
            params[f"step{k}"] = shape["step"]
            params[f"bow{k}"] = shape["bow"]
            params[f"skew{k}"] = shape["skew"]
        for k in range(4):
            params = _quadrant(params, k, kept[4 * j + k], shifts[4 * j + k])
        cases.append(Case(f"codes_{j}", params, note=f"kept {kept[4 * j:4 * j + 4]}"))
    return cases


def range_end_case():
    params = {}
    params["lag0"] = _lag_for(params, 0, 13.6)  # balance beyond code 12
    params["lag1"] = _lag_for(params, 1, -1.4)  # and below code 0
    params = _quadrant(params, 2, 11, 1.3)  # one pass ends at 12, the other at 10
    params = _quadrant(params, 3, 6, 0.0)
    return Case("range_end", params, note="adder 0 past 12, adder 1 below 0, adder 2 one pass at 12")


def ramp_case():
    params = {}
    for k, (kept, shift) in enumerate([(7, 1.3), (4, -1.3), (9, 0.0), (2, 0.8)]):
        params = _quadrant(params, k, kept, shift)
    drive = cosim.Drive(
        start=[(0.0, 0), (cosim.START_NS, 1), (cosim.START_NS + 100.0, 0)],
        bias_ok=[(0.0, 0), (1000.0, 1), (2000.0, 0), (2500.0, 1)],
    )
    return Case("ramp", params, drive, note="start at 30 ns; bias_ok up at 1.0 us, down at 2.0 us, up at 2.5 us")


def cases():
    plain = {"lag0": -2.2, "lag1": 1.7, "lag2": 0.3, "lag3": -0.6}
    return (
        [ramp_case()]
        + [Case(f"stuck{level}", plain, cosim.Drive(cmp=level), note=f"cmp fixed at {level}") for level in (0, 1)]
        + [range_end_case()]
        + every_code_cases()
    )


def check(case, result):
    """The problems of one case's result against the reference, as strings."""
    problems = []
    reference = case.reference
    want = {
        "codes": [r.code for r in reference],
        "first": [r.first.code for r in reference],
        "second": [r.second.code for r in reference],
        "range_end": [r.range_end for r in reference],
    }
    for key, value in want.items():
        if getattr(result, key) != value:
            problems.append(f"{key} {getattr(result, key)} against {value}")
    if any(abs(port - code) > PORT_TOLERANCE for port, code in zip(result.port_codes, want["codes"])):
        problems.append(f"code ports {[round(p, 4) for p in result.port_codes]} against {want['codes']}")
    err = cosim.model_err(case.params, want["codes"])
    if abs(result.err_deg - err) > ERR_TOLERANCE_DEG:
        problems.append(f"err {result.err_deg:.4f} deg against {err:.4f}")
    if result.det_en_rises != 1:
        problems.append(f"det_en rose {result.det_en_rises} times")
    took = result.done_ns - result.det_en_ns
    if not 0 < took < SEARCH_LIMIT_NS:
        problems.append(f"search took {took:.1f} ns")
    last_bias = max(t for t, level in case.drive.bias_ok if level)
    earliest = last_bias + cosim.SETTLE_CLOCKS * cosim.CLOCK_NS
    if result.det_en_ns < earliest:
        problems.append(f"det_en rose at {result.det_en_ns:.1f} ns, before the settling count ends at {earliest:.1f} ns")
    elif result.det_en_ns > earliest + 6 * cosim.CLOCK_NS:
        problems.append(f"det_en rose at {result.det_en_ns:.1f} ns, over 6 clocks after the settling count")
    return problems


def design_problems(all_cases):
    """The cases themselves: margins, every code kept, offsets of both signs, range ends."""
    problems = []
    for case in all_cases:
        if case.drive.cmp is None and cosim.margin(case.params) < MARGIN_V:
            problems.append(f"{case.name}: a decision within {MARGIN_V * 1e3:g} mV of the threshold")
    kept = {r.code for case in all_cases if case.name.startswith("codes_") for r in case.reference}
    if kept != set(range(search.CODES)):
        problems.append(f"codes cases keep {sorted(kept)}, not every code")
    signs = {
        (v > 0) - (v < 0)
        for case in all_cases
        if case.name.startswith("codes_")
        for k, v in case.params.items()
        if k.startswith("offset")
    }
    if not {-1, 1} <= signs:
        problems.append("codes cases lack detector offsets of both signs")
    ends = [r.range_end for case in all_cases if case.name == "range_end" for r in case.reference]
    if ends[:3] != [True, True, True]:
        problems.append(f"range_end case flags {ends}")
    return problems


def vlogic():
    value = os.environ.get("SIGNOFF_VDD_LOGIC")
    return float(value) if value else VLOGIC_DEFAULT


def main(argv=None):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/fsm"))
    all_cases = cases()
    failures = 0
    for problem in design_problems(all_cases):
        print(f"# case design: {problem}")
        failures += 1
    supply = vlogic()
    print(f"# vlogic {supply:g} V, settling count {cosim.SETTLE_CLOCKS} clocks, {len(all_cases)} cases, two clocks")
    sets = [case.params for case in all_cases]
    drives = [case.drive for case in all_cases]
    for clock in cosim.CLOCKS:
        try:
            results, cpu, wall = cosim.timed(
                cosim.searches, sets, supply, folder=folder / clock, drives=drives, clock=clock, jobs=2, name=clock
            )
        except cosim.CosimError as error:
            # a simulation that fails is no figure
            print(f"# {clock} clock: {error}")
            return 1
        print(f"# {clock} clock: {len(all_cases)} searches in {cpu:.1f} CPU-s, {wall:.1f} s")
        for case, result in zip(all_cases, results):
            problems = check(case, result)
            failures += bool(problems)
            state = "FAIL " + "; ".join(problems) if problems else "ok"
            print(
                f"# {clock} {case.name}: {state} | codes {result.codes} passes {result.first} {result.second} "
                f"range_end {[int(x) for x in result.range_end]} err {result.err_deg:+.3f} deg "
                f"det_en {result.det_en_ns:.0f} ns search {result.done_ns - result.det_en_ns:.0f} ns | {case.note}"
            )
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
