#!/usr/bin/env python3
"""Settings study: the 2 ns conversion and the model's short runs at one code under each method, tolerance and step."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import convert  # noqa: E402
import tdc_measure as measure  # noqa: E402

# method, reltol, maximum step in ps
SETTINGS = [("gear", 1e-4, 10), ("gear", 1e-4, 5), ("gear", 1e-4, 2.5),
            ("trap", 1e-4, 10), ("trap", 1e-4, 5), ("trap", 1e-4, 2.5),
            ("gear", 1e-3, 10), ("trap", 1e-3, 10)]


def study(method, reltol, step_ps, jobs):
    name = f"{method}_{reltol:g}_{step_ps:g}ps".replace(".", "p")
    setup = convert.bench_setup(name, jobs, step_ps, f"method={method} reltol={reltol:g}")
    code = measure.trimmed_code(setup.vdd)
    widest_run = convert.short_run(setup, code, "2ns")
    widest = convert.result(setup, widest_run)
    gain, cpu_gain = convert.neighbour_gain(setup, code, widest)
    model, cpu_model = convert.short_model(setup, code, widest, gain)
    cpu_model += cpu_gain
    runs, found = convert.whole_runs(setup, code, model["alpha_ps"] * 1e-12, model["loop_delay_ns"] * 1e-9, ("2ns",))
    row = [method, f"{reltol:g}", f"{step_ps:g}", code, found["2ns"].count, f"{model['model_laps_2ns']:.2f}",
           f"{model['alpha_ps']:.3f}", f"{model['entry_ps_2ns']:.1f}", f"{model['entry_departure_ps']:.1f}",
           f"{runs['2ns'].cpu_s:.0f}", f"{widest_run.cpu_s + cpu_model:.0f}"]
    return " ".join(str(field) for field in row)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default=os.environ.get("SETTINGS_STUDY_ONLY"),
                        help="one setting as method,reltol,step_ps (or SETTINGS_STUDY_ONLY)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once within one setting")
    options = parser.parse_args()
    chosen = SETTINGS
    if options.only:
        method, reltol, step = options.only.split(",")
        chosen = [(method, float(reltol), float(step))]
    print("study method reltol step_ps code n_2ns model_laps_2ns alpha_ps entry_2ns_ps entry_departure_ps "
          "cpu_s_2ns cpu_s_short")
    for method, reltol, step_ps in chosen:
        print("study " + study(method, reltol, step_ps, options.jobs), flush=True)
    print(f"settings_done = {len(chosen)}")


if __name__ == "__main__":
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("run through signoff sim")
    measure.run_bench("settings_study", main)
