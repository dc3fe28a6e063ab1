#!/usr/bin/env python3
"""Widest injected pulse that comes round the ring twice as one pulse, from the ring_hold runs."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tdc_measure as measure  # noqa: E402

PULSE_START = 3e-9
GRID_NS = (2.0, 2.2, 2.3, 2.4, 2.6, 3.0)
OVERRANGE_NS = 2.6


def held(time, loop, level, width):
    """A pulse is held when the loop node goes low between its first two laps and the second lap is still most of it."""
    rises = measure.crossings(time, loop, level, True)
    falls = measure.crossings(time, loop, level, False)
    rises, falls = rises[rises > PULSE_START], falls[falls > PULSE_START]
    if rises.size < 2 or falls.size < 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        return False
    return falls[1] - rises[1] > 0.5 * width


def main():
    # The macro's deck probes the ring inside it; the ring's own deck has the loop at its top.
    probe = sys.argv[1] if len(sys.argv) > 1 else "v(xdut.loop)"
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    # Own verdict on every width the deck ran
    files = sorted(folder.glob("hold_*.txt"))
    if not files:
        raise measure.MeasureError(f"{folder}: no hold runs")
    results = {}
    for path in files:
        found = re.fullmatch(r"hold_(\d+\.\d)\.txt", path.name)
        if not found or float(found[1]) not in GRID_NS:
            raise measure.MeasureError(f"{path.name}: not a width of the grid {GRID_NS} ns")
        waves = measure.read_wrdata(path, [probe])
        results[float(found[1])] = bool(held(waves["time"], waves[probe], level, float(found[1]) * 1e-9))
    if OVERRANGE_NS not in results:
        raise measure.MeasureError(f"the over-range width {OVERRANGE_NS} ns was not run")

    # The deck chose each next width from its own verdict, which must be this one.
    verdicts = {width: bool(flag) for width, flag in measure.read_rows(folder / "run.log", "hold_verdict", 2)}
    if verdicts != results:
        raise measure.MeasureError(f"the deck's verdicts {verdicts} differ from the waveforms' {results}")

    for width, ok in sorted(results.items()):
        print(f"held_{width:.1f}ns = {int(ok)}".replace(".", "p", 1))

    # The held widths must be the narrow end of those run, or the ring misbehaves in between.
    widths = sorted(results)
    first_lost = next((index for index, width in enumerate(widths) if not results[width]), len(widths))
    if any(results[width] for width in widths[first_lost:]):
        raise measure.MeasureError(f"held widths are not contiguous: {results}")

    # The answer stands only if the grid width just above it was run and lost.
    widest = widths[first_lost - 1] if first_lost else None
    above = GRID_NS[GRID_NS.index(widest) + 1:] if widest else GRID_NS
    if above and above[0] not in results:
        raise measure.MeasureError(f"{above[0]} ns was not run, so the widest width held is unknown: {results}")
    print(f"held_ns = {widest:.3f}" if widest else "held_ns = 0")


if __name__ == "__main__":
    measure.run_bench("ring_hold", main)
