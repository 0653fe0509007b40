"""ngspice runs of the whole receiver for the command benches.

A run is one transient of the fixture (benches/rodoc_fixture.inc) in which
the code and detector pins step through segments. Each segment settles,
then holds a window of whole LO periods in which the benches measure.
"""

import os
import pathlib
import subprocess
from dataclasses import dataclass

from rodoc import kit
from rodoc.phase import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
EDGE = 20e-12
LO_HZ = 20e9
LO_LINES = [f"xr.lo{k}" for k in range(8)]


class BenchError(Exception):
    pass


@dataclass
class Segment:
    codes: tuple
    sel: int = 0
    swap: int = 0
    det_en: int = 0
    settle: float = 0.3e-9
    window: float = 0.25e-9


@dataclass
class Plan:
    """Segments of one run. Each settles, then holds its window; pins change at each window's end."""

    segments: list

    def windows(self):
        result = []
        end = 0.0
        for segment in self.segments:
            end += segment.settle + segment.window
            result.append((end - segment.window, end))
        return result

    @property
    def stop(self):
        return self.windows()[-1][1]

    def step_times(self):
        """When each segment's pins change: at 0, then at the end of the previous window."""
        return [0.0] + [end for _, end in self.windows()[:-1]]


def first(segment, settle=2.0e-9):
    """The same segment with the longer settling that follows the operating point."""
    return Segment(segment.codes, segment.sel, segment.swap, segment.det_en, settle, segment.window)


def _pwl(levels, times):
    """PWL of 0/1 levels (times in seconds) with real edges, scaled to vdd_logic."""
    points = [f"0 {{{levels[0]}*vdd_logic}}"]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points.append(f"{time:.6g} {{{previous}*vdd_logic}}")
            points.append(f"{time + EDGE:.6g} {{{level}*vdd_logic}}")
    return "pwl(" + " ".join(points) + ")"


def control_sources(plan):
    times = plan.step_times()
    lines = ["* code and detector pins, stepped by segment"]
    for quadrant in range(4):
        for bit in range(12):
            levels = [int(s.codes[quadrant] > bit) for s in plan.segments]
            lines.append(f"vcal{quadrant}_{bit} cal{quadrant}_{bit} 0 {_pwl(levels, times)}")
    pins = {
        "sel0": [s.sel & 1 for s in plan.segments],
        "sel1": [(s.sel >> 1) & 1 for s in plan.segments],
        "swap": [s.swap for s in plan.segments],
        "det_en": [s.det_en for s in plan.segments],
    }
    for name, levels in pins.items():
        lines.append(f"v{name} {name} 0 {_pwl(levels, times)}")
    return "\n".join(lines)


class Runner:
    """Writes and runs decks in the bench's folder, with the sign-off header and cells."""

    def __init__(self, folder=None):
        self.folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        for path in (self.header, self.netlist):
            if not pathlib.Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        init = kit.spiceinit() + f"\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
        (self.folder / ".spiceinit").write_text(init)
        self.runs = 0

    def deck(self, name, plan, saves, prf_dbm=-300.0, flo=LO_HZ, step=0.5e-12, reltol=None):
        return "\n".join(
            [
                f"* {name}: RODOC receiver, {len(plan.segments)} segments",
                f".include {self.header}",
                f".include {self.netlist}",
                f".include {ROOT / 'circuits' / 'lo_path.sp'}",
                f".include {ROOT / 'circuits' / 'rodoc.sp'}",
                f".param flo={flo:.6g} frf=81g prf_dbm={prf_dbm} plo_dbm=0",
                f".include {ROOT / 'benches' / 'rodoc_fixture.inc'}",
                control_sources(plan),
                f".option reltol={reltol:g}" if reltol else "",
                ".save " + " ".join(f"v({node})" for node in saves),
                f".tran {step:.6g} {plan.stop:.6g} {plan.windows()[0][0] - 10e-12:.6g} {step:.6g}",
                ".control",
                "run",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {name}.txt all",
                ".endc",
                ".end",
                "",
            ]
        )

    def run(self, name, plan, saves, **options):
        self.run_deck(name, self.deck(name, plan, saves, **options))
        return read_wrdata(self.folder / f"{name}.txt")

    def run_deck(self, name, text):
        self.wait(self.start(name, text))

    def start(self, name, text):
        """Starts ngspice on a deck in the background; wait() checks it."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        return name, process, log

    def wait(self, started):
        name, process, log = started
        status = process.wait()
        log.close()
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if status != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
            raise BenchError(f"ngspice failed on {self.folder / (name + '.sp')}, see {self.folder / (name + '.log')}")
        self.runs += 1
