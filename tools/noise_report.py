#!/usr/bin/env python3
"""Compares noise_check's seeded transient with the edge_noise estimate for the same chain, from the two benches' logs."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tdc_measure as measure  # noqa: E402

EDGES = {"lead": ("lead_mid", "lead_out"), "trail": ("trail_mid", "trail_out")}
MEASURED = ("width_sigma_ps", "lead_sigma_ps", "trail_sigma_ps", "zero_width_scatter_ps", "samples", "elements", "cpu_s")


def read_figures(path, names):
    """{name: value} of 'name = number' lines. Every name must be there, once."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if equals and name in names:
            if name in found:
                raise measure.MeasureError(f"{path}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}: '{line.strip()}' holds no number") from None
            if not math.isfinite(found[name]):
                raise measure.MeasureError(f"{path}: {name} is {value.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def estimate_names():
    names = ["random_error_lsb_estimate", "random_error_lsb_to_100ghz"]
    for edge in [name for pair in EDGES.values() for name in pair]:
        names += [f"{edge}_sigma_t_ps", f"{edge}_sigma_v_mv", f"{edge}_rest_mv", f"{edge}_slew_v_per_ns"]
    return names


def predictions(estimate, elements):
    """Sigma of the width and of each edge's arrival after the given number of elements, in ps:
    from the four sigma_t in full, from their transition part alone (the rest noise taken out),
    and the width's with the band cut at 100 GHz."""
    if elements < 1 or elements != int(elements):
        raise measure.MeasureError(f"{elements} elements")
    whole, transit = {}, {}
    for edge in [name for pair in EDGES.values() for name in pair]:
        whole[edge] = estimate[f"{edge}_sigma_t_ps"]
        moving = estimate[f"{edge}_sigma_v_mv"] ** 2 - estimate[f"{edge}_rest_mv"] ** 2
        if moving <= 0 or estimate[f"{edge}_slew_v_per_ns"] <= 0:
            raise measure.MeasureError(f"{edge}: rest noise not below the total, or no slew")
        transit[edge] = math.sqrt(moving) / estimate[f"{edge}_slew_v_per_ns"]
    found = {}
    for label, times in (("", whole), ("transit_", transit)):
        found[f"{label}width"] = math.sqrt(elements * sum(value ** 2 for value in times.values()))
        for edge, pair in EDGES.items():
            found[f"{label}{edge}"] = math.sqrt(elements * sum(times[name] ** 2 for name in pair))
    found["width_100ghz"] = found["width"] * estimate["random_error_lsb_to_100ghz"] / estimate["random_error_lsb_estimate"]
    return found


def table(rows):
    """Markdown table of the comparison, a row for each corner and figure."""
    head = ["corner", "figure", "measured, ps", "predicted, ps", "ratio", "transition part, ps", "ratio",
            "to 100 GHz, ps", "samples", "zero-noise scatter, ps", "CPU, min"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, measured, predicted in rows:
        for figure in ("width", "lead", "trail"):
            value = measured[f"{figure}_sigma_ps"]
            cells = [corner, figure, f"{value:.3f}", f"{predicted[figure]:.3f}", f"{value / predicted[figure]:.2f}",
                     f"{predicted['transit_' + figure]:.3f}", f"{value / predicted['transit_' + figure]:.2f}",
                     f"{predicted['width_100ghz']:.3f}" if figure == "width" else "",
                     f"{measured['samples']:.0f}", f"{measured['zero_width_scatter_ps']:.4f}" if figure == "width" else "",
                     f"{measured['cpu_s'] / 60:.1f}" if figure == "width" else ""]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff sim's --out folder of the two benches")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args()
    rows = []
    for corner in options.corners:
        measured = read_figures(options.folder / "spec/noise_check" / corner / "command.log", MEASURED)
        estimate = read_figures(options.folder / "spec/edge_noise" / corner / "post.log", estimate_names())
        rows.append((corner, measured, predictions(estimate, measured["elements"])))
    print("Seeded transient (noise_check) against the edge_noise estimate for the same chain; both are estimates sized from .noise.")
    print(table(rows))


if __name__ == "__main__":
    measure.run_bench("noise_report", main)
