"""The two-pass calibration search on transistors, all four quadrants in one transient.

The FSM's algorithm (rodoc.search) runs in the deck's control section. The
detector's cells are always on and each quadrant has its own product nodes
(p_k, n_k), so the four quadrants are searched side by side in lockstep: the
transient stops after each decision, the control script averages every
product over whole LO periods, compares it with that quadrant's threshold
through the mux and comparator (found by a DC sweep at the same corner and
seed), and moves the codes with 'alter' before it resumes. After the search
the detector is switched off and the codes found, one below and one above,
are held for the FFT windows of the calling bench.
"""

import re
from dataclasses import dataclass

from rodoc import search
from rodoc.bench import EDGE, LO_OPTIONS, LO_STEP, ROOT, BenchError, closing

DETECTOR = "xr.xlo.xdet"
PRODUCTS = [(f"{DETECTOR}.p{k}", f"{DETECTOR}.n{k}") for k in range(4)]
WINDOW = 0.1e-9
HOLD_OFFSETS = (-1, 1, 0)


@dataclass
class Timing:
    first: float = 1.25e-9
    # the detector's products settle to a fifth of a code in 0.3 to 0.4 ns after a
    # code step, and in 0.7 to 1.2 ns after swap, whose idle lower pairs must come up
    code: float = 0.5e-9
    swap: float = 1.3e-9
    hold: float = 0.3e-9
    hold_window: float = 0.15e-9


@dataclass
class Reading:
    """One averaging window of every quadrant: the pass (swap) and the decision's index in it."""

    swap: int
    index: int
    start: float
    end: float

    @property
    def repeat(self):
        return self.index == search.DECISIONS


class Schedule:
    """Times of every reading and hold window of one search run.

    Four decisions with swap low, four with swap high, and a repeat reading of
    the last codes after one more settling time.
    """

    def __init__(self, timing=None):
        self.timing = timing or Timing()
        t = self.timing
        self.readings = []
        time = t.first - t.swap
        for swap in (0, 1):
            time += t.swap
            for index in range(search.DECISIONS + swap):
                if index:
                    time += t.code
                self.readings.append(Reading(swap, index, time, time + WINDOW))
                time += WINDOW
        self.holds = []
        for _ in HOLD_OFFSETS:
            time += t.hold
            self.holds.append((time, time + t.hold_window))
            time += t.hold_window
        self.stop = time


def _level(bit, vdd_logic):
    return f"{bit * vdd_logic:.4g}"


def deck(runner, schedule, thresholds, sign, vdd_logic, name, saves):
    lines = [
        f"* {name}: two-pass calibration search of the four quadrants, quasi-static",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f".include {ROOT / 'circuits' / 'lo_path.sp'}",
        f".include {ROOT / 'circuits' / 'rodoc.sp'}",
        ".param flo=20g frf=81g prf_dbm=-300 plo_dbm=0",
        f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
        "* control pins: DC sources that the control script alters, 20 ps RC edges",
    ]
    pins = []
    for q in range(4):
        for bit in range(12):
            pins.append((f"cal{q}_{bit}", int(bit < search.TOP // 2)))
    pins += [("sel0", 0), ("sel1", 0), ("swap", 0), ("det_en", 1)]
    for pin, bit in pins:
        lines.append(f"v{pin} s_{pin} 0 dc {_level(bit, vdd_logic)}")
        lines.append(f"r{pin} s_{pin} {pin} 1k")
        lines.append(f"c{pin} {pin} 0 {EDGE / 1e3 / 1e-15:.4g}f")
    nodes = [node for pair in PRODUCTS for node in pair]
    lines.append(".save " + " ".join(f"v({node})" for node in nodes + list(saves)) + " i(vcc)")
    lines.append(LO_OPTIONS)
    lines.append(f".tran {LO_STEP:.6g} {schedule.stop:.6g} 0 {LO_STEP:.6g}")

    lines.append(".control")
    for end in [r.end for r in schedule.readings] + [end for _, end in schedule.holds[:-1]]:
        lines.append(f"stop when time = {end:.6g}")
    for q in range(4):
        lines += [f"let low{q} = 0", f"let high{q} = {search.TOP}", f"let mid{q} = {search.TOP // 2}"]
    lines.append("run")
    for reading in schedule.readings:
        if reading.swap and reading.index == 0:
            for q in range(4):
                lines += [f"let first{q} = low{q}", f"let low{q} = 0", f"let high{q} = {search.TOP}"]
                lines.append(f"let mid{q} = {search.TOP // 2}")
                _alter_code(lines, q, f"mid{q}", vdd_logic)
            lines.append(f"alter vswap dc = {_level(1, vdd_logic)}")
        elif reading.index and not reading.repeat:
            for q in range(4):
                _alter_code(lines, q, f"mid{q}", vdd_logic)
        if reading.swap or reading.index:
            lines.append("resume")
        tag = "repeat" if reading.repeat else "decision"
        for q, (plus, minus) in enumerate(PRODUCTS):
            lines += [
                f"let product = v({plus}) - v({minus})",
                f"meas tran m avg product from={reading.start:.6g} to={reading.end:.6g}",
                f"let c = ({sign} * (m - ({thresholds[q]:.6g}))) gt 0",
                f"let s = c + {reading.swap} - 2 * c * {reading.swap}",
                f'echo "{tag} quadrant {q} swap {reading.swap} index {reading.index} code $&mid{q} mo $&m cmp $&c"',
            ]
            if reading.repeat:
                continue
            lines += [
                f"if low{q} lt high{q}",
                "  if s gt 0.5",
                f"    let low{q} = mid{q} + 1",
                "  else",
                f"    let high{q} = mid{q}",
                "  end",
                "end",
            ]
            # the last decision's code stays for the repeat reading
            if not (reading.swap and reading.index == search.DECISIONS - 1):
                lines.append(f"let mid{q} = floor((low{q} + high{q}) / 2)")
    for q in range(4):
        lines += [
            f"let second{q} = low{q}",
            f"let code{q} = floor((first{q} + second{q}) / 2)",
            f'echo "result quadrant {q} first $&first{q} second $&second{q} code $&code{q}"',
        ]

    # holds: codes found, one below and one above, detector off
    lines.append(f"alter vdet_en dc = {_level(0, vdd_logic)}")
    lines.append(f"alter vswap dc = {_level(0, vdd_logic)}")
    for offset in HOLD_OFFSETS:
        for q in range(4):
            lines += [
                f"let hold = code{q} + ({offset})",
                "if hold lt 0",
                "  let hold = 0",
                "end",
                f"if hold gt {search.TOP}",
                f"  let hold = {search.TOP}",
                "end",
            ]
            _alter_code(lines, q, "hold", vdd_logic)
        lines.append("resume")
    # the control script's own vectors would otherwise land in the file as columns
    variables = ["hold", "product", "m", "c", "s"]
    for q in range(4):
        variables += [f"{v}{q}" for v in ("low", "high", "mid", "first", "second", "code")]
    lines += ["unlet " + " ".join(variables)] + closing(name)
    return "\n".join(lines)


def _alter_code(lines, quadrant, variable, vdd_logic):
    for bit in range(12):
        lines.append(f"if {variable} gt {bit}")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = {vdd_logic:.4g}")
        lines.append("else")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = 0")
        lines.append("end")


RESULT = re.compile(r"result quadrant (\d) first (\S+) second (\S+) code (\S+)")
DECISION = re.compile(r"decision quadrant (\d) swap (\d) index (\d) code (\S+) mo (\S+) cmp (\S+)")
REPEAT = re.compile(r"repeat quadrant (\d) swap (\d) index (\d) code (\S+) mo (\S+) cmp (\S+)")


@dataclass
class Outcome:
    results: list
    decisions: list
    settle_steps: list
    waves: object
    schedule: Schedule


def settle_steps(decisions, repeats):
    """Change of each quadrant's repeat reading, in code steps of its own local slope.

    The slope is taken from the last two decisions of the second pass, which
    sit one or two codes apart.
    """
    steps = []
    for quadrant in range(4):
        second = [d for d in decisions if int(d[0]) == quadrant and int(d[1]) == 1]
        (repeat,) = [r for r in repeats if int(r[0]) == quadrant]
        (c3, m3), (c4, m4) = [(float(d[3]), float(d[4])) for d in second[-2:]]
        if c4 == c3 or m4 == m3:
            raise BenchError(f"quadrant {quadrant}: no slope from the last two decisions (codes {c3:g}, {c4:g})")
        slope = abs((m4 - m3) / (c4 - c3))
        steps.append(abs(float(repeat[4]) - m4) / slope)
    return steps


def run(runner, thresholds, sign, vdd_logic, saves=(), name="search", timing=None):
    """One transient: the search of every quadrant, then the holds. Returns an Outcome."""
    schedule = Schedule(timing)
    waves = runner.run_text(name, deck(runner, schedule, thresholds, sign, vdd_logic, name, saves))
    log = (runner.folder / f"{name}.log").read_text(errors="replace")
    errors = (runner.folder / f"{name}.err").read_text(errors="replace")
    if re.search(r"Error: measure", log + errors):
        raise BenchError(f"{name}: a measure failed, see {runner.folder / (name + '.log')}")
    found = sorted(RESULT.findall(log))
    decisions = DECISION.findall(log)
    repeats = REPEAT.findall(log)
    if len(found) != 4 or len(decisions) != 8 * search.DECISIONS or len(repeats) != 4:
        raise BenchError(f"{name}: {len(found)} results, {len(decisions)} decisions, {len(repeats)} repeats in the log")
    results = []
    for quadrant, first, second, code in found:
        result = search.Result(search.Pass(int(float(first))), search.Pass(int(float(second))))
        if result.code != int(float(code)):
            raise BenchError(f"{name}: quadrant {quadrant} kept {code}, the rule gives {result.code}")
        results.append(result)
    return Outcome(results, decisions, settle_steps(decisions, repeats), waves, schedule)
