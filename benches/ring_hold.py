#!/usr/bin/env python3
"""Widest injected pulse that comes round the ring twice as one pulse, from the ring_hold runs."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tdc_measure as measure  # noqa: E402

PULSE_START = 3e-9


def held(time, loop, level, width):
    """A pulse is held when the loop node goes low between its first two laps and the second lap is still most of it."""
    rises = measure.crossings(time, loop, level, True)
    falls = measure.crossings(time, loop, level, False)
    rises, falls = rises[rises > PULSE_START], falls[falls > PULSE_START]
    if rises.size < 2 or falls.size < 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        return False
    return falls[1] - rises[1] > 0.5 * width


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    # The deck stops its sweep at the first width that locks the loop.
    files = sorted(folder.glob("hold_*.txt"))
    if not files:
        raise measure.MeasureError(f"{folder}: no hold runs")
    results = {}
    for path in files:
        width = float(re.fullmatch(r"hold_([\d.]+)\.txt", path.name)[1]) * 1e-9
        waves = measure.read_wrdata(path, ["v(xdut.loop)"])
        results[width] = held(waves["time"], waves["v(xdut.loop)"], level, width)
    for width, ok in sorted(results.items()):
        print(f"held_{width * 1e9:.1f}ns = {int(ok)}".replace(".", "p", 1))
    widths = sorted(results)
    # The held widths must be the narrow end of the sweep, or the ring misbehaves in between.
    first_lost = next((index for index, width in enumerate(widths) if not results[width]), len(widths))
    if any(results[width] for width in widths[first_lost:]):
        raise measure.MeasureError(f"held widths are not contiguous: {results}")
    print(f"held_ns = {widths[first_lost - 1] * 1e9:.3f}" if first_lost else "held_ns = 0")


if __name__ == "__main__":
    measure.run_bench("ring_hold", main)
