#!/usr/bin/env python3
"""Random width error at 2 ns from the edge_noise runs: each transition's timing noise from its node's .noise spectrum."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tdc_measure as measure  # noqa: E402

ELEMENTS = 32
PULSE_START = 2.5e-9
EDGES = ["lead_mid", "lead_out", "trail_mid", "trail_out"]
RUNS = EDGES + ["switch_mid"] + [f"rest_{edge}" for edge in EDGES]
BAND_HZ = (1e6, 2e12)
LOW_BAND_TOP_HZ = 1e11
FINE_POINTS = 200001
TOTAL_AGREEMENT = 0.05


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) of a wrdata file of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such spectrum file")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise measure.MeasureError(f"{path}: not a frequency and onoise_spectrum table")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: rows are not two finite numbers")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise measure.MeasureError(f"{path}: frequency does not rise or the density is not positive")
    if frequency[0] > 1.01 * BAND_HZ[0] or frequency[-1] < 0.99 * BAND_HZ[1]:
        raise measure.MeasureError(f"{path}: sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses the band")
    return frequency, density


def noise_power(frequency, density, tau=None, top=None):
    """Integral of the density squared up to top (the whole sweep if None), weighted by
    4 sin^2(pi f tau) when tau is given.

    The density is interpolated in log-log on a fine grid, because the weight swings every
    1/tau (about 30 GHz), far faster than the 10 points a decade of the sweep."""
    fine = np.geomspace(frequency[0], top or frequency[-1], FINE_POINTS)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), 2 * np.log(density)))
    if tau is not None:
        power *= 4 * np.sin(np.pi * fine * tau) ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(fine)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = folder / "run.log"

    # slew and tau of each transition
    edges = {}
    for row in measure.read_rows(log, "edge_row", 7):
        index = int(row[0])
        if row[0] != index or not 1 <= index <= len(EDGES) or EDGES[index - 1] in edges:
            raise measure.MeasureError(f"edge row {row} is not a new edge")
        tau_ps, slew = row[1], row[2]
        if not (tau_ps > 0 and slew > 0):
            raise measure.MeasureError(f"edge row {row} holds no transition")
        edges[EDGES[index - 1]] = (tau_ps, slew)
    if len(edges) != len(EDGES):
        raise measure.MeasureError(f"edges found: {sorted(edges)}")

    # spectra, each held to ngspice's own total
    totals = {}
    for row in measure.read_rows(log, "noise_row", 2):
        index = int(row[0])
        if row[0] != index or not 0 <= index < len(RUNS) or RUNS[index] in totals:
            raise measure.MeasureError(f"noise row {row} is not a new run")
        totals[RUNS[index]] = row[1] * 1e-6
    if len(totals) != len(RUNS):
        raise measure.MeasureError(f"noise runs found: {sorted(totals)}")
    spectra = {name: read_spectrum(folder / f"noise_{name}.txt") for name in RUNS}
    for name, (frequency, density) in spectra.items():
        band = math.sqrt(noise_power(frequency, density))
        if abs(band / totals[name] - 1) > TOTAL_AGREEMENT:
            raise measure.MeasureError(f"{name}: {band:.4g} V integrated against {totals[name]:.4g} V from ngspice")

    # alpha from laps 3 to 5 of the macro
    waves = measure.read_wrdata(folder / "loop.txt", ["v(xdut.loop)"])
    _, widths = measure.lap_widths(waves["time"], waves["v(xdut.loop)"], vdd / 2, PULSE_START)
    alpha_ps = measure.lap_slope(widths * 1e12, (3, 5))[0]
    if not alpha_ps > 0:
        raise measure.MeasureError(f"the pulse does not shrink (alpha {alpha_ps:g} ps)")
    laps = measure.TREF_PS / alpha_ps

    # Above 100 GHz the spectra fall only as f^-0.5, so the band's top matters. The estimate
    # keeps the whole sweep, and a second one stops at 100 GHz to show by how much.
    figures = {}
    sigma_t, sigma_t_low, sigma_t_switch = [], [], []
    switch = noise_power(*spectra["switch_mid"])
    for edge in EDGES:
        tau_ps, slew = edges[edge]
        tau = tau_ps * 1e-12
        transit = noise_power(*spectra[edge], tau)
        rest = noise_power(*spectra[f"rest_{edge}"])
        low = noise_power(*spectra[edge], tau, LOW_BAND_TOP_HZ) + noise_power(*spectra[f"rest_{edge}"], None, LOW_BAND_TOP_HZ)
        sigma_v_mv = math.sqrt(transit + rest) * 1e3
        # mV over V/ns is ps
        sigma_t.append(sigma_v_mv / slew)
        sigma_t_low.append(math.sqrt(low) * 1e3 / slew)
        sigma_t_switch.append(math.sqrt(switch) * 1e3 / slew)
        figures.update({
            f"{edge}_slew_v_per_ns": slew, f"{edge}_tau_ps": tau_ps,
            f"{edge}_rest_mv": math.sqrt(rest) * 1e3, f"{edge}_sigma_v_mv": sigma_v_mv,
            f"{edge}_sigma_t_ps": sigma_t[-1],
        })

    def error_lsb(times):
        return math.sqrt(ELEMENTS * laps * sum(value ** 2 for value in times)) / alpha_ps

    figures.update({
        "sigma_t_rms_ps": math.sqrt(np.mean(np.square(sigma_t))),
        "alpha_ps": alpha_ps, "n_2ns": laps,
        "random_error_lsb_estimate": error_lsb(sigma_t),
        "random_error_lsb_to_100ghz": error_lsb(sigma_t_low),
        "switch_mid_mv": math.sqrt(switch) * 1e3,
        "random_error_lsb_dc_bound": error_lsb(sigma_t_switch),
    })
    print("note: random_error_lsb_estimate is an estimate from .noise (no device noise in transient), vbias noise excluded")
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_bench("edge_noise", main)
