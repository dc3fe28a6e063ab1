#!/usr/bin/env python3
"""Convert bench: trim on short runs, then whole-macro conversions of 2, 1 and 0.2 ns pulses at one corner.

With --short-only it runs the model's short runs alone at a given code and prints the entry."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import lap_map  # noqa: E402
import tdc_measure as measure  # noqa: E402

SETTINGS = ROOT / "benches/ring_settings.spice"

# The source starts a pulse no sooner than 20 ns after arm has risen (at 3 ns).
# The short runs only feed the trim and start sooner.
PULSE_NS = 23.5
SHORT_PULSE_NS = 4.0
WIDTHS_NS = {"2ns": 2.0, "1ns": 1.0, "0p2ns": 0.2}
DITHER_LEVEL = 4

# The counter's dac_bridge drives its outputs to 1.2 V whatever the supply.
COUNTER_HIGH = 1.2

# Pins of tdc_macro in order. A pin is wired to the bench node of its own name.
MACRO_PORTS = "VDD VSS pulse iref trim4 trim3 trim2 trim1 trim0 pd arm run dth3 dth2 dth1 dth0 lap busy taken vdd_sw".split()

# Saved vectors by role
PROBES = {"lap": "v(lap)", "busy": "v(busy)", "taken": "v(taken)",
          "loop": "v(xdut.loop)", "vbias": "v(xdut.vbias)", "vdd_sw": "v(vdd_sw)", "supply": "i(vsupply)"}

# vbias at rest is read this long before the pulse enters.
REST_BEFORE_NS = 0.3


def static_inputs(code):
    """Levels held through a conversion: powered up, trim bits of the code, dither at level 4."""
    return ({"pd": 0} | {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
            | {f"dth{bit}": (DITHER_LEVEL >> bit) & 1 for bit in range(4)})



def settings_step_ps():
    """The maximum step that benches/ring_settings.spice sets, in ps."""
    found = re.search(r"(?m)^\.csparam\s+max_step\s*=\s*([\d.]+)p\s*$", SETTINGS.read_text())
    if not found:
        raise measure.MeasureError(f"{SETTINGS}: no '.csparam max_step=...p' line")
    return float(found[1])


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    jobs: int
    step_ps: float
    # Options after the shared settings, for the settings study alone
    options: str = ""
    probes: dict = field(default_factory=lambda: dict(PROBES))

    @property
    def half(self):
        return self.vdd / 2


@dataclass
class Run:
    label: str
    code: int
    width_ns: float
    short: bool
    stop_ns: float
    # A short run that goes on until the pulse has died, for the end of the lap map
    life: bool = False
    busy_after_ns: float = 0.0
    # Goes on for this long after busy falls (the rest of the conversion slot)
    slot_after_ns: float = 0.0
    pulse_ns: float = PULSE_NS
    cpu_s: float = math.nan
    folder: Path = None


# Deck

def logic_source(name, node, edges, vdd, resistance="1k"):
    """A logic level through a resistor, from (time in ns, level) pairs with 50 ps edges."""
    if len(edges) == 1:
        return [f"v{name} {node}_source 0 {vdd * edges[0][1]:g}", f"r{name} {node}_source {node} {resistance}"]
    points = [f"0 {vdd * edges[0][1]:g}"]
    for time, level in edges[1:]:
        points.append(f"{time:g}n {vdd * (1 - level):g} {time + 0.05:g}n {vdd * level:g}")
    return [f"v{name} {node}_source 0 pwl({' '.join(points)})", f"r{name} {node}_source {node} {resistance}"]


def stimulus(setup, run):
    vdd = setup.vdd
    lines = ["* supply", f"vsupply VDD 0 {vdd:g}", "", "* inputs"]
    lines += logic_source("run", "run", [(0, 0), (1, 1)], vdd)

    # d_cosim passes no edge at time zero, so the clear is a pulse after the start.
    lines += logic_source("clear", "clear_n", [(0, 1), (1.5, 0), (2.5, 1)], vdd)
    lines += logic_source("arm", "arm", [(0, 0), (3, 1)], vdd)
    lines += logic_source("pulse", "pulse", [(0, 0), (run.pulse_ns, 1), (run.pulse_ns + run.width_ns, 0)], vdd, "50")
    for name, level in static_inputs(run.code).items():
        lines += logic_source(name, name, [(0, level)], vdd)
    lines += ["", "* reference: 10 uA sink with its 1 Mohm and 5 pF", "iiref iref 0 10u", "rref iref 0 1meg", "cref iref 0 5p"]
    return lines


def device():
    nodes = {"VSS": "0"}
    return ["", "* macro", f"xdut {' '.join(nodes.get(port, port) for port in MACRO_PORTS)} tdc_macro"]


def control(setup, run):
    bits = [f"v(q{bit})" for bit in range(7, -1, -1)]
    saved = list(setup.probes.values())
    if run.short and not run.life:
        # Stop when the counter is one past the last fit lap.
        count = measure.FIT_LAPS[1] + 1
        stop = "stop" + "".join(f" when v(q{bit}) > {COUNTER_HIGH / 2:g}" for bit in range(8) if count >> bit & 1)
    else:
        # Busy is low until the first lap comes back, so only a fall after that ends the run.
        stop = f"stop when time > {run.busy_after_ns:.4g}n when v(busy) < {setup.half:g}"
    lines = ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved + bits)}", stop,
             f"tran {setup.step_ps:g}p {run.stop_ns:.4g}n 0 {setup.step_ps:g}p"]
    if run.slot_after_ns:
        # A met stop condition stays set, so it is deleted before the run resumes to the end of the slot.
        lines += ["let slot_end = time[length(time) - 1] + " + f"{run.slot_after_ns:g}n", "delete all",
                  "stop when time > $&slot_end", "resume"]
    return lines + ["let last = length(time) - 1",
            f"print {' '.join(f'{name}[last]' for name in bits + [PROBES['busy']])} > end.txt",
            f"wrdata waves.txt {' '.join(saved)}", ".endc"]


def counter_model(setup):
    """The d_cosim counter, with the Icarus image copied beside the runs.

    ngspice lowers the case of sim_args, so the image is named by a lower-case path
    relative to each run's folder instead of by the project's absolute path."""
    image = ROOT / "build/cosim/lap_counter.vvp"
    if not image.is_file():
        raise measure.MeasureError(f"{image}: no counter image; run make cosim")
    shutil.copyfile(image, setup.folder / "lap_counter.vvp")
    text = (ROOT / "spice/lap_counter_cosim.spice").read_text()
    if "$ROOT/build/cosim/lap_counter.vvp" not in text:
        raise measure.MeasureError("the counter's d_cosim model no longer names $ROOT/build/cosim/lap_counter.vvp")
    text = text.replace("$ROOT/build/cosim/", "../")
    path = setup.folder / "lap_counter_cosim.spice"
    path.write_text(text)
    return path


def write_deck(setup, run):
    run.folder = setup.folder / run.label
    run.folder.mkdir(parents=True, exist_ok=True)
    levels = ["spice/tdc_macro.spice"]
    # KLU halves the run time of the ring; the noise decks keep the default solver.
    lines = [f"convert {run.label}, code {run.code}, {run.width_ns:g} ns pulse", f".include {setup.header}", ".option klu",
             f".include {SETTINGS}", *([f".option {setup.options}"] if setup.options else []),
             f".include {setup.netlist}", *(f".include {ROOT / level}" for level in levels),
             f".include {setup.folder / 'lap_counter_cosim.spice'}", ""]
    lines += stimulus(setup, run) + device()
    lines += ["", "* counter", "xcounter lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 vdd_sw 0 lap_counter_cosim"]

    # The lap detector's one-shot also has an unstable balance point, which the operating
    # point can land on (the run then starts with a stray lap), so its idle state is set here.
    lines += [".ic v(xdut.xdetect.pulse)=0 v(lap)=0 v(xdut.xdetect.delay)=0", ".option rshunt=1e12"]
    lines += control(setup, run) + [".end"]
    (run.folder / "deck.sp").write_text("\n".join(lines) + "\n")


# Runs

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|cannot open|transient op failed|source stepping failed")


def simulate(setup, runs):
    """Run decks with at most setup.jobs ngspice processes at once, each on one thread. Records CPU seconds."""
    pending, active = list(runs), {}
    for run in runs:
        write_deck(setup, run)
    try:
        while pending or active:
            while pending and len(active) < setup.jobs:
                run = pending.pop(0)
                with open(run.folder / "ngspice.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run.folder, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                active[process.pid] = (process, run)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in active:
                continue
            process, run = active.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            run.cpu_s = usage.ru_utime + usage.ru_stime
            check_log(run, process.returncode)
    finally:
        for process, _ in active.values():
            process.kill()
            process.wait()


def check_log(run, code):
    text = (run.folder / "ngspice.log").read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or found:
        raise measure.MeasureError(f"ngspice failed in {run.folder} (exit {code}): {found[:3]}")
    # ngspice reports a stop on a condition in a deck with XSPICE devices as too many iterations.
    unexplained = re.search(r"(?m)^(?!.*condition met).*\n.*Too many iterations without convergence", text)
    if unexplained:
        raise measure.MeasureError(f"{run.folder}: no convergence: {unexplained[0].strip()}")
    if "Initial Transient Solution" not in text:
        raise measure.MeasureError(f"{run.folder}: no operating point before the transient")


@dataclass
class Result:
    count: int
    leading: object
    widths: object
    waves: dict
    laps_seen: int


def result(setup, run):
    raw = measure.read_wrdata(run.folder / "waves.txt", list(setup.probes.values()))
    waves = {role: raw[name] for role, name in setup.probes.items()} | {"time": raw["time"]}
    start = (run.pulse_ns - 1) * 1e-9
    settled = {role: waves[role][0] for role in ("loop", "lap", "busy", "taken")}
    if any(level > 0.1 * setup.vdd for level in settled.values()):
        raise measure.MeasureError(f"{run.folder}: the operating point is not idle: {settled}")
    if waves["taken"][-1] < setup.half:
        raise measure.MeasureError(f"{run.folder}: the pulse was not admitted")
    laps_seen = measure.edge_count(waves["time"], waves["lap"], setup.half, after=start)
    if run.short or laps_seen:
        leading, widths = measure.lap_widths(waves["time"], waves["loop"], setup.half, after=start)
    else:
        leading, widths = np.array([]), np.array([])
    if run.life:
        measure.idle_time(waves["time"], waves["busy"], setup.half, after=start)
    if run.short:
        return Result(None, leading, widths, waves, laps_seen)

    # The counter has settled long before busy falls.
    if laps_seen:
        measure.idle_time(waves["time"], waves["busy"], setup.half, after=start)
    elif waves["busy"][-1] > setup.half:
        raise measure.MeasureError(f"{run.folder}: busy high at the end with no lap seen")
    end = measure.read_print(run.folder / "end.txt")
    names = [f"v(q{bit})[last]" for bit in range(7, -1, -1)]
    if not set(names) <= set(end):
        raise measure.MeasureError(f"{run.folder}: end.txt lacks some of {names}")
    count = measure.count_from_bits([end[name] for name in names], COUNTER_HIGH)
    return Result(count, leading, widths, waves, laps_seen)


# Bench

def short_run(setup, code, name):
    run = Run(f"code{code:02d}_{name}", code, WIDTHS_NS[name], short=True, stop_ns=SHORT_PULSE_NS + 60,
              pulse_ns=SHORT_PULSE_NS)
    simulate(setup, [run])
    return run


def life_run(setup, code, delay):
    """The whole life of a 0.2 ns pulse, stopped when busy falls."""
    width = WIDTHS_NS["0p2ns"]
    run = Run(f"code{code:02d}_0p2ns_life", code, width, short=True, life=True, pulse_ns=SHORT_PULSE_NS,
              busy_after_ns=SHORT_PULSE_NS + 1.5 * delay * 1e9, stop_ns=SHORT_PULSE_NS + 25 * delay * 1e9)
    simulate(setup, [run])
    return run


def bench_setup(name, jobs, step_ps=None, options=""):
    environment = os.environ
    setup = Setup(Path(environment["SIGNOFF_DIR"]) / name, Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]), float(environment["SIGNOFF_VDD"]), jobs,
                  step_ps or settings_step_ps(), options)
    setup.folder.mkdir(parents=True, exist_ok=True)
    counter_model(setup)
    return setup


def rest_level(found, pulse_ns):
    """vbias at rest, just before the pulse enters."""
    return float(np.interp((pulse_ns - REST_BEFORE_NS) * 1e-9, found.waves["time"], found.waves["vbias"]))


def fit_shift(found, pulse_ns):
    """How far vbias sits from rest over the fit laps of a short run (laps 3 to 5), in V."""
    first, last = measure.FIT_LAPS
    if len(found.leading) < last:
        raise measure.MeasureError(f"the vbias shift needs {last} laps, only {len(found.leading)} arrived")
    laps = lap_map.lap_means(found.waves["time"], found.waves["vbias"], found.leading[first - 1:last])
    return float(laps.mean()) - rest_level(found, pulse_ns)


@dataclass
class Trim:
    code: int
    # Short 2 ns runs by code
    tried: dict
    # d ln(alpha) / d vbias between the two codes nearest the chosen one, from their alpha and vbias at rest
    gain: float
    cpu_s: float

    def alpha_at_rest(self, code):
        found = self.tried[code]
        return lap_map.at_rest(measure.lap_slope(found.widths)[0], self.gain, fit_shift(found, SHORT_PULSE_NS))


def gain_between(first, second):
    """d ln(alpha) / d vbias from the short 2 ns runs of two codes: their alpha and vbias at rest."""
    return lap_map.log_gain([measure.lap_slope(each.widths)[0] for each in (first, second)],
                            [rest_level(each, SHORT_PULSE_NS) for each in (first, second)])


def neighbour_gain(setup, code, found):
    """The gain at a code from its short 2 ns run and one at the next code, for runs without a
    search. Returns the gain and the neighbour's CPU seconds."""
    run = short_run(setup, code + 1 if code < 31 else code - 1, "2ns")
    return gain_between(found, result(setup, run)), run.cpu_s


def search(setup):
    """Trim search on short 2 ns runs. The search runs on alpha as its fit laps measure it; the code is
    then chosen from the codes run on alpha at rest (the vbias kick of the fit laps taken out)."""
    tried, cpu = {}, 0.0

    def alpha_ps(code):
        nonlocal cpu
        run = short_run(setup, code, "2ns")
        cpu += run.cpu_s
        tried[code] = result(setup, run)
        alpha = measure.lap_slope(tried[code].widths)[0]
        print(f"code {code}: alpha {alpha * 1e12:.3f} ps (2 ns), {run.cpu_s:.0f} CPU s", file=sys.stderr, flush=True)
        return alpha * 1e12

    # Starting from the code that trims the drawn ring at this supply saves runs at the
    # slow and fast corners; the search converges from any start (tests/test_tdc_measure.py).
    code, _ = measure.search_code(alpha_ps, start=measure.trimmed_code(setup.vdd))
    if len(tried) < 2:
        # The search stopped at an end of the range; the gain needs a neighbour.
        alpha_ps(code + 1 if code < 31 else code - 1)
    nearest = sorted(tried, key=lambda known: (abs(known - code), known))[:2]
    trim = Trim(code, tried, gain_between(*(tried[known] for known in nearest)), cpu)
    # Among the chosen code and its neighbours that were run, the one nearest the target at rest
    close = [known for known in tried if abs(known - code) <= 1]
    trim.code = min(close, key=lambda known: (abs(trim.alpha_at_rest(known) * 1e12 - measure.TARGET_ALPHA_PS), known))
    print(f"trim search: codes {sorted(tried)}")
    return trim


def short_model(setup, code, widest, gain, kept=None):
    """The model's parameters from short runs of the macro at one code: a few laps of 2 ns (given)
    and 1 ns pulses and the whole life of a 0.2 ns pulse. Returns its figures and the runs' CPU seconds.
    alpha and alpha(W) are taken back to vbias at rest through gain (d ln alpha / d vbias), since
    the tails' kick on vbias has decayed over most of a conversion.
    A dict given as kept receives the 1 ns and 0.2 ns runs and results by width."""
    delay = measure.loop_delay(widest.leading)
    middle_run, life = short_run(setup, code, "1ns"), life_run(setup, code, delay)
    middle, end = result(setup, middle_run), result(setup, life)
    shorts = {"2ns": widest, "1ns": middle, "0p2ns": end}
    if kept is not None:
        kept |= {"1ns": (middle_run, middle), "0p2ns": (life, end)}
    shifts = {name: fit_shift(shorts[name], SHORT_PULSE_NS) for name in ("2ns", "1ns")}
    alpha_fit = measure.lap_slope(widest.widths)[0]
    alpha = lap_map.at_rest(alpha_fit, gain, shifts["2ns"])

    entries = {name: lap_map.entry_widening(WIDTHS_NS[name] * 1e-9, each.widths) for name, each in shorts.items()}
    # alpha(W) from the settled laps of the wide pulses, and the faster shrink near the end
    # from the short pulse's own laps.
    points = {name: lap_map.shrink_points(each.widths) for name, each in shorts.items()}
    wide = [(width, lap_map.at_rest(value, gain, shifts[name])) for name, (width, value) in points.items() if name in shifts]
    end_law = lap_map.end_excess(end.widths, wide)
    laps = {name: lap_map.predicted_laps(shorts[name].widths, end.widths, end.laps_seen, wide, end_law)
            for name in ("2ns", "1ns")}
    laps["0p2ns"] = float(end.laps_seen)
    figures = {"alpha_ps": alpha * 1e12, "alpha_fit_ps": alpha_fit * 1e12, "vbias_gain_per_v": gain,
               "vbias_fit_shift_uv": shifts["2ns"] * 1e6, "loop_delay_ns": delay * 1e9,
               "t_off_ps": measure.offset(alpha, 0.2e-9, end.laps_seen) * 1e12,
               "end_width_ps": end_law.width * 1e12, "end_excess_ps": end_law.excess * 1e12, "end_w0_ps": end_law.w0 * 1e12}
    for name, (width, value) in points.items():
        figures |= {f"shrink_width_ps_{name}": width * 1e12, f"shrink_ps_{name}": value * 1e12}
    figures |= {f"entry_ps_{name}": value * 1e12 for name, value in entries.items()}
    figures["entry_departure_ps"] = lap_map.entry_departure(entries) * 1e12
    figures |= {f"model_laps_{name}": value for name, value in laps.items()}
    figures |= {f"model_n_{name}": int(round(value)) for name, value in laps.items()}
    return figures, middle_run.cpu_s + life.cpu_s


def whole_runs(setup, code, alpha, delay, names=tuple(WIDTHS_NS)):
    """Whole-macro conversions with the counter, the widest first."""
    runs = {name: Run(f"macro_{name}", code, WIDTHS_NS[name], short=False,
                      busy_after_ns=PULSE_NS + 1.5 * delay * 1e9,
                      stop_ns=PULSE_NS + (math.ceil(1.25 * WIDTHS_NS[name] * 1e-9 / alpha) + 10) * delay * 1e9 + 200)
            for name in names}
    simulate(setup, list(runs.values()))
    found = {name: result(setup, run) for name, run in runs.items()}
    for name, each in found.items():
        if each.count != each.laps_seen:
            print(f"note: {name} counter read {each.count}, the lap output pulsed {each.laps_seen} times", file=sys.stderr)
    return runs, found


def short_only(code):
    """The model's short runs at one code, with the gate's stretch and each lap's loss of the 2 ns run."""
    setup = bench_setup("convert_short", 1)
    setup.probes["gate"] = "v(xdut.xring.stage0)"
    start = (SHORT_PULSE_NS - 1) * 1e-9

    widest_run = short_run(setup, code, "2ns")
    widest = result(setup, widest_run)
    kept = {"2ns": (widest_run, widest)}
    gain, _ = neighbour_gain(setup, code, widest)
    model, _ = short_model(setup, code, widest, gain, kept)

    # Gate output on its first pass, before the loop closes
    stretches = {}
    for name, (run, found) in kept.items():
        gate_widths = measure.lap_widths(found.waves["time"], found.waves["gate"], setup.half, after=start)[1]
        stretches[name] = lap_map.entry_widening(WIDTHS_NS[name] * 1e-9, gate_widths)
    elements = {name: model[f"entry_ps_{name}"] * 1e-12 - stretches[name] for name in stretches}

    figures = {"code": code}
    figures |= {name: value for name, value in model.items() if name.startswith(("entry_", "alpha", "loop", "t_off", "model_"))}
    figures |= {f"gate_stretch_ps_{name}": value * 1e12 for name, value in stretches.items()}
    figures["gate_departure_ps"] = lap_map.entry_departure(stretches) * 1e12
    figures["elements_departure_ps"] = lap_map.entry_departure(elements) * 1e12
    losses = lap_map.lap_losses(widest.widths)
    figures |= {f"alpha_ps_lap{lap}": value * 1e12 for lap, value in enumerate(losses, 1)}
    time, supply = widest.waves["time"], widest.waves["vdd_sw"]
    figures |= {f"vdd_sw_lap{lap}": float(np.interp(edge, time, supply)) for lap, edge in enumerate(widest.leading, 1)}
    figures |= {f"cpu_s_short_{name}": run.cpu_s for name, (run, _) in kept.items()}
    print("\n".join(measure.figure_lines(figures)))


def half_step(setup):
    """The model's short runs at the base step and again at half of it, at the code that the base
    run's search chose: alpha and the model's unrounded N for 2 ns, and how far each moves."""
    trim = search(setup)
    base, _ = short_model(setup, trim.code, trim.tried[trim.code], trim.gain)
    half = bench_setup("convert_half_step", setup.jobs, setup.step_ps / 2)
    widest = result(half, short_run(half, trim.code, "2ns"))
    gain, _ = neighbour_gain(half, trim.code, widest)
    finer, _ = short_model(half, trim.code, widest, gain)
    figures = {"code": trim.code, "step_ps": setup.step_ps, "half_step_ps": half.step_ps}
    for name in ("alpha_ps", "model_laps_2ns", "model_n_2ns", "vbias_gain_per_v", "entry_departure_ps"):
        figures |= {name: base[name], f"{name}_half": finer[name]}
    figures["alpha_move_pct"] = abs(finer["alpha_ps"] / base["alpha_ps"] - 1) * 100
    figures["model_laps_2ns_move_pct"] = abs(finer["model_laps_2ns"] / base["model_laps_2ns"] - 1) * 100
    print("\n".join(measure.figure_lines(figures)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--half-step", action="store_true",
                        help="the model's short runs at the shared settings' step and at half of it, same code")
    parser.add_argument("--short-only", action="store_true", help="only the model's short runs, at --code")
    parser.add_argument("--code", type=int, help="trim code of --short-only (default: the supply's trimmed code)")
    options = parser.parse_args()
    if options.short_only:
        short_only(options.code if options.code is not None else measure.trimmed_code(float(os.environ["SIGNOFF_VDD"])))
        return
    setup = bench_setup("convert", options.jobs)
    if options.half_step:
        half_step(setup)
        return

    # Model from short runs alone
    trim = search(setup)
    code = trim.code
    model, cpu_model = short_model(setup, code, trim.tried[code], trim.gain)
    alpha, delay = model["alpha_ps"] * 1e-12, model["loop_delay_ns"] * 1e-9

    # Whole-macro conversions, compared with the model
    runs, found = whole_runs(setup, code, alpha, delay)
    counts = {name: each.count for name, each in found.items()}
    widest = found["2ns"]
    time = widest.waves["time"]
    idle = measure.idle_time(time, widest.waves["busy"], setup.half, after=(PULSE_NS - 1) * 1e-9)
    if len(widest.leading) < 5:
        raise measure.MeasureError("the 2 ns conversion gave fewer than five laps")
    vdd_sw = measure.window(time, widest.waves["vdd_sw"], widest.leading[2], idle)
    vbias = measure.window(time, widest.waves["vbias"], PULSE_NS * 1e-9, idle)
    # What the vbias kick does to N: each lap of the 2 ns conversion at its own mean vbias
    # against vbias at rest, through the search's d ln(alpha) / d vbias
    rest = rest_level(widest, PULSE_NS)
    lap_levels = lap_map.lap_means(time, widest.waves["vbias"], widest.leading)
    late = lap_levels[len(lap_levels) // 2:]

    figures = {
        "code": code,
        "n_2ns": counts["2ns"], "n_1ns": counts["1ns"], "n_0p2ns": counts["0p2ns"],
        "lsb_ps": measure.lsb_ps(counts["2ns"], counts["1ns"]),
        "line_error_counts": measure.line_error(counts["2ns"], counts["1ns"], counts["0p2ns"]),
        **model,
        "model_error_pct": abs(model["model_laps_2ns"] - counts["2ns"]) / counts["2ns"] * 100,
        "whole_loop_delay_ns": measure.loop_delay(widest.leading) * 1e9,
        "min_vdd_sw": float(vdd_sw.min()),
        "vbias_excursion_uv": float(vbias.max() - vbias.min()) * 1e6,
        "vbias_effect_counts": lap_map.vbias_effect(trim.gain, lap_levels, rest),
        "vbias_late_shift_uv": float(late.mean() - rest) * 1e6,
        "cpu_s_2ns": runs["2ns"].cpu_s, "cpu_s_1ns": runs["1ns"].cpu_s, "cpu_s_0p2ns": runs["0p2ns"].cpu_s,
        "cpu_s_search": trim.cpu_s, "cpu_s_model_runs": cpu_model,
        "step_ps": setup.step_ps,
    }
    reason = measure.rejection(model["model_n_2ns"], model["alpha_ps"], int(model["model_laps_0p2ns"]))
    print(f"trim not accepted: {reason}" if reason else "trim accepted")
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_bench("convert", main)
