"""The two-pass calibration search on transistors, one ngspice transient a quadrant.

The FSM's algorithm (rodoc.search) runs in the deck's control section: the
transient stops after each decision, the control script averages the
multiplier output over whole LO periods, compares it with the comparator's own
threshold, and moves the code with 'alter' before it resumes.
"""

import os
import re

from rodoc import search
from rodoc.bench import ROOT, BenchError, EDGE

MO = ("xr.xlo.xdet.mo_p", "xr.xlo.xdet.mo_n")
SETTLE_FIRST = 1.5e-9
SETTLE_CODE = 0.25e-9
# the detector's selectors take about a nanosecond to follow sel or swap (their idle
# pairs run at 10 uA), so each quadrant is searched in a run of its own with sel fixed
SETTLE_SWAP = 1.5e-9
WINDOW = 0.1e-9
PASS_DECISIONS = search.DECISIONS


class Schedule:
    """Times of every decision window of one quadrant's search."""

    def __init__(self):
        self.decisions = []
        time = SETTLE_FIRST - SETTLE_CODE
        for decision in range(2 * PASS_DECISIONS):
            time += SETTLE_SWAP if decision == PASS_DECISIONS else SETTLE_CODE
            self.decisions.append((time, time + WINDOW))
            time += WINDOW
        self.stop = time

    def pass_change(self):
        return self.decisions[PASS_DECISIONS - 1][1]


def _pwl(points, vdd_logic):
    """PWL from (time, level) steps with real edges."""
    level0 = points[0][1]
    text = [f"0 {level0 * vdd_logic:.4g}"]
    previous = level0
    for time, level in points[1:]:
        if level != previous:
            text.append(f"{time:.6g} {previous * vdd_logic:.4g}")
            text.append(f"{time + EDGE:.6g} {level * vdd_logic:.4g}")
            previous = level
    return "pwl(" + " ".join(text) + ")"


def deck(runner, schedule, quadrant, threshold, sign, vdd_logic, name):
    lines = [
        f"* {name}: two-pass calibration search of quadrant {quadrant}, quasi-static",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f".include {ROOT / 'circuits' / 'lo_path.sp'}",
        f".include {ROOT / 'circuits' / 'rodoc.sp'}",
        ".param flo=20g frf=81g prf_dbm=-300 plo_dbm=0",
        f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
        "* code pins: each from a DC source that the control script alters, 20 ps RC edge",
    ]
    for q in range(4):
        for bit in range(12):
            level = vdd_logic if bit < search.TOP // 2 else 0.0
            lines.append(f"vcal{q}_{bit} cals{q}_{bit} 0 dc {level:.4g}")
            lines.append(f"rcal{q}_{bit} cals{q}_{bit} cal{q}_{bit} 1k")
            lines.append(f"ccal{q}_{bit} cal{q}_{bit} 0 20f")
    lines.append(f"vsel0 sel0 0 dc {(quadrant & 1) * vdd_logic:.4g}")
    lines.append(f"vsel1 sel1 0 dc {((quadrant >> 1) & 1) * vdd_logic:.4g}")
    lines.append(f"vswap swap 0 {_pwl([(0.0, 0), (schedule.pass_change(), 1)], vdd_logic)}")
    lines.append(f"vdet det_en 0 dc {vdd_logic:.4g}")
    lines.append(".save " + " ".join(f"v({node})" for node in MO))
    lines.append(".option reltol=1e-3")
    lines.append(f".tran 0.5p {schedule.stop:.6g} 0 0.5p")
    lines.append(".control")
    for _, end in schedule.decisions:
        lines.append(f"stop when time = {end:.6g}")
    lines.append("let low = 0")
    lines.append(f"let high = {search.TOP}")
    lines.append(f"let mid = {search.TOP // 2}")
    lines.append("run")
    for decision, (t0, t1) in enumerate(schedule.decisions):
        swap = 1 if decision >= PASS_DECISIONS else 0
        lines += [
            f"let vmo = v({MO[0]}) - v({MO[1]})",
            f"meas tran mo avg vmo from={t0:.6g} to={t1:.6g}",
            f"let c = ({sign} * (mo - ({threshold:.6g}))) gt 0",
            f"let s = c + {swap} - 2 * c * {swap}",
            "if low lt high",
            "  if s gt 0.5",
            "    let low = mid + 1",
            "  else",
            "    let high = mid",
            "  end",
            "end",
            f'echo "decision {decision} quadrant {quadrant} code $&mid swap {swap} mo $&mo cmp $&c"',
        ]
        if decision == PASS_DECISIONS - 1:
            lines += ["let first = low", "let low = 0", f"let high = {search.TOP}"]
        if decision == 2 * PASS_DECISIONS - 1:
            lines += [
                "let second = low",
                "let code = floor((first + second) / 2)",
                f'echo "result quadrant {quadrant} first $&first second $&second code $&code"',
            ]
            break
        lines.append("let mid = floor((low + high) / 2)")
        _alter_code(lines, quadrant, "mid", vdd_logic)
        lines.append("resume")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _alter_code(lines, quadrant, variable, vdd_logic):
    for bit in range(12):
        lines.append(f"if {variable} gt {bit}")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = {vdd_logic:.4g}")
        lines.append("else")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = 0")
        lines.append("end")


RESULT = re.compile(r"result quadrant (\d) first (\S+) second (\S+) code (\S+)")
DECISION = re.compile(r"decision (\d) quadrant (\d) code (\S+) swap (\d) mo (\S+) cmp (\S+)")


def run(runner, threshold, sign, name="search"):
    """Searches the four quadrants, one run each; returns the Results and the decision lines."""
    if "SIGNOFF_VDD_LOGIC" not in os.environ:
        raise BenchError("SIGNOFF_VDD_LOGIC is not set (run through signoff)")
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    schedule = Schedule()
    results, decisions = [], []
    # the four runs are independent: they run side by side, one thread each
    started = [
        runner.start(f"{name}{q}", deck(runner, schedule, q, threshold, sign, vdd_logic, f"{name}{q}"))
        for q in range(4)
    ]
    for run in started:
        runner.wait(run)
    for quadrant in range(4):
        label = f"{name}{quadrant}"
        log = (runner.folder / f"{label}.log").read_text(errors="replace")
        found = RESULT.findall(log)
        steps = DECISION.findall(log)
        if len(found) != 1 or len(steps) != 2 * PASS_DECISIONS:
            raise BenchError(f"{label}: {len(found)} results and {len(steps)} decisions in the log")
        _, first, second, code = found[0]
        result = search.Result(search.Pass(int(float(first))), search.Pass(int(float(second))))
        if result.code != int(float(code)):
            raise BenchError(f"{label}: kept {code}, the rule gives {result.code}")
        results.append(result)
        decisions += steps
    return results, decisions
