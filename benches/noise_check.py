#!/usr/bin/env python3
"""Noise check: pulse-width spread after a chain of elements that carry seeded channel noise in transient."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tdc_measure as measure  # noqa: E402

CELL = "tdc_shrink_cell"
CELL_NETLIST = ROOT / "build/netlist" / f"{CELL}.spice"
SETTINGS = ROOT / "benches/ring_settings.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("vdd", "vss")

# Chain: silent drivers, the noisy elements under test, silent loads, and tails that load
# vbias up to a whole ring
RING_ELEMENTS = 32
DRIVERS = 2
ELEMENTS = 8
LOADS = 2

# Pulses, in ns
PULSE_START = 0.5
PULSE_WIDTH = 1.0
PULSE_PERIOD = 2.0
PULSE_EDGE = 0.05
PULSES = 6
ELEMENT_DELAY_BOUND = 0.2
TAIL_MARGIN = 0.3

SEEDS = tuple(range(1, 13))
STEP_PS = 1.0

# Density of each device's drain-current noise, read where it is white
NOISE_FREQUENCIES = (1e9, 1e10, 1e11)
WHITE_AT = 1e10
WHITE_TOLERANCE = 0.25

# |Id| ** power has no slope at zero, so the sensed current gets a floor far below any edge current.
CURRENT_FLOOR = 1e-8

# Probe of the injected level: one sequence into 1 kohm and 20 fF
PROBE_DENSITY = 1e-22
PROBE_OHMS = 1e3
PROBE_FARADS = 20e-15


# Element netlist

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str

    @property
    def nodes(self):
        return [self.drain, self.gate, self.source, self.body]

    def line(self, name, drain, gate, source, body):
        return f"{name} {drain} {gate} {source} {body} {self.model} {self.parameters}"


@dataclass
class Cell:
    ports: list
    devices: list
    others: list
    stages: list = field(default_factory=list)

    def nodes(self):
        return sorted({node for device in self.devices for node in device.nodes})


def signal_nodes(cell):
    return [node for node in cell.nodes() if node not in SUPPLIES]


def read_cell(path, name=CELL):
    """Ports, MOS devices and other lines of a .subckt in a netlist file. A subcircuit call
    that is not one of the kit's MOS is refused, since its devices would stay silent."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such netlist; run make netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise measure.MeasureError(f"{path}: {len(starts)} definitions of {name}")
    ports = lines[starts[0]].split()[2:]
    devices, others = [], []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            break
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0].lower() == "x":
            model = next((word for word in words[1:] if word.lower() in MOS_MODELS), None)
            if model is None or words.index(model) != 5:
                raise measure.MeasureError(f"{path}: '{line}' is not a four-terminal kit MOS")
            devices.append(Device(words[0], *words[1:5], model, " ".join(words[6:])))
        elif words[0][0].lower() in "cr":
            others.append(line)
        else:
            raise measure.MeasureError(f"{path}: '{line}' is not a MOS, resistor or capacitor")
    else:
        raise measure.MeasureError(f"{path}: {name} has no .ends")
    if not devices or not set(SUPPLIES) <= set(ports) or ports[:3] != ["in", "vbias", "out"]:
        raise measure.MeasureError(f"{path}: {name} needs MOS devices and the ports in vbias out vdd vss, has {ports}")
    cell = Cell(ports, devices, others)
    cell.stages = stages(cell)
    return cell


def stages(cell):
    """The element's inverters in signal order, each as (output node, its devices).

    Devices whose channels touch are one stage, apart from the supplies. A stage's output is
    its one node that is a port or a gate, and the next stage is the one it gates."""
    group = {}

    def root(node):
        while group.get(node, node) != node:
            node = group[node]
        return node

    for device in cell.devices:
        ends = [node for node in (device.drain, device.source) if node not in SUPPLIES]
        for node in ends:
            group.setdefault(node, node)
        if len(ends) == 2:
            group[root(ends[0])] = root(ends[1])
    if not group:
        raise measure.MeasureError("no device has a channel off the supplies")
    members = {}
    for node in group:
        members.setdefault(root(node), set()).add(node)
    gates = {device.gate for device in cell.devices}
    found = {}
    for nodes in members.values():
        outputs = [node for node in nodes if node in cell.ports or node in gates]
        if len(outputs) != 1:
            raise measure.MeasureError(f"the stage on {sorted(nodes)} has outputs {outputs}, not one")
        found[outputs[0]] = [device for device in cell.devices if {device.drain, device.source} & nodes]
    ordered, signal = [], "in"
    while len(ordered) < len(found):
        following = [output for output, devices in found.items()
                     if any(device.gate == signal for device in devices) and output not in dict(ordered)]
        if len(following) != 1:
            raise measure.MeasureError(f"the stage after {signal} is not one: {following}")
        ordered.append((following[0], found[following[0]]))
        signal = following[0]
    if signal != "out":
        raise measure.MeasureError(f"the last stage drives {signal}, not out")
    return ordered


def transitions(cell):
    """(name, node, rising) of every transition that a positive pulse makes in the element, the leading edge first."""
    found = []
    for edge, leading in (("lead", True), ("trail", False)):
        for number, (node, _) in enumerate(cell.stages):
            rising = (number % 2 == 1) == leading
            found.append((f"{edge}_{node}", node, rising))
    return found


def bias_tails(cell):
    """Devices gated by vbias."""
    tails = [device for device in cell.devices if device.gate == "vbias"]
    if not tails:
        raise measure.MeasureError("no device of the element is gated by vbias")
    return tails


def noisy_cell(cell, coefficients, powers, name):
    """The element with a sense source in each MOS drain and a noise current across drain and source.

    The noise is coefficient * |Id| ** (power / 2) * v(sequence), from a unit white sequence
    on an extra port for each device, so its density follows |Id| ** power."""
    sequences = [f"sequence_{device.name.lower()}" for device in cell.devices]
    lines = [f".subckt {name} {' '.join(cell.ports)} {' '.join(sequences)}"]
    for device, sequence in zip(cell.devices, sequences):
        tag = device.name.lower()
        # |Id| is taken as sqrt(Id^2 + floor^2), which is smooth through zero.
        follows = f"*pow(i(vsense_{tag})*i(vsense_{tag})+{CURRENT_FLOOR ** 2:g},{powers[device.name] / 4:.4f})" if powers[device.name] else ""
        lines += [
            device.line(device.name, f"{tag}_drain", device.gate, device.source, device.body),
            f"vsense_{tag} {device.drain} {tag}_drain 0",
            f"bnoise_{tag} {device.drain} {device.source} i={coefficients[device.name]:.6e}{follows}*v({sequence})",
        ]
    return lines + cell.others + [f".ends {name}"]


# Deck parts

def code_sources(code, vdd):
    return [f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]


def bias(cell, vdd, chain_elements):
    """Supply, reference, the DAC at the trimmed code, and tails that bring vbias's load to a ring's."""
    code = measure.trimmed_code(vdd)
    lines = ["* supply, reference with its 1 Mohm and 5 pF, DAC at the trimmed code", f"vsupply vdd 0 {vdd:g}",
             "iiref iref 0 10u", "rref iref 0 1meg", "cref iref 0 5p", *code_sources(code, vdd),
             "xdac iref trim4 trim3 trim2 trim1 trim0 vbias vdd 0 tdc_bias_dac", "",
             "* vbias load of the rest of the ring, and the strap"]
    for number in range(chain_elements + 1, RING_ELEMENTS + 1):
        for tail in bias_tails(cell):
            lines.append(tail.line(f"xtail{number}_{tail.name.lower()}", "0", "vbias", "0", "0"))
    return lines + ["cvbias_wire vbias 0 25f"]


def pulse_source(vdd, pulses):
    points = ["0 0"]
    for number in range(pulses):
        start = PULSE_START + number * PULSE_PERIOD
        end = start + PULSE_WIDTH
        points.append(f"{start:g}n 0 {start + PULSE_EDGE:g}n {vdd:g} {end:g}n {vdd:g} {end + PULSE_EDGE:g}n 0")
    return [f"vchain chain_source 0 pwl({' '.join(points)})", "rchain_source chain_source chain_in 50"]


def header_lines(setup, title):
    return [title, f".include {setup.header}", f".include {SETTINGS}", f".include {setup.netlist}", f".include {CELL_NETLIST}"]


# Sizing from .noise

@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    jobs: int
    cell: Cell = None

    @property
    def half(self):
        return self.vdd / 2


def flat_copy(cell, prefix, fixed):
    """The element's devices with every node renamed prefix_node, except those in fixed (node: name)."""
    def rename(node):
        return fixed.get(node, f"{prefix}_{node}")

    return [device.line(f"x{prefix}_{device.name.lower()}", *map(rename, device.nodes)) for device in cell.devices]


def points_deck(setup):
    """Node voltages of the element at each stage's DC switching point and at each transition's
    mid-supply crossing in a chain of plain elements, as point_row lines in the order of
    signal_nodes."""
    cell, vdd = setup.cell, setup.vdd
    nodes = signal_nodes(cell)
    lines = header_lines(setup, f"noise check points, {CELL}")
    lines += bias(cell, vdd, 5) + [""]
    lines += ["* 1 ns pulse through two drivers into the element and two loads", *pulse_source(vdd, 1),
              f"xdrive1 chain_in vbias drive vdd 0 {CELL}", f"xdrive2 drive vbias elem_in vdd 0 {CELL}",
              f"xelem elem_in vbias elem_out vdd 0 {CELL}", f"xload1 elem_out vbias load vdd 0 {CELL}",
              f"xload2 load vbias load_out vdd 0 {CELL}", ""]
    inputs = ["in"] + [node for node, _ in cell.stages[:-1]]
    copies = []
    for number, signal in enumerate(inputs):
        fixed = {"vbias": "vbias", "vdd": "vdd", "vss": "0"} | ({"in": "0"} if number else {})
        copies.append({node: fixed.get(node, f"switch{number}_{node}") for node in nodes})
        lines += [f"* stage {number + 1} swept on its input", f"vsweep{number} switch{number}_{signal} 0 0"]
        lines += flat_copy(cell, f"switch{number}", fixed)
    chain = {node: {"in": "elem_in", "out": "elem_out"}.get(node, node if node == "vbias" else f"xelem.{node}") for node in nodes}

    def row(index, probes, analysis, at, skip=None):
        found, values = [], []
        for number, node in enumerate(nodes):
            if node == skip or probes[node] == "0":
                values.append(at if node == skip else "0")
                continue
            found += [f"let level{number} = -9", f"meas {analysis} level{number} find v({probes[node]}) at={at}",
                      f"if level{number} < -1", f"  echo noise_check: {node} not found at point {index}", "  quit 1", "end"]
            values.append(f"$&level{number}")
        return found + [f"echo \"point_row {index} {' '.join(values)}\""]

    stop = PULSE_START + PULSE_WIDTH + PULSE_EDGE + 3 * ELEMENT_DELAY_BOUND + TAIL_MARGIN
    control = [".control", f"tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p"]
    for index, (name, node, rising) in enumerate(transitions(cell)):
        control += ["let crossing = -1", f"meas tran crossing when v({chain[node]})={setup.half:g} {'rise' if rising else 'fall'}=1",
                    "if crossing <= 0", f"  echo noise_check: {name} not found", "  quit 1", "end"]
        control += row(index, chain, "tran", "$&crossing")
    for number, (output, _) in enumerate(cell.stages):
        control += [f"dc vsweep{number} 0 {vdd:g} 0.5m", "let crossing = -1",
                    f"meas dc crossing when v({copies[number][output]})={setup.half:g}",
                    "if crossing < 0", f"  echo noise_check: no switching point of stage {number + 1}", "  quit 1", "end"]
        control += row(len(transitions(cell)) + number, copies[number], "dc", "$&crossing", skip=inputs[number])
    return lines + control + [".endc", ".end"]


def noise_deck(setup, points):
    """Each device alone with its terminals held at each point (a dict of node levels), its drain
    current sensed through a 0 V source and turned into a voltage by a noiseless CCVS, so .noise
    gives its own drain-current noise density."""
    cell = setup.cell
    lines = header_lines(setup, f"noise check devices, {CELL}")
    holds = {node: f"hold_{node}" for node in cell.nodes()}
    lines += [f"vhold_{node} hold_{node} 0 dc 0 ac 1" for node in cell.nodes()]
    for device in cell.devices:
        tag = device.name.lower()
        lines += [device.line(f"xheld_{tag}", f"sense_{tag}", holds[device.gate], holds[device.source], holds[device.body]),
                  f"vsense_{tag} {holds[device.drain]} sense_{tag} 0", f"hsense_{tag} probe_{tag} 0 vsense_{tag} 1"]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    per_decade = round((len(NOISE_FREQUENCIES) - 1) / math.log10(high / low))
    control = [".control"]
    for index, levels in enumerate(points):
        control += [f"alter vhold_{node} dc = {levels[node]:.6g}" for node in cell.nodes()]
        control += ["op"]
        control += [f"let current{number} = i(vsense_{device.name.lower()})" for number, device in enumerate(cell.devices)]
        control += [f"echo \"current_row {index} " + " ".join(f"$&current{number}" for number in range(len(cell.devices))) + "\""]
        for number, device in enumerate(cell.devices):
            tag = device.name.lower()
            control += [f"noise v(probe_{tag}) vhold_{device.gate} dec {per_decade} {low:g} {high:g}", "setplot previous",
                        *(f"let density{k} = onoise_spectrum[{k}]" for k in range(len(NOISE_FREQUENCIES))),
                        f"echo \"density_row {index} {number} " + " ".join(f"$&density{k}" for k in range(len(NOISE_FREQUENCIES))) + "\""]
    return lines + control + [".endc", ".end"]


# Runs

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|cannot open|transient op|source stepping failed|"
                   r"is not a valid .* line|undefined parameter")


@dataclass
class Run:
    label: str
    lines: list
    cpu_s: float = math.nan
    log: Path = None


def simulate(setup, runs):
    """Runs decks with at most setup.jobs ngspice processes at once, each on one thread, and records CPU seconds."""
    pending, active = list(runs), {}
    for run in runs:
        (setup.folder / f"{run.label}.sp").write_text("\n".join(run.lines) + "\n")
    try:
        while pending or active:
            while pending and len(active) < setup.jobs:
                run = pending.pop(0)
                run.log = setup.folder / f"{run.label}.log"
                with open(run.log, "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", f"{run.label}.sp"], cwd=setup.folder, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                active[process.pid] = (process, run)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in active:
                continue
            process, run = active.pop(pid)
            run.cpu_s = usage.ru_utime + usage.ru_stime
            check_log(run, os.waitstatus_to_exitcode(status))
    finally:
        for process, _ in active.values():
            process.kill()
            process.wait()


def check_log(run, code):
    text = run.log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or found:
        raise measure.MeasureError(f"ngspice failed on {run.label} (exit {code}): {found[:3]}; see {run.log}")


def point_levels(setup, log):
    """{point index: {node: level}} from the point rows, the supplies added."""
    nodes = signal_nodes(setup.cell)
    points = {}
    for row in measure.read_rows(log, "point_row", len(nodes) + 1):
        index = int(row[0])
        if index != row[0] or index in points:
            raise measure.MeasureError(f"point row {row} is not a new point")
        levels = dict(zip(nodes, row[1:]))
        if any(not -0.2 * setup.vdd < level < 1.2 * setup.vdd for level in levels.values()):
            raise measure.MeasureError(f"point {index} has a node off the supply: {levels}")
        points[index] = levels | {"vdd": setup.vdd, "vss": 0.0}
    wanted = len(transitions(setup.cell)) + len(setup.cell.stages)
    if sorted(points) != list(range(wanted)):
        raise measure.MeasureError(f"points found {sorted(points)}, {wanted} wanted")
    return [points[index] for index in range(wanted)]


def device_noise(setup, log, count):
    """Drain current (A) and white drain-current noise density (A^2/Hz) of every device at every point."""
    devices = len(setup.cell.devices)
    currents = {}
    for row in measure.read_rows(log, "current_row", devices + 1):
        currents[int(row[0])] = np.array(row[1:])
    density = np.full((count, devices, len(NOISE_FREQUENCIES)), np.nan)
    for row in measure.read_rows(log, "density_row", len(NOISE_FREQUENCIES) + 2):
        point, device = int(row[0]), int(row[1])
        if not (0 <= point < count and 0 <= device < devices) or not np.isnan(density[point, device, 0]):
            raise measure.MeasureError(f"density row {row} is not a new device and point")
        density[point, device] = row[2:]
    if sorted(currents) != list(range(count)) or np.isnan(density).any() or (density <= 0).any():
        raise measure.MeasureError(f"device noise incomplete: currents at points {sorted(currents)}, densities missing or not positive")
    return np.array([currents[index] for index in range(count)]), density ** 2


@dataclass
class Law:
    """Drain-current noise density of one device: density * (|Id| / current) ** power."""
    density: float
    current: float
    power: float

    def at(self, current):
        return self.density * (abs(current) / self.current) ** self.power

    def coefficient(self, step):
        """c in c * |Id| ** (power / 2) * x, for a unit sequence x linear between samples step apart,
        whose one-sided density at low frequency is 2 * step."""
        return math.sqrt(self.density / (self.current ** self.power * 2 * step))


def fit_laws(cell, currents, density, switching, crossings, least_ratio=1.5):
    """A law for each device from its density at its stage's switching point and at the crossing
    where it carries the most current. The power is the slope of ln density against ln |Id|
    between the two, held to 0..1; a device whose current moves less than least_ratio keeps power 0."""
    laws = {}
    for number, device in enumerate(cell.devices):
        stage = next(index for index, (_, devices) in enumerate(cell.stages) if device in devices)
        base = switching[stage]
        current, level = abs(currents[base, number]), density[base, number]
        if not (current > 0 and level > 0):
            raise measure.MeasureError(f"{device.name} carries no current or noise at its switching point")
        strongest = max(crossings, key=lambda point: abs(currents[point, number]))
        ratio = abs(currents[strongest, number]) / current
        power = 0.0
        if ratio >= least_ratio:
            power = min(max(math.log(density[strongest, number] / level) / math.log(ratio), 0.0), 1.0)
        laws[device.name] = Law(level, current, power)
    return laws


def white_density(setup, density):
    """The density at WHITE_AT, after checking that it is flat down to the lowest frequency
    wherever a device carries noise that counts (a tenth of the largest at that point)."""
    index = NOISE_FREQUENCIES.index(WHITE_AT)
    white = density[:, :, index]
    counts = white > 0.1 * white.max(axis=1, keepdims=True)
    spread = np.abs(density[:, :, 0] / white - 1)
    if np.any(spread[counts] > WHITE_TOLERANCE):
        raise measure.MeasureError(f"device noise is not white from {NOISE_FREQUENCIES[0]:g} to {WHITE_AT:g} Hz: "
                                   f"largest departure {spread[counts].max():.2f}")
    return white


# Chain transient

def stop_ns(pulses=PULSES):
    """The run ends once the last trailing edge has passed the last element under test."""
    last_fall = PULSE_START + (pulses - 1) * PULSE_PERIOD + PULSE_WIDTH + PULSE_EDGE
    return last_fall + (DRIVERS + ELEMENTS) * ELEMENT_DELAY_BOUND + TAIL_MARGIN


def sequence_source(name, values, step_ps=STEP_PS):
    """A B source whose voltage is the sequence, linear between samples step_ps apart. Its pwl
    sets no breakpoints, so the run keeps its own steps instead of restarting at every sample."""
    points = ",".join(f"{index * step_ps:g}p,{value:.4f}" for index, value in enumerate(values))
    return f"b{name} {name} 0 v=pwl(time,{points})"


def unit_sequence(generator, samples):
    """Unit normal samples, the first at zero so that every run starts from one operating point."""
    values = generator.standard_normal(samples)
    values[0] = 0.0
    return values


def chain_deck(setup, seed, laws, scale):
    """ELEMENTS noisy elements between silent drivers and loads, with sequences from numpy's
    generator at the seed, and a probe that shows the level the simulator injects."""
    cell, vdd = setup.cell, setup.vdd
    title = f"noise check, seed {seed}" + ", noise scaled to zero" * (scale == 0)
    lines = header_lines(setup, title)
    coefficients = {name: scale * law.coefficient(STEP_PS * 1e-12) for name, law in laws.items()}
    powers = {name: law.power for name, law in laws.items()}
    lines += noisy_cell(cell, coefficients, powers, f"{CELL}_noisy") + [""]
    lines += bias(cell, vdd, DRIVERS + ELEMENTS + LOADS) + [""]
    lines += ["* pulses through silent drivers, the elements under test and silent loads", *pulse_source(vdd, PULSES)]
    nodes = ["chain_in"] + [f"drive{number}" for number in range(1, DRIVERS)] + ["stage0"]
    for number in range(1, DRIVERS + 1):
        lines.append(f"xdrive{number} {nodes[number - 1]} vbias {nodes[number]} vdd 0 {CELL}")
    samples = round(stop_ns() * 1000 / STEP_PS) + 2
    generator = np.random.default_rng(seed)
    sequences = []
    for number in range(1, ELEMENTS + 1):
        names = [f"sequence{number}_{device.name.lower()}" for device in cell.devices]
        lines.append(f"xstage{number} stage{number - 1} vbias stage{number} vdd 0 {' '.join(names)} {CELL}_noisy")
        sequences += [sequence_source(name, unit_sequence(generator, samples)) for name in names]
    last = f"stage{ELEMENTS}"
    for number in range(1, LOADS + 1):
        lines.append(f"xload{number} {last} vbias load{number} vdd 0 {CELL}")
        last = f"load{number}"
    probe = scale * math.sqrt(PROBE_DENSITY / (2 * STEP_PS * 1e-12))
    lines += ["", "* unit white sequences, one for each device", *sequences, "",
              "* probe: one more sequence into an RC", sequence_source("sequence_probe", unit_sequence(generator, samples)),
              f"bprobe 0 probe i={probe:.6e}*v(sequence_probe)", f"rprobe probe 0 {PROBE_OHMS:g}", f"cprobe probe 0 {PROBE_FARADS:g}", ""]
    label = f"seed{seed}" if scale else "zero"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v(stage0) v(stage{ELEMENTS}) v(probe)",
              f"tran {STEP_PS:g}p {stop_ns():g}n 0 {STEP_PS:g}p", f"wrdata {label}.txt v(stage0) v(stage{ELEMENTS}) v(probe)",
              ".endc", ".end"]
    return Run(label, lines)


# Measurement

def pulse_edges(time, value, level, pulses, after=0.0):
    """Rise and fall times of each of the given number of whole pulses. Exactly that many must be there."""
    rises = measure.crossings(time, value, level, True)
    falls = measure.crossings(time, value, level, False)
    rises, falls = rises[rises > after], falls[falls > after]
    if len(rises) != pulses or len(falls) != pulses or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise measure.MeasureError(f"{len(rises)} rises and {len(falls)} falls found, {pulses} whole pulses wanted")
    return rises, falls


def pooled_sigma(samples):
    """Sigma of samples[seed, pulse] about each pulse's own mean over the seeds, pooled over the
    pulses, so a pulse that differs from the others for a fixed reason (the first sees a settled
    vbias) adds nothing. Degrees of freedom: pulses * (seeds - 1)."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError(f"pooled sigma needs finite samples of two seeds or more, has shape {samples.shape}")
    deviations = samples - samples.mean(axis=0)
    return float(math.sqrt(np.sum(deviations ** 2) / (samples.shape[1] * (samples.shape[0] - 1))))


def uniform_variance(time, value, start, step):
    """Variance of value resampled on a uniform grid from start."""
    grid = np.arange(start, time[-1], step)
    if grid.size < 100:
        raise measure.MeasureError("too short a run for the probe's variance")
    return float(np.var(np.interp(grid, time, value)))


def bench_setup(jobs):
    environment = os.environ
    setup = Setup(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]), float(environment["SIGNOFF_VDD"]), jobs)
    setup.folder.mkdir(parents=True, exist_ok=True)
    setup.cell = read_cell(CELL_NETLIST)
    return setup


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first so many seeds, while working")
    options = parser.parse_args()
    setup = bench_setup(options.jobs)
    seeds = SEEDS[:options.seeds]
    cell = setup.cell
    figures = {}

    # Law of each device from .noise
    sizing = Run("points", points_deck(setup))
    simulate(setup, [sizing])
    points = point_levels(setup, sizing.log)
    devices = Run("devices", noise_deck(setup, points))
    simulate(setup, [devices])
    currents, density = device_noise(setup, devices.log, len(points))
    white = white_density(setup, density)
    moves = transitions(cell)
    crossings = list(range(len(moves)))
    switching = list(range(len(moves), len(points)))
    laws = fit_laws(cell, currents, white, switching, crossings)
    for number, device in enumerate(cell.devices):
        tag = device.name.lower()
        figures[f"{tag}_density_a2_per_hz"] = laws[device.name].density
        figures[f"{tag}_current_ua"] = laws[device.name].current * 1e6
        figures[f"{tag}_power"] = laws[device.name].power

    # What a density in proportion to |Id|, sized at the switching point, would put on the
    # devices that drive each transition's node, against .noise there
    for index, (name, node, _) in enumerate(moves):
        driving = [number for number, device in enumerate(cell.devices) if device.drain == node]
        proportional = sum(Law(laws[cell.devices[number].name].density, laws[cell.devices[number].name].current, 1.0)
                           .at(currents[index, number]) for number in driving)
        figures[f"{name}_proportional_law_ratio"] = proportional / sum(white[index, number] for number in driving)

    # Chain runs
    runs = [chain_deck(setup, seed, laws, 1.0) for seed in seeds] + [chain_deck(setup, seeds[0], laws, 0.0)]
    simulate(setup, runs)
    edges, probe = {}, []
    for run in runs:
        waves = measure.read_wrdata(setup.folder / f"{run.label}.txt", ["v(stage0)", f"v(stage{ELEMENTS})", "v(probe)"])
        time = waves["time"]
        edges[run.label] = {node: pulse_edges(time, waves[f"v({node})"], setup.half, PULSES)
                            for node in ("stage0", f"stage{ELEMENTS}")}
        if run.label != "zero":
            probe.append(uniform_variance(time, waves["v(probe)"], 0.1e-9, STEP_PS * 1e-12))
    starts = PULSE_START * 1e-9 + np.arange(PULSES) * PULSE_PERIOD * 1e-9
    seeded = [f"seed{seed}" for seed in seeds]
    out = f"stage{ELEMENTS}"
    rises = np.array([edges[label][out][0] for label in seeded])
    falls = np.array([edges[label][out][1] for label in seeded])
    widths_in = np.array([edges[label]["stage0"][1] - edges[label]["stage0"][0] for label in seeded])
    zero_rises, zero_falls = edges["zero"][out]
    expected_probe = PROBE_DENSITY * PROBE_OHMS / (4 * PROBE_FARADS)

    figures |= {
        "width_sigma_ps": pooled_sigma(falls - rises) * 1e12,
        "lead_sigma_ps": pooled_sigma(rises - starts) * 1e12,
        "trail_sigma_ps": pooled_sigma(falls - starts) * 1e12,
        "input_width_sigma_ps": pooled_sigma(widths_in) * 1e12,
        "zero_width_scatter_ps": float(np.std(zero_falls - zero_rises, ddof=1)) * 1e12,
        "zero_lead_scatter_ps": float(np.std(zero_rises - starts, ddof=1)) * 1e12,
        "zero_width_offset_ps": float(np.mean(falls - rises) - np.mean(zero_falls - zero_rises)) * 1e12,
        "samples": len(seeds) * PULSES,
        "degrees_of_freedom": PULSES * (len(seeds) - 1),
        "elements": ELEMENTS,
        "probe_level_ratio": math.sqrt(np.mean(probe) / expected_probe),
        "step_ps": STEP_PS,
        "cpu_s": sum(run.cpu_s for run in [sizing, devices, *runs]),
        "cpu_s_zero": runs[-1].cpu_s,
    }
    print("note: an estimate sized from .noise: each MOS carries a white drain-current noise whose density follows "
          "|Id| ** power, from its .noise density at its stage's switching point and at its strongest crossing; "
          "flicker noise and the rise of the density above 10 GHz are left out")
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_bench("noise_check", main)
