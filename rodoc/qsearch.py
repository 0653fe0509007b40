"""The two-pass calibration search on transistors, in one ngspice transient.

The FSM's algorithm (rodoc.search) runs in the deck's control section: the
transient stops after each decision, the control script averages the
multiplier output over whole LO periods of each quadrant's window, compares it
with the comparator's own threshold, and moves the codes with 'alter' before
it resumes. All four quadrants are searched together; sel steps through them
in every decision. After the second pass the codes found, one below and one
above are held with the detector off, for the FFT spacing.
"""

import os
import re

from rodoc import search
from rodoc.bench import LO_LINES, ROOT, BenchError, EDGE
from rodoc.phase import read_wrdata

MO = ("xr.xlo.xdet.mo_p", "xr.xlo.xdet.mo_n")
SETTLE_FIRST = 1.5e-9
SETTLE_CODE = 0.25e-9
SETTLE_SEL = 0.1e-9
WINDOW = 0.1e-9
FINAL_SETTLE = 0.25e-9
FINAL_WINDOW = 0.15e-9
FINAL_OFFSETS = (-1, 1, 0)
PASS_DECISIONS = search.DECISIONS


class Schedule:
    """Times of every window of the search transient, and of the final holds."""

    def __init__(self):
        self.decisions = []
        time = SETTLE_FIRST - SETTLE_CODE
        for decision in range(2 * PASS_DECISIONS):
            windows = []
            for quadrant in range(4):
                time += (SETTLE_CODE if quadrant == 0 else SETTLE_SEL)
                windows.append((time, time + WINDOW))
                time += WINDOW
            self.decisions.append(windows)
        self.finals = []
        for _ in FINAL_OFFSETS:
            time += FINAL_SETTLE
            self.finals.append((time, time + FINAL_WINDOW))
            time += FINAL_WINDOW
        self.stop = time

    def sel_changes(self):
        """(time, sel) after the first: sel moves at each window's end."""
        changes = []
        for windows in self.decisions:
            for quadrant, (_, end) in enumerate(windows):
                changes.append((end, (quadrant + 1) % 4))
        return changes

    def pass_change(self):
        return self.decisions[PASS_DECISIONS - 1][-1][1]

    def detector_off(self):
        return self.decisions[-1][-1][1]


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


def deck(runner, schedule, threshold, sign, vdd_logic, name="search"):
    lines = [
        f"* {name}: two-pass calibration search, quasi-static, four quadrants at once",
        f".include {runner.header}",
        f".include {runner.netlist}",
        f".include {ROOT / 'circuits' / 'lo_path.sp'}",
        f".include {ROOT / 'circuits' / 'rodoc.sp'}",
        ".param flo=20g frf=81g prf_dbm=-300 plo_dbm=0",
        f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
        "* code pins: each from a DC source that the control script alters, 20 ps RC edge",
    ]
    for quadrant in range(4):
        for bit in range(12):
            level = vdd_logic if bit < 6 else 0.0
            lines.append(f"vcal{quadrant}_{bit} cals{quadrant}_{bit} 0 dc {level:.4g}")
            lines.append(f"rcal{quadrant}_{bit} cals{quadrant}_{bit} cal{quadrant}_{bit} 1k")
            lines.append(f"ccal{quadrant}_{bit} cal{quadrant}_{bit} 0 20f")
    sel = [(0.0, 0)] + schedule.sel_changes()
    lines.append(f"vsel0 sel0 0 {_pwl([(t, s & 1) for t, s in sel], vdd_logic)}")
    lines.append(f"vsel1 sel1 0 {_pwl([(t, (s >> 1) & 1) for t, s in sel], vdd_logic)}")
    lines.append(f"vswap swap 0 {_pwl([(0.0, 0), (schedule.pass_change(), 1)], vdd_logic)}")
    lines.append(f"vdet det_en 0 {_pwl([(0.0, 1), (schedule.detector_off(), 0)], vdd_logic)}")
    lines.append(".save " + " ".join(f"v({node})" for node in LO_LINES + list(MO)))
    lines.append(".option reltol=1e-3")
    lines.append(f".tran 0.5p {schedule.stop:.6g} 0 0.5p")
    lines.append(".control")

    stops = [windows[-1][1] for windows in schedule.decisions]
    for time in stops:
        lines.append(f"stop when time = {time:.6g}")
    for quadrant in range(4):
        lines.append(f"let low{quadrant} = 0")
        lines.append(f"let high{quadrant} = {search.TOP}")
        lines.append(f"let mid{quadrant} = {search.TOP // 2}")
    lines.append("run")

    for decision, windows in enumerate(schedule.decisions):
        swap = 1 if decision >= PASS_DECISIONS else 0
        lines.append(f"let vmo = v({MO[0]}) - v({MO[1]})")
        for quadrant, (t0, t1) in enumerate(windows):
            lines.append(f"meas tran m{quadrant} avg vmo from={t0:.6g} to={t1:.6g}")
            lines.append(f"let c{quadrant} = ({sign} * (m{quadrant} - ({threshold:.6g}))) gt 0")
            lines.append(f"let s{quadrant} = c{quadrant} + {swap} - 2 * c{quadrant} * {swap}")
            lines.append(f"if low{quadrant} lt high{quadrant}")
            lines.append(f"  if s{quadrant} gt 0.5")
            lines.append(f"    let low{quadrant} = mid{quadrant} + 1")
            lines.append("  else")
            lines.append(f"    let high{quadrant} = mid{quadrant}")
            lines.append("  end")
            lines.append("end")
            lines.append(
                f'echo "decision {decision} quadrant {quadrant} code $&mid{quadrant} swap {swap} '
                f'mo $&m{quadrant} cmp $&c{quadrant}"'
            )
        if decision == PASS_DECISIONS - 1:
            for quadrant in range(4):
                lines.append(f"let first{quadrant} = low{quadrant}")
                lines.append(f"let low{quadrant} = 0")
                lines.append(f"let high{quadrant} = {search.TOP}")
        if decision == 2 * PASS_DECISIONS - 1:
            for quadrant in range(4):
                lines.append(f"let second{quadrant} = low{quadrant}")
                lines.append(f"let code{quadrant} = floor((first{quadrant} + second{quadrant}) / 2)")
                lines.append(f'echo "result quadrant {quadrant} first $&first{quadrant} '
                             f'second $&second{quadrant} code $&code{quadrant}"')
            _final_alters(lines, schedule, vdd_logic)
        else:
            for quadrant in range(4):
                lines.append(f"let mid{quadrant} = floor((low{quadrant} + high{quadrant}) / 2)")
                _alter_code(lines, quadrant, f"mid{quadrant}", vdd_logic)
        lines.append("resume")

    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt all", ".endc", ".end", ""]
    return "\n".join(lines)


def _alter_code(lines, quadrant, variable, vdd_logic):
    for bit in range(12):
        lines.append(f"if {variable} gt {bit}")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = {vdd_logic:.4g}")
        lines.append("else")
        lines.append(f"  alter vcal{quadrant}_{bit} dc = 0")
        lines.append("end")


def _final_alters(lines, schedule, vdd_logic):
    """The final holds run without further stops: their code steps come from breakpoints."""
    # each final hold is reached by a stop and an alter
    for n, offset in enumerate(FINAL_OFFSETS):
        for quadrant in range(4):
            lines.append(f"let hold{quadrant} = code{quadrant} + ({offset})")
            lines.append(f"if hold{quadrant} lt 0")
            lines.append(f"  let hold{quadrant} = 0")
            lines.append("end")
            lines.append(f"if hold{quadrant} gt {search.TOP}")
            lines.append(f"  let hold{quadrant} = {search.TOP}")
            lines.append("end")
            _alter_code(lines, quadrant, f"hold{quadrant}", vdd_logic)
        if n < len(FINAL_OFFSETS) - 1:
            lines.append(f"stop when time = {schedule.finals[n][1]:.6g}")
            lines.append("resume")


RESULT = re.compile(r"result quadrant (\d) first (\S+) second (\S+) code (\S+)")
DECISION = re.compile(r"decision (\d) quadrant (\d) code (\S+) swap (\d) mo (\S+) cmp (\S+)")


def run(runner, threshold, sign, name="search"):
    """Runs the search; returns (results, decisions, waveforms, schedule)."""
    vdd_logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))
    schedule = Schedule()
    runner.run_deck(name, deck(runner, schedule, threshold, sign, vdd_logic, name))
    log = (runner.folder / f"{name}.log").read_text(errors="replace")
    found = {int(q): (int(float(a)), int(float(b)), int(float(c))) for q, a, b, c in RESULT.findall(log)}
    if sorted(found) != [0, 1, 2, 3]:
        raise BenchError(f"{name}: the search printed results for quadrants {sorted(found)}, not all four")
    decisions = DECISION.findall(log)
    if len(decisions) != 2 * PASS_DECISIONS * 4:
        raise BenchError(f"{name}: {len(decisions)} decisions in the log, expected {2 * PASS_DECISIONS * 4}")
    results = []
    for quadrant in range(4):
        first, second, code = found[quadrant]
        result = search.Result(search.Pass(first), search.Pass(second))
        if result.code != code:
            raise BenchError(f"{name}: quadrant {quadrant} kept {code}, the rule gives {result.code}")
        results.append(result)
    waves = read_wrdata(runner.folder / f"{name}.txt")
    return results, decisions, waves, schedule
