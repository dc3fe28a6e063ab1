#!/usr/bin/env python3
"""Trim steps and the slope of alpha against vbias, from the trim_step rows of the codes that the deck ran."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tdc_measure as measure  # noqa: E402

# sigma of alpha a lap from 300 element samples (make element-sigma, schematic): 5.35 ps at
# tt_1p20V_27C and 8.74 ps at ss_1p08V_70C. The other corners take the nearer measured one,
# which overstates the spread at ff and so understates the reach there.
SIGMA_ALPHA_PS = {"tt": 5.35, "ss": 8.74, "ff": 5.35}


def main():
    rows = measure.read_rows(Path(os.environ["SIGNOFF_DIR"]) / "run.log", "trim_row", 4)
    table = measure.code_table(rows)
    codes = sorted(table)
    alpha = [table[code][0] for code in codes]
    vbias = [table[code][1] for code in codes]

    largest, near = measure.trim_steps(alpha, codes)
    slope, log_slope, nearest = measure.alpha_slope(alpha, vbias, codes)
    process = os.environ.get("SIGNOFF_PROCESS")
    if process not in SIGMA_ALPHA_PS:
        raise measure.MeasureError(f"no sigma of alpha for process {process!r}")
    sigma = SIGMA_ALPHA_PS[process]
    figures = {
        "step_pct": largest,
        "sigma_alpha_ps": sigma,
        "reach_code0_sigma": (table[0][0] - measure.TARGET_ALPHA_PS) / sigma,
        "reach_code31_sigma": (measure.TARGET_ALPHA_PS - table[31][0]) / sigma,
        "alpha_code0_ps": table[0][0], "alpha_code31_ps": table[31][0],
        "alpha_falls": int(all(later < earlier for earlier, later in zip(alpha, alpha[1:]))),
        "nearest_code": nearest, "nearest_alpha_ps": table[nearest][0], "nearest_vbias": table[nearest][1],
        "nearest_loop_delay_ns": table[nearest][2],
        "dalpha_ps_per_mv": slope / 1000, "dlnalpha_per_v": log_slope,
        "codes_run": len(codes),
    }
    if near is None:
        print(f"note: no two adjacent codes bracket {measure.TARGET_ALPHA_PS} ps", file=sys.stderr)
    else:
        figures["step_near_target_pct"] = near
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_bench("trim_step", main)
