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

# LO path without RF: trapezoidal steps of at most 1.5 ps at reltol 1e-3 keep the line
# phases within 0.02 degree of a 0.25 ps, 1e-4 gear reference in a quarter of its time
LO_STEP = 1.5e-12
LO_OPTIONS = ".option reltol=1e-3 method=trap"
# Whole chain at 81 GHz: 0.5 ps trapezoidal steps keep the gain within 0.05 dB of that
# reference; gear damps the 81 GHz tone and read 0.4 dB low at 0.5 ps.
CHAIN_STEP = 0.5e-12
CHAIN_OPTIONS = ".option reltol=1e-3 method=trap"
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


# Block-wise mismatch study (make mismatch-study, outside CI): the kit's draw stays on
# in the named block only
STUDY_VARIABLE = "RODOC_MISMATCH_ONLY"
KIT_DEVICES = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def mismatch_only(netlist, block, copy):
    """Copy of the cell netlist with mm_ok=0 on every kit device outside 'block' and the subcircuits it uses."""
    logical = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)

    def model(words):
        return [word for word in words[1:] if "=" not in word][-1]

    # which subcircuit each line belongs to, and what each subcircuit instantiates
    owners, uses, stack = [], {}, []
    for line in logical:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            stack.append(words[1])
            uses.setdefault(words[1], set())
        elif keyword == ".ends" and stack:
            stack.pop()
        elif keyword.startswith("x") and stack:
            uses[stack[-1]].add(model(words))
        owners.append(stack[-1] if stack else None)
    if block not in uses:
        raise BenchError(f"{STUDY_VARIABLE}={block}: no such subcircuit in {netlist}")
    kept, todo = set(), [block]
    while todo:
        name = todo.pop()
        if name not in kept:
            kept.add(name)
            todo += [used for used in uses.get(name, ()) if used in uses]

    out = []
    for line, owner in zip(logical, owners):
        words = line.split()
        if words and words[0].lower().startswith("x") and owner not in kept and model(words).lower() in KIT_DEVICES:
            line += " mm_ok=0"
        out.append(line)
    copy.write_text("\n".join(out) + "\n")
    return copy


def logic_supply():
    """vdd_logic of the corner that signoff runs, for the code and detector pins."""
    if "SIGNOFF_VDD_LOGIC" not in os.environ:
        raise BenchError("SIGNOFF_VDD_LOGIC is not set (run through signoff)")
    return float(os.environ["SIGNOFF_VDD_LOGIC"])


def closing(name):
    """Last lines of a deck's control section: every saved vector into NAME.txt."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt all", ".endc", ".end", ""]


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
        study = os.environ.get(STUDY_VARIABLE)
        if study:
            self.netlist = str(mismatch_only(pathlib.Path(self.netlist), study, self.folder / "cells_study.spice"))
        init = kit.spiceinit() + f"\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
        (self.folder / ".spiceinit").write_text(init)
        self.runs = 0

    def deck(self, name, plan, saves, prf_dbm=-300.0, flo=LO_HZ, chain=False):
        step, options = (CHAIN_STEP, CHAIN_OPTIONS) if chain else (LO_STEP, LO_OPTIONS)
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
                options,
                ".save " + " ".join(f"v({node})" for node in saves),
                f".tran {step:.6g} {plan.stop:.6g} {plan.windows()[0][0] - 10e-12:.6g} {step:.6g}",
                ".control",
                "run",
            ]
            + closing(name)
        )

    def run(self, name, plan, saves, **options):
        return self.run_text(name, self.deck(name, plan, saves, **options))

    def run_text(self, name, text):
        """Runs a deck that ends with 'wrdata NAME.txt', and reads that file."""
        self.run_deck(name, text)
        return read_wrdata(self.folder / f"{name}.txt")

    def run_deck(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        # stderr apart: ngspice's stop messages would otherwise split the lines that the control script echoes
        with open(self.folder / f"{name}.log", "w") as log, open(self.folder / f"{name}.err", "w") as err:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=err).returncode
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        text += (self.folder / f"{name}.err").read_text(errors="replace")
        if status != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
            raise BenchError(f"ngspice failed on {deck}, see {self.folder / (name + '.log')}")
        self.runs += 1
