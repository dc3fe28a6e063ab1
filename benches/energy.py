#!/usr/bin/env python3
"""Energy bench: one 2 ns conversion of the whole macro at the trimmed code, and the kit-cell counter clocked as many laps."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import convert  # noqa: E402
import tdc_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ARM_NS = 3.0

# The conversion slot ends after the sequencer's second read: busy passes a two-flop
# synchroniser on the 50 MHz clock (up to 40 ns), and the reads are two cycles apart.
SLOT_AFTER_BUSY_NS = 80.0
LAP_HIGH_NS = 0.4

# Longer than the loop delay at any corner (5.8 ns at ss_1p08V_70C, trim_step)
SLOWEST_LOOP_NS = 6.5

# Only charge is taken from the counter's run, which the solver's own step control
# resolves, so its maximum step is longer than the ring's.
COUNTER_STEP_PS = 100.0


def counter_deck(setup, laps, period_ns):
    """The kit-cell counter on its own supply, cleared, then clocked by laps pulses of the lap clock's shape."""
    start = 5.0
    points = ["0 0"]
    for lap in range(laps):
        rise = start + lap * period_ns
        points.append(f"{rise:.4f}n 0 {rise + 0.05:.4f}n {setup.vdd:g} {rise + LAP_HIGH_NS:.4f}n {setup.vdd:g} "
                      f"{rise + LAP_HIGH_NS + 0.05:.4f}n 0")
    stop = start + laps * period_ns + SLOT_AFTER_BUSY_NS
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"{cells}: no kit cell netlist")
    lines = [f"energy counter: {laps} laps at {period_ns:.3f} ns", f".include {setup.header}", f".include {cells}",
             f".include {ROOT / 'build/netlist/lap_counter_cells.spice'}", "",
             f"vcounter counter_supply 0 {setup.vdd:g}",
             f"vclear clear_source 0 pwl(0 {setup.vdd:g} 1n {setup.vdd:g} 1.05n 0 2n 0 2.05n {setup.vdd:g})",
             "rclear clear_source clear_n 1k",
             f"vlap lap_source 0 pwl({' '.join(points)})", "rlap lap_source lap 50", "",
             "xcounter lap clear_n q0 q1 q2 q3 q4 q5 q6 q7 counter_supply 0 lap_counter_cells", "",
             ".control", "save i(vcounter) v(q0) v(q7)",
             f"tran {COUNTER_STEP_PS:g}p {stop:.4g}n 0 {COUNTER_STEP_PS:g}p",
             f"meas tran charge integ i(vcounter) from=0.5n to={stop:.4g}n",
             "print charge > counter.txt", ".endc", ".end"]
    folder = setup.folder / "counter"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    run = convert.Run("counter", 0, 0.0, short=False, stop_ns=stop)
    run.folder = folder
    convert.check_log(run, code)
    charge = measure.read_print(folder / "counter.txt").get("charge")
    if charge is None or not math.isfinite(charge):
        raise measure.MeasureError(f"{folder}: no counter charge")
    return -charge * setup.vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    setup = convert.bench_setup("energy", 1)
    # The code that trims the drawn ring at this supply (convert's search picks it in CI and
    # prints it), as in the wake, dither and admission decks; the run needs no search of its own.
    code = measure.trimmed_code(setup.vdd)

    # The run goes on past busy's fall to the end of the slot. Its stop time only caps it, so
    # it takes the lowest alpha that a trim accepts and the slowest loop of any corner.
    width = convert.WIDTHS_NS["2ns"]
    laps_ns = (math.ceil(1.1 * width * 1e3 / measure.ACCEPTED_ALPHA_PS[0]) + 6) * SLOWEST_LOOP_NS
    run = convert.Run("macro_2ns", code, width, short=False, stop_ns=convert.PULSE_NS + laps_ns + SLOT_AFTER_BUSY_NS + 100,
                      busy_after_ns=convert.PULSE_NS + 1.5 * SLOWEST_LOOP_NS, slot_after_ns=SLOT_AFTER_BUSY_NS + 5)
    convert.simulate(setup, [run])
    found = convert.result(setup, run)
    time, supply = found.waves["time"], found.waves["supply"]
    busy_fall = measure.idle_time(time, found.waves["busy"], setup.half, after=(convert.PULSE_NS - 1) * 1e-9)
    slot_end = busy_fall + SLOT_AFTER_BUSY_NS * 1e-9
    if slot_end > time[-1]:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the slot at {slot_end * 1e9:.1f} ns")
    inside = (time >= ARM_NS * 1e-9) & (time <= slot_end)
    e_macro = -np.trapezoid(supply[inside], time[inside]) * setup.vdd
    # The counter is clocked at the conversion's own loop delay.
    delay = measure.loop_delay(found.leading)
    e_counter = counter_deck(setup, found.count, delay * 1e9)

    figures = {"code": code, "n_2ns": found.count, "slot_ns": (slot_end - ARM_NS * 1e-9) * 1e9,
               "e_macro_pj": e_macro * 1e12, "e_counter_pj": e_counter * 1e12,
               "e_conv_pj": (e_macro + e_counter) * 1e12,
               "mean_current_ma": e_macro / setup.vdd / (slot_end - ARM_NS * 1e-9) * 1e3,
               "loop_delay_ns": delay * 1e9, "cpu_s_2ns": run.cpu_s}
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_bench("energy", main)
