"""fsm_reset bench: output bits of the calibration FSM seen X or Z after reset, in Icarus."""

import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "calib_fsm.sv"
BENCH = ROOT / "benches" / "fsm" / "fsm_reset_tb.sv"
PHASES = ("A", "B", "C", "D")
OUTPUT_BITS = 58

PHASE = re.compile(r"^phase (\w) unknown (\d+) mask ([01]+)\s*$", re.M)
WRONG = re.compile(r"^reset values wrong (\d+)\s*$", re.M)
TOTAL = re.compile(r"^unknown = (\d+)\s*$", re.M)
NAMES = (
    [f"cal[{b}]" for b in range(47, -1, -1)]
    + ["sel[1]", "sel[0]", "swap", "det_en", "busy", "done"]
    + [f"range_end[{b}]" for b in range(3, -1, -1)]
)


class ResetBenchError(Exception):
    pass


@dataclass
class Report:
    phases: dict  # phase: (count, names of the unknown outputs)
    wrong_reset_values: int

    @property
    def unknown_outputs(self):
        return sum(count for count, _ in self.phases.values())


def read(text):
    """The bench's report from its output; refuses a missing phase, a mismatch of counts or a time-out."""
    if "timeout" in text:
        raise ResetBenchError("the reset bench timed out")
    phases = {}
    for m in PHASE.finditer(text):
        mask = m[3]
        if len(mask) != OUTPUT_BITS:
            raise ResetBenchError(f"phase {m[1]}: mask of {len(mask)} bits, not {OUTPUT_BITS}")
        names = [name for name, bit in zip(NAMES, mask) if bit == "1"]
        if len(names) != int(m[2]):
            raise ResetBenchError(f"phase {m[1]}: count {m[2]} against a mask of {len(names)}")
        phases[m[1]] = (int(m[2]), names)
    if tuple(sorted(phases)) != PHASES:
        raise ResetBenchError(f"phases {sorted(phases)} reported, not {list(PHASES)}")
    wrong, total = WRONG.search(text), TOTAL.search(text)
    if not wrong or not total:
        raise ResetBenchError("no closing counts in the bench's output")
    report = Report(phases, int(wrong[1]))
    if report.unknown_outputs != int(total[1]):
        raise ResetBenchError(f"total {total[1]} against the phases' {report.unknown_outputs}")
    return report


def run(folder, rtl=RTL):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "fsm_reset_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "fsm_reset_tb", "-o", str(vvp), str(BENCH), str(rtl)], capture_output=True, text=True
    )
    if compiled.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (folder / "fsm_reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetBenchError(f"vvp exited {ran.returncode}")
    return read(ran.stdout)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/fsm_reset"))
    try:
        report = run(folder)
    except (ResetBenchError, subprocess.TimeoutExpired) as error:
        print(f"# {error}")
        return 1
    describe = {
        "A": "inputs defined, asynchronous reset with the clock stopped, then clocked",
        "B": "cmp X during reset and 40 clocks after",
        "C": "start and bias_ok X as well during reset",
        "D": "a whole search, and a reset in the middle of a second",
    }
    for phase in PHASES:
        count, names = report.phases[phase]
        print(f"# phase {phase} ({describe[phase]}): {count} unknown {' '.join(names)}".rstrip())
    print(f"# reset values wrong: {report.wrong_reset_values}")
    print(f"unknown_outputs = {report.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
