"""Noise bench: the DSB noise figure, estimated from .noise at frozen LO phases."""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from rodoc import figures
from rodoc.bench import CHAIN_OPTIONS, CHAIN_STEP, LO_HZ, LO_LINES, ROOT, BenchError, Plan, Runner, Segment
from rodoc.phase import MeasurementError, measure_tones, read_wrdata, resample

BOLTZMANN = 1.380649e-23
T0 = 290.0
IF_HZ = 1e9
RF_HZ = 81e9
LOAD_OHM = 100.0
RF_DBM = -30.0
PHASES = 32
MID = 6

LO_PERIOD = 1 / LO_HZ
LO_SETTLE = 2.0e-9
LEVEL_SPACING = 0.2e-9
GAIN_SETTLE = 0.5e-9
GAIN_WINDOW = 1e-9
PWL_STEP = 0.5e-12
HOLD_HZ = 300e9
HOLD_LEAD = 2
HOLD_STEP = 0.75e-12

# checks
BASE_TOLERANCE = 1e-3
PERIOD_TOLERANCE = 2e-3
RESISTOR_TOLERANCE = 0.05
SUM_TOLERANCE = 1e-3
LEVEL_LIMIT = 10e-3
LEVEL_FLOOR = 20e-6
LEVEL_RATIO = 0.9

SOURCES = ("rrfp", "rrfn")
LOADS = ("rifp", "rifn")
GROUPS = (
    ("match", "xr.xmatch."),
    ("core", "xr.xcore."),
    ("if_buffer", "xr.xif."),
    ("bias", "xbias."),
    ("lo_drive", "xdrive"),
)
DUT_GROUPS = ("core", "if_buffer", "bias", "lo_drive", "wiring", "other")

FAILURE_TEXT = ("transient op started", "using klu")


class NoiseError(BenchError):
    pass


# ngspice noise output

def parse_blocks(text):
    """Printed vectors of a run's log by block: {label: {vector: value}}.

    The decks echo 'block_begin LABEL' and 'block_end LABEL' around each print,
    and every line between must read 'name = number'. Vector names may hold
    spaces, because the kit's rppd names its noise sources so.
    """
    blocks = {}
    label = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("block_begin "):
            if label is not None:
                raise NoiseError(f"line {number}: block {label!r} is not closed")
            label = stripped.split(None, 1)[1]
            if label in blocks:
                raise NoiseError(f"line {number}: block {label!r} appears twice")
            blocks[label] = {}
        elif stripped.startswith("block_end "):
            if label is None or stripped.split(None, 1)[1] != label:
                raise NoiseError(f"line {number}: {stripped!r} does not close an open block")
            label = None
        elif label is not None and stripped:
            name, separator, value = stripped.rpartition(" = ")
            try:
                number_value = float(value)
            except ValueError:
                number_value = float("nan")
            if not separator or not name.strip() or not math.isfinite(number_value):
                raise NoiseError(f"line {number}: garbled noise output {stripped!r}")
            blocks[label][name.strip()] = number_value
    if label is not None:
        raise NoiseError(f"block {label!r} is not closed (truncated log)")
    return blocks


def phase_blocks(blocks, phases):
    """Operating points, IF noise and RF-base noise of every phase, in phase order."""
    result = []
    for kind in ("op", "if", "rf"):
        missing = [phase for phase in range(phases) if f"{kind}{phase}" not in blocks]
        if missing:
            raise NoiseError(f"the frozen run gave no {kind} block for phase {missing[0]}")
        result.append([blocks[f"{kind}{phase}"] for phase in range(phases)])
    return result


def device_densities(block):
    """Output noise of each device in V^2/Hz, from one block of densities in V/sqrt(Hz).

    ngspice prints each device's total as onoise_DEVICE and its parts as
    onoise_DEVICE_PART, so a name that extends another by '_' is a part. The
    totals must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in block:
        raise NoiseError("a noise block has no onoise_spectrum")
    names = [name[len("onoise_"):] for name in block if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        cut = [index for index, letter in enumerate(name) if letter == "_"]
        if not any(name[:index] in known for index in cut):
            totals[name] = block["onoise_" + name] ** 2
    spectrum = block["onoise_spectrum"] ** 2
    if not spectrum > 0:
        raise NoiseError("the output noise is zero")
    added = sum(totals.values())
    if abs(added - spectrum) > SUM_TOLERANCE * spectrum:
        raise NoiseError(f"device noise adds up to {added:.6g} V^2/Hz against a total of {spectrum:.6g}")
    return totals


def instance(device):
    """The circuit instance a noise source belongs to: q.xr.xcore.xq1.qnpn13g2 is xr.xcore.xq1."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def group(name):
    if name in SOURCES:
        return "source"
    if name in LOADS:
        return "load"
    for label, prefix in GROUPS:
        if name.startswith(prefix):
            return label
    if name.startswith("xr."):
        return "wiring"
    return "other"


def by_instance(totals):
    result = {}
    for device, density in totals.items():
        name = instance(device)
        result[name] = result.get(name, 0.0) + density
    return result


def phase_average(blocks):
    """Mean V^2/Hz of each instance over the phases (an instance missing in one phase counts zero)."""
    if not blocks:
        raise NoiseError("no frozen phase gave noise output")
    summed = {}
    for block in blocks:
        for name, density in by_instance(device_densities(block)).items():
            summed[name] = summed.get(name, 0.0) + density
    return {name: total / len(blocks) for name, total in summed.items()}


# Noise figure

def source_output_density(cg_db):
    """Output noise (V^2/Hz across the 2 x 50 ohm load) that the RF source at T0 gives in both sidebands.

    Each sideband brings kT0 of available power, and the image is taken to
    convert with the same gain as the signal.
    """
    return 2.0 * BOLTZMANN * T0 * 10.0 ** (cg_db / 10.0) * LOAD_OHM


@dataclass(frozen=True)
class Estimate:
    factor: float
    nf_db: float
    dut_density: float
    source_density: float
    match_ratio: float
    shares: dict
    largest: list


def estimate(if_average, rf_average, cg_db, temp_c):
    """DSB noise factor from the phase averages at IF and at the RF bases.

    if_average: V^2/Hz at the IF load per instance, averaged over the phases.
    rf_average: the same at the RF bases at RF_HZ, where the match's loss
    noise is weighed against the source's, which .noise at IF cannot see.
    """
    kelvin = temp_c + 273.15
    source = source_output_density(cg_db)
    grouped = {}
    for name, density in if_average.items():
        grouped.setdefault(group(name), {})[name] = density
    dut = {name: density for label in DUT_GROUPS for name, density in grouped.get(label, {}).items()}
    dut_density = sum(dut.values())

    rf_source = sum(rf_average.get(name, 0.0) for name in SOURCES)
    if not rf_source > 0:
        raise NoiseError("the RF source resistors make no noise at the RF bases")
    rf_match = sum(density for name, density in rf_average.items() if group(name) == "match")
    match_ratio = rf_match / rf_source * kelvin / T0

    factor = 1.0 + match_ratio + dut_density / source
    shares = {"source": 1.0 / factor, "match": match_ratio / factor}
    for label in DUT_GROUPS:
        shares[label] = sum(grouped.get(label, {}).values()) / source / factor
    largest = sorted(((density / source / factor, name) for name, density in dut.items()), reverse=True)[:5]
    return Estimate(factor, 10.0 * math.log10(factor), dut_density, source, match_ratio, shares, largest)


def node_levels(operating_points):
    """Mean of every node voltage over the phases' operating points (device-internal nodes left out)."""
    names = [name for name in operating_points[0] if "#" not in name and "(" not in name]
    for point in operating_points:
        if any(name not in point for name in names):
            raise NoiseError("the frozen operating points do not list the same nodes")
    return {name: sum(point[name] for point in operating_points) / len(operating_points) for name in names}


# LO levels

def period_mean(waves, name, start):
    """Mean of a recorded signal over one LO period from start."""
    grid = start + LO_PERIOD * np.arange(PHASES) / PHASES
    return float(np.mean(resample(waves.time, waves.column(name), grid)))


def settled_level(means):
    """Final value of a level that settles geometrically, from three equally spaced means (Aitken)."""
    first, second, third = (float(mean) for mean in means)
    step = third - second
    if abs(step) <= LEVEL_FLOOR:
        return third
    ratio = step / (second - first) if second != first else math.inf
    if not 0 < ratio < LEVEL_RATIO:
        raise NoiseError(f"a level moving by {second - first:.3g} V and then {step:.3g} V does not settle geometrically")
    return third + step * ratio / (1 - ratio)


# Netlist pieces

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError(f"continuation with nothing before it: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name, origin):
    """Ports and element lines of one subcircuit."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
        elif body is not None and key == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise NoiseError(f"{origin}: no complete .subckt {name}")


def terminals(line):
    """Nodes and model of an element line (R and C take two nodes, X all but its model)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "rcl":
        return [node.lower() for node in words[1:3]], kind
    if kind == "x":
        plain = [word.lower() for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1]
    return [], None


RESISTIVE = {"r", "rppd"}
CAPACITIVE = {"c", "cap_cmim"}
PASSIVE = RESISTIVE | CAPACITIVE | {None, "l", "inductor_q10"}


@dataclass
class Drive:
    """The elements between one LO line and its driver, cut at their far nodes."""

    line: int
    text: str
    ports: list
    probes: list
    resistive: list


def drives(netlist_text, lo_path_text):
    """Each LO line's driver output network, from the lo_path and lo_driver netlists."""
    _, path_body = subckt(lo_path_text, "lo_path", "lo_path.sp")
    driver_ports, driver_body = subckt(netlist_text, "lo_driver", "cell netlist")
    result = []
    for k in range(len(LO_LINES)):
        net = f"lo{k}"
        elements, far = [], {}

        def attach(line, nodes, model, mapping):
            resistive = model in RESISTIVE
            if not resistive and model not in CAPACITIVE:
                raise NoiseError(f"{line.split()[0]} on {net} is a {model}, which the frozen bench cannot drive")
            renamed = []
            for node in nodes:
                target = mapping(node)
                if target not in ("lo", "gnd"):
                    far.setdefault(target, False)
                    far[target] |= resistive
                    target = "f" + target.replace(".", "_")
                renamed.append(target)
            words = line.split()
            count = len(nodes)
            elements.append(" ".join([words[0]] + renamed + words[1 + count :]))

        for line in path_body:
            nodes, model = terminals(line)
            if net not in nodes:
                continue
            if model == "lo_driver":
                inner = driver_ports[nodes.index(net)]
                outer = dict(zip(driver_ports, nodes))
                name = line.split()[0].lower()

                def mapping(node, outer=outer, inner=inner, name=name):
                    if node == inner:
                        return "lo"
                    if node in outer:
                        return "gnd" if outer[node] == "gnd" else outer[node]
                    return f"{name}.{node}"

                for element in driver_body:
                    element_nodes, element_model = terminals(element)
                    if inner in element_nodes:
                        attach(element, element_nodes, element_model, mapping)
            else:
                attach(line, nodes, model, lambda node: "lo" if node == net else node)

        if not any(far.values()):
            raise NoiseError(f"{net} has no resistive path to its driver, so its frozen level cannot be set")
        names = sorted(far)
        ports = ["f" + name.replace(".", "_") for name in names]
        text = "\n".join([f".subckt lo_drive{k} lo gnd {' '.join(ports)}"] + elements + [f".ends lo_drive{k}"])
        result.append(Drive(k, text, ports, [f"xr.xlo.{name}" for name in names], [far[name] for name in names]))
    return result


def core_subckt(rodoc_text):
    """The receiver without its LO path, the cut nets as ports."""
    ports, body = subckt(rodoc_text, "rodoc", "rodoc.sp")
    kept, cut = [], []
    for line in body:
        nodes, model = terminals(line)
        if model == "lo_path":
            cut += nodes
        else:
            kept.append(line)
    used = {node for line in kept for node in terminals(line)[0]}
    outer = [port for port in ports if port in used]
    outer += [node for node in dict.fromkeys(cut) if node in used and node not in outer]
    return outer, "\n".join([f".subckt rodoc_core {' '.join(outer)}"] + kept + [".ends rodoc_core"])


def core_blocks(rodoc_text):
    """(instance, model) of every subcircuit that the core keeps, each used once."""
    _, body = subckt(rodoc_text, "rodoc", "rodoc.sp")
    found = [(line.split()[0].lower(), terminals(line)[1]) for line in body if line[0].lower() == "x"]
    found = [(name, model) for name, model in found if model != "lo_path"]
    models = [model for _, model in found]
    if len(set(models)) != len(models):
        raise NoiseError("a block is used twice in the core, so its devices cannot each hold their own temperature")
    return found


def bias_line(lo_path_text, keep):
    """The LO path's bias instance with every output that the core does not use tied to vcc."""
    _, body = subckt(lo_path_text, "lo_path", "lo_path.sp")
    for line in body:
        nodes, model = terminals(line)
        if model == "bias":
            mapped = [("0" if node == "gnd" else node) if node in keep else "vcc" for node in nodes]
            return " ".join([line.split()[0]] + mapped + [model])
    raise NoiseError("lo_path.sp has no bias instance")


def heated(netlist_text, blocks):
    """Every npn13G2 directly inside the given subcircuits, as (subcircuit, instance)."""
    result = []
    for block in blocks:
        _, body = subckt(netlist_text, block, "cell netlist")
        for line in body:
            nodes, model = terminals(line)
            if model == "npn13g2":
                result.append((block, line.split()[0].lower()))
            elif model not in PASSIVE and not model.startswith("sg13_"):
                raise NoiseError(f"{block} holds a {model}, whose devices the frozen bench cannot reach")
    return result


def held_heat(netlist_text, rises):
    """The cell netlist with self-heating off, each listed npn13G2 held at its own rise in kelvin."""
    lines, block, left = [], None, set(rises)
    for line in logical_lines(netlist_text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            block = words[1].lower()
        elif key == ".ends":
            block = None
        elif (block, key) in rises:
            line += f" selft=0 dtemp={rises[(block, key)]:.4f}"
            left.discard((block, key))
        lines.append(line)
    if left:
        raise NoiseError(f"no such npn13G2 in the cell netlist: {sorted(left)[:3]}")
    return "\n".join(lines) + "\n"


# Bench

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Bench:
    def __init__(self, runner):
        self.runner = runner
        netlist = open(runner.netlist).read()
        lo_path = (ROOT / "circuits" / "lo_path.sp").read_text()
        rodoc = (ROOT / "circuits" / "rodoc.sp").read_text()
        self.drives = drives(netlist, lo_path)
        self.core_ports, self.core_text = core_subckt(rodoc)
        expected = {"vcc", "gnd", "rf_p", "rf_n", "if_p", "if_n", "ib_core", "ib_if"} | {f"lo{k}" for k in range(8)}
        if set(self.core_ports) != expected:
            raise NoiseError(f"the core's cut nets are {self.core_ports}, expected {sorted(expected)}")
        self.bias = bias_line(lo_path, {"vcc", "vdd_logic", "gnd", "ib_core", "ib_if", "bias_ok"})

        # A frozen operating point would heat each class-C device to its peak power, while
        # the npn13G2 thermal time constant is about 5 ns. Self-heating is therefore switched
        # off in the core decks and every device held at the rise of the receiver's transient.
        self.netlist = netlist
        blocks = {model: f"xr.{name}" for name, model in core_blocks(rodoc)}
        blocks["bias"] = "xr.xlo." + self.bias.split()[0].lower()
        self.heated = {(block, name): f"{blocks[block]}.{name}.t" for block, name in heated(netlist, sorted(blocks))}
        if "SIGNOFF_TEMP" not in os.environ:
            raise NoiseError("SIGNOFF_TEMP is not set (run through signoff)")
        self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        self.cpu = {}

    def run(self, name, text):
        before = cpu_seconds()
        self.runner.run_deck(name, text)
        self.cpu[name] = cpu_seconds() - before
        log = (self.runner.folder / f"{name}.log").read_text(errors="replace")
        everything = (log + (self.runner.folder / f"{name}.err").read_text(errors="replace")).lower()
        for failure in FAILURE_TEXT:
            if failure in everything:
                raise NoiseError(f"ngspice reported '{failure}' in {name}")
        return log

    # rppd in .noise

    def resistor_check(self):
        """Each rppd size of the core's IF loads and RF feeds against 4kTR at the corner's temperature."""
        # the core's IF load and RF base feed, each with a DC test current
        sizes = [("w=4u l=5.31u", 1e-5), ("w=1u l=19.1u", 1e-6)]
        lines = [
            "* resistors: rppd noise against 4kTR",
            f".include {self.runner.header}",
            ".option sparse",
        ]
        for k, (size, _) in enumerate(sizes):
            lines += [f"iin{k} 0 n{k} dc 0 ac 1", f"xr{k} n{k} 0 0 rppd {size}"]
        lines += [".control"]
        for k, _ in enumerate(sizes):
            lines += [
                f"noise v(n{k}) iin{k} lin 1 {IF_HZ:g} {IF_HZ:g}",
                f"echo block_begin r{k}",
                "print onoise_spectrum",
                f"echo block_end r{k}",
            ]
        for k, (_, current) in enumerate(sizes):
            lines += [f"alter iin{k} dc = {current:g}"]
        lines += ["op", "echo block_begin dc", *[f"print v(n{k})" for k in range(len(sizes))], "echo block_end dc"]
        lines += [".endc", ".end", ""]
        blocks = parse_blocks(self.run("resistors", "\n".join(lines)))
        ratios = []
        for k, (_, current) in enumerate(sizes):
            resistance = blocks["dc"][f"v(n{k})"] / current
            measured = blocks[f"r{k}"]["onoise_spectrum"] ** 2
            ratios.append(measured / (4 * BOLTZMANN * (self.temp_c + 273.15) * resistance))
        worst = max(ratios, key=lambda ratio: abs(ratio - 1))
        print(f"rppd_noise_ratio = {worst:.4f}")
        if abs(worst - 1) > RESISTOR_TOLERANCE:
            raise NoiseError(f"rppd makes {worst:.3f} of 4kTR in .noise, so the estimate would miss resistor noise")

    # LO lines of the receiver

    def record_lo(self):
        probes = sorted({probe for drive in self.drives for probe in drive.probes})
        thermal = sorted(self.heated.values())
        onset = LO_SETTLE - HOLD_LEAD * LO_PERIOD
        levels = [onset - LO_PERIOD - k * LEVEL_SPACING for k in (2, 1, 0)]
        plan = Plan([Segment((MID,) * 4, settle=levels[0], window=LO_SETTLE + 2 * LO_PERIOD - levels[0])])
        start, end = LO_SETTLE, LO_SETTLE + 2 * LO_PERIOD

        # The core converts with the LO's 4th harmonic, which the 1.5 ps steps of the LO-path
        # benches leave about 9% low at the bases (1.5 dB of gain at fast_cold). The truncation
        # error of a tone on a separate RC node, faded in two periods before the recorded ones,
        # holds the steps near 0.45 ps from there on.
        holder = [
            f"bhold hold 0 v = u(time-{onset:.6g}) * min(1, (time-{onset:.6g})/{LO_PERIOD:.6g})"
            f" * sin({2 * math.pi * HOLD_HZ:.8g}*time)",
            "rhold hold held 1",
            "chold held 0 1p",
        ]
        deck = self.runner.deck("lo", plan, LO_LINES + probes + thermal)
        deck = deck.replace("\n.tran ", "\n" + "\n".join(holder) + "\n.tran ", 1)
        self.run("lo", deck)
        waves = read_wrdata(self.runner.folder / "lo.txt")
        inside = waves.time[(waves.time >= start) & (waves.time <= end)]
        step = float(np.max(np.diff(inside)))
        print(f"lo_step_max_ps = {1e12 * step:.3f}")
        if step > HOLD_STEP:
            raise NoiseError(f"the LO transient stepped {1e12 * step:.2f} ps in the recorded periods")

        grid = start + LO_PERIOD * np.arange(2 * PHASES) / PHASES
        names = LO_LINES + probes
        values = resample(waves.time, np.column_stack([waves.column(name) for name in names]), grid)
        first, second = values[:PHASES], values[PHASES:]
        drift = float(np.max(np.abs(np.mean(second, axis=0) - np.mean(first, axis=0))))
        print(f"lo_level_drift_mv = {1e3 * drift:.3f}")
        if drift > PERIOD_TOLERANCE:
            raise NoiseError(f"an LO line's level moves {1e3 * drift:.1f} mV from one period to the next")
        self.phase_values = {name: second[:, index] for index, name in enumerate(names)}

        # The class-C bias loops settle with a time constant of 0.4 to 0.6 ns, so each line
        # is moved by what is left of its loop's settling, extrapolated from three earlier periods.
        self.offsets = {}
        for drive in self.drives:
            moves = []
            for probe, resistive in zip(drive.probes, drive.resistive):
                if resistive:
                    means = [period_mean(waves, probe, time) for time in levels]
                    move = settled_level(means) - float(np.mean(self.phase_values[probe]))
                    self.offsets[probe] = move
                    moves.append(move)
            self.offsets[LO_LINES[drive.line]] = float(np.mean(moves))
        correction = max(abs(move) for move in self.offsets.values())
        print(f"lo_level_correction_mv = {1e3 * correction:.3f}")
        if correction > LEVEL_LIMIT:
            raise NoiseError(f"an LO line is {1e3 * correction:.1f} mV from its settled level")
        for name, move in self.offsets.items():
            self.phase_values[name] = self.phase_values[name] + move

        rises = resample(waves.time, np.column_stack([waves.column(name) for name in thermal]), grid[PHASES:])
        rise = dict(zip(thermal, np.mean(rises, axis=0)))
        self.core_netlist = self.runner.folder / "cells_held.spice"
        self.core_netlist.write_text(held_heat(self.netlist, {key: rise[node] for key, node in self.heated.items()}))
        print(f"rise_max_k = {max(rise.values()):.3f}")

        self.waves = waves
        self.period_start = end - LO_PERIOD
        self.recorded = measure_tones(waves, LO_LINES, {"lo": LO_HZ}, (self.period_start, end))

    # decks of the core alone

    def core_deck(self, name, rf_sources, drive_sources):
        ports = {"gnd": "0"}
        lines = [
            f"* {name}: RODOC core and IF buffer, LO lines driven through their driver output networks",
            f".include {self.runner.header}",
            f".include {self.core_netlist}",
            self.core_text,
            *[drive.text for drive in self.drives],
            "vcc vcc 0 {vdd}",
            "vdl vdd_logic 0 {vdd_logic}",
            self.bias,
            "cbok bias_ok 0 5f",
            *rf_sources,
            f"{SOURCES[0]} rfp_src rf_p 50",
            f"{SOURCES[1]} rfn_src rf_n 50",
            "cifp if_p ifl_p 100p",
            "cifn if_n ifl_n 100p",
            f"{LOADS[0]} ifl_p 0 50",
            f"{LOADS[1]} ifl_n 0 50",
            "xr " + " ".join(ports.get(port, port) for port in self.core_ports) + " rodoc_core",
        ]
        for drive in self.drives:
            nets = [f"d{drive.line}{port}" for port in drive.ports]
            lines.append(f"xdrive{drive.line} lo{drive.line} 0 {' '.join(nets)} lo_drive{drive.line}")
            for net, source in zip(nets, drive_sources[drive.line]):
                lines.append(f"v{net} {net} 0 {source}")
        return lines

    def frozen_values(self, phase):
        """Source values of each drive at one phase: resistive far nodes at the line's own level."""
        values = []
        for drive in self.drives:
            line = self.phase_values[LO_LINES[drive.line]][phase]
            far = zip(drive.probes, drive.resistive)
            values.append([line if resistive else self.phase_values[probe][phase] for probe, resistive in far])
        return values

    def frozen(self):
        start = self.frozen_values(0)
        lines = self.core_deck(
            "frozen",
            ["vrfp rfp_src 0 dc 0 ac 1", "vrfn rfn_src 0 dc 0"],
            [[f"dc {value:.6f}" for value in drive] for drive in start],
        )
        lines += [".option sparse", ".control"]
        for phase in range(PHASES):
            values = self.frozen_values(phase)
            for drive, levels in zip(self.drives, values):
                for port, value in zip(drive.ports, levels):
                    lines.append(f"alter vd{drive.line}{port} dc = {value:.6f}")

            # The base current drops up to 1.5 mV across the 600 Ohm bias feed at the class-C
            # peak, so the resistive far nodes are raised by the error of a first operating point.
            lines.append("op")
            for drive, levels in zip(self.drives, values):
                line = self.phase_values[LO_LINES[drive.line]][phase]
                for port, value, resistive in zip(drive.ports, levels, drive.resistive):
                    if resistive:
                        lines += [
                            f"let level = {value + line:.6f} - v(lo{drive.line})",
                            f"alter vd{drive.line}{port} dc = $&level",
                        ]
            lines += [
                "op",
                f"echo block_begin op{phase}",
                "print all",
                f"echo block_end op{phase}",
                f"noise v(ifl_p,ifl_n) vrfp lin 1 {IF_HZ:g} {IF_HZ:g} 1",
                f"echo block_begin if{phase}",
                "print all",
                f"echo block_end if{phase}",
                f"noise v(xr.rfb_p,xr.rfb_n) vrfp lin 1 {RF_HZ:g} {RF_HZ:g} 1",
                f"echo block_begin rf{phase}",
                "print all",
                f"echo block_end rf{phase}",
                "destroy all",
            ]
        lines += [".endc", ".end", ""]
        points, at_if, at_rf = phase_blocks(parse_blocks(self.run("frozen", "\n".join(lines))), PHASES)

        error = 0.0
        for phase, point in enumerate(points):
            for k in range(8):
                if f"lo{k}" not in point:
                    raise NoiseError(f"the operating point of phase {phase} has no lo{k}")
                error = max(error, abs(point[f"lo{k}"] - self.phase_values[LO_LINES[k]][phase]))
        print(f"frozen_base_error_mv = {1e3 * error:.3f}")
        if error > BASE_TOLERANCE:
            raise NoiseError(f"a frozen base is {1e3 * error:.2f} mV off its recorded level")
        self.levels = node_levels(points)
        return at_if, at_rf

    # conversion gain of the same core

    def pwl(self, drive):
        """Periodic PWL sources of one drive, from phase 0 of the recorded LO period."""
        fine = np.arange(0.0, LO_PERIOD + PWL_STEP / 2, PWL_STEP)
        sources = []
        for probe in drive.probes:
            wave = resample(self.waves.time, self.waves.column(probe), self.period_start + fine)
            wave = wave + self.offsets.get(probe, 0.0)
            wave[-1] = wave[0]
            body = " ".join(f"{time:.6g} {value:.6f}" for time, value in zip(fine, wave))
            sources.append(f"pwl({body}) r=0")
        return sources

    def initial_conditions(self):
        """.ic lines: every free node at its mean over the frozen phases, the LO lines at phase 0.

        The RF bases (5 kOhm feeds), the IF couplers and the off-chip DC blocks take
        several ns to settle from a step, so the transient starts where the LO keeps them.
        """
        driven = {"vcc", "vdd_logic", "rfp_src", "rfn_src"}
        driven |= {f"d{drive.line}{port}" for drive in self.drives for port in drive.ports}
        lines = []
        for node, level in self.levels.items():
            if node in driven:
                continue
            if node in {f"lo{k}" for k in range(8)}:
                level = self.phase_values[LO_LINES[int(node[2:])]][0]
            lines.append(f".ic v({node})={level:.6f}")
        return lines

    def gain(self):
        amplitude = math.sqrt(200e-3 * 10 ** (RF_DBM / 10))
        sources = [self.pwl(drive) for drive in self.drives]
        stop = GAIN_SETTLE + GAIN_WINDOW
        lines = self.core_deck(
            "gain",
            [
                f"vrfp rfp_src 0 dc 0 sin(0 {amplitude:.6g} {RF_HZ:g})",
                f"vrfn rfn_src 0 dc 0 sin(0 {-amplitude:.6g} {RF_HZ:g})",
            ],
            sources,
        )
        lines += self.initial_conditions()
        lines += [
            CHAIN_OPTIONS,
            ".save v(ifl_p) v(ifl_n) " + " ".join(f"v(lo{k})" for k in range(8)),
            f".tran {CHAIN_STEP:g} {stop:g} {GAIN_SETTLE - 10e-12:g} {CHAIN_STEP:g}",
            ".control",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata gain.txt all",
            ".endc",
            ".end",
            "",
        ]
        self.run("gain", "\n".join(lines))
        window = (GAIN_SETTLE, stop)
        waves = read_wrdata(self.runner.folder / "gain.txt")
        tones = measure_tones(waves, ["ifl_p", "ifl_n"], {"if": IF_HZ}, window)
        cg_db = figures.conversion_gain_db(tones["ifl_p"]["if"], tones["ifl_n"]["if"], figures.watts(RF_DBM))
        lines_here = measure_tones(waves, [f"lo{k}" for k in range(8)], {"lo": LO_HZ}, window)
        swing = max(
            abs(lines_here[f"lo{k}"]["lo"].amplitude / self.recorded[LO_LINES[k]]["lo"].amplitude - 1) for k in range(8)
        )
        print(f"lo_swing_error_pct = {100 * swing:.3f}")
        print(f"cg_db = {cg_db:.4f}")
        return cg_db


def report(result, half):
    print(f"* nf_dsb_db is an estimate from .noise at {PHASES} frozen LO phases (ngspice has no periodic noise analysis)")
    print(f"nf_dsb_db = {result.nf_db:.3f}")
    print(f"nf_dsb_half_grid_db = {half.nf_db:.3f}")
    print(f"output_noise_nv = {1e9 * math.sqrt(result.dut_density):.4f}")
    print(f"source_noise_nv = {1e9 * math.sqrt(result.source_density):.4f}")
    print(f"match_noise_ratio = {result.match_ratio:.4f}")
    for label, share in result.shares.items():
        print(f"share_{label}_pct = {100 * share:.2f}")
    for share, name in result.largest:
        print(f"* contributor {name}: {100 * share:.2f} % of the output noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        bench = Bench(Runner())
        bench.resistor_check()
        bench.record_lo()
        if_blocks, rf_blocks = bench.frozen()
        cg_db = bench.gain()
        result = estimate(phase_average(if_blocks), phase_average(rf_blocks), cg_db, bench.temp_c)
        half = estimate(phase_average(if_blocks[::2]), phase_average(rf_blocks[::2]), cg_db, bench.temp_c)
        report(result, half)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
