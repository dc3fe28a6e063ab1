"""Count of a conversion predicted from short ring runs: the entry, the lap map and the end."""

import math
from dataclasses import dataclass

import numpy as np

from tdc_measure import FIT_LAPS, MeasureError

# Laps before this one still see vdd_sw settling after the pulse entered.
SETTLED_LAP = 3


def entry_widening(width, widths):
    """Width after the first lap less the input width."""
    if len(widths) < 1:
        raise MeasureError("no lap to take the entry from")
    return float(widths[0] - width)


def entry_departure(entries):
    """Departure of the 0.2 ns entry from the line through the 1 ns and 2 ns entries.

    entries maps "2ns", "1ns" and "0p2ns" to the entry widening at that input width."""
    if not {"2ns", "1ns", "0p2ns"} <= set(entries):
        raise MeasureError(f"entries at 2, 1 and 0.2 ns needed, got {sorted(entries)}")
    # The line through 1 and 2 ns, taken at 0.2 ns, is 0.8 of its rise below the 1 ns point.
    return float(entries["0p2ns"] - (entries["1ns"] - 0.8 * (entries["2ns"] - entries["1ns"])))


def shrink_points(widths, laps=FIT_LAPS):
    """(mean width, width lost a lap) over the fit laps of one run (up to the last measured), by least squares."""
    widths = np.asarray(widths, float)
    first, last = laps[0], min(len(widths), laps[1])
    if last - first + 1 < 2:
        raise MeasureError(f"a shrink point needs laps {first} and {first + 1}, only {len(widths)} measured")
    lap = np.arange(first, last + 1)
    chosen = widths[first - 1:last]
    slope = np.polyfit(lap, chosen, 1)[0]
    if not slope < 0:
        raise MeasureError(f"the pulse does not shrink over laps {first} to {last}")
    return float(chosen.mean()), float(-slope)


def wide_alpha(width, points):
    """alpha(W) of the wide laps: linear between the points (width, alpha), flat beyond the outer ones."""
    points = sorted(points)
    if len(points) < 2 or len({point_width for point_width, _ in points}) != len(points):
        raise MeasureError(f"alpha(W) needs two or more distinct widths, got {points}")
    if not all(alpha > 0 and math.isfinite(alpha) for _, alpha in points):
        raise MeasureError(f"alpha(W) must be positive: {points}")
    return np.interp(width, [point_width for point_width, _ in points], [alpha for _, alpha in points])


@dataclass
class End:
    """The faster shrink near the end of a pulse's life: alpha(W) exceeds the wide laps' alpha
    by excess * exp(-(W - width) / w0), so excess is its value at the reference width."""
    width: float
    excess: float
    w0: float

    def __call__(self, width):
        return self.excess * np.exp(-(np.asarray(width, float) - self.width) / self.w0)


def end_excess(life_widths, points):
    """The end's excess from the short pulse's own laps: each lap loses alpha(W) at its mean
    width W, and ln(loss - wide alpha) = ln(excess) - (W - width) / w0 is fitted by least squares
    over the laps that lose more than the wide laps. Each lap's loss carries about the same error
    in ps, so the log of a small excess carries a larger one, and each lap is weighted by its
    excess. The reference width is the widest lap's."""
    widths = np.asarray(life_widths, float)
    if len(widths) < 3:
        raise MeasureError(f"the end's excess needs three lap widths, got {len(widths)}")
    loss = lap_losses(widths)
    middle = (widths[:-1] + widths[1:]) / 2
    over = loss - wide_alpha(middle, points)
    faster = over > 0
    if faster.sum() < 2:
        raise MeasureError(f"only {faster.sum()} of the short pulse's laps shrink faster than the wide laps, "
                           "so the end's excess has no fit")
    slope, intercept = np.polyfit(middle[faster], np.log(over[faster]), 1, w=over[faster])
    if not slope < 0:
        raise MeasureError("the short pulse's excess shrink does not grow as it narrows")
    width = float(middle[0])
    return End(width, float(np.exp(intercept + slope * width)), float(-1 / slope))


def laps_between(wide, narrow, points, end=None):
    """Laps for a pulse to shrink from width wide to width narrow, the integral of dW / alpha(W).

    alpha(W) is the wide laps' alpha (linear between the points (width, alpha), flat beyond the
    outer ones) plus the end's excess if given, which is the whole of the change below them."""
    if not wide >= narrow:
        raise MeasureError(f"width {wide:g} is narrower than {narrow:g}")
    grid = np.linspace(narrow, wide, 2001)
    alpha = wide_alpha(grid, points) + (end(grid) if end is not None else 0.0)
    return float(np.trapezoid(1.0 / alpha, grid))


def predicted_laps(widths, life_widths, life_count, points, end, splice=SETTLED_LAP):
    """Laps counted for a pulse whose short run gave widths (lap 1 first).

    The pulse runs the laps of its short run, shrinks from its last width to the width of
    the short pulse's lap splice on alpha(W), the wide laps' alpha plus the end's excess (from
    end_excess on the short pulse's laps), and from there has the short pulse's own remaining
    laps. The result is continuous; the count itself is within one of it."""
    if len(life_widths) < splice or life_count < splice:
        raise MeasureError(f"the short pulse lived {life_count} laps, fewer than the splice at lap {splice}")
    if len(widths) < 1:
        raise MeasureError("the short run has no lap")
    between = laps_between(widths[-1], life_widths[splice - 1], points, end)
    return len(widths) + between + (life_count - splice)


def lap_losses(widths):
    """Width lost on each lap, from lap 1 to 2 onwards."""
    widths = np.asarray(widths, float)
    if len(widths) < 2:
        raise MeasureError(f"a lap's loss needs two laps, only {len(widths)} measured")
    if not np.all(np.isfinite(widths)):
        raise MeasureError("a lap width is not a number")
    return -np.diff(widths)


# vbias during a conversion. The tails kick vbias as the pulse enters, and the kick decays
# through the DAC's output resistance over tens of laps, so the fit laps of a short run see a
# shifted vbias that the rest of a conversion does not.

def lap_means(time, value, leading):
    """Mean of a waveform over each lap, from one leading edge to the next (one fewer than edges)."""
    time, value, leading = (np.asarray(each, float) for each in (time, value, leading))
    if len(leading) < 2:
        raise MeasureError("a lap's mean needs two leading edges")
    if leading[0] < time[0] or leading[-1] > time[-1]:
        raise MeasureError("a leading edge lies outside the waveform")
    means = []
    for start, stop in zip(leading[:-1], leading[1:]):
        inside = (time > start) & (time < stop)
        span = np.concatenate(([start], time[inside], [stop]))
        levels = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
        means.append(np.trapezoid(levels, span) / (stop - start))
    return np.array(means)


def log_gain(alphas, levels):
    """d ln(alpha) / d vbias between two codes, from their alpha and their vbias at rest."""
    (alpha_a, alpha_b), (level_a, level_b) = alphas, levels
    if not (alpha_a > 0 and alpha_b > 0) or level_a == level_b:
        raise MeasureError(f"no gain from alpha {alphas} at vbias {levels}")
    return (math.log(alpha_a) - math.log(alpha_b)) / (level_a - level_b)


def at_rest(alpha, gain, shift):
    """alpha measured with vbias shifted by shift from its value at rest, taken back to rest."""
    return alpha * math.exp(-gain * shift)


def vbias_effect(gain, lap_levels, rest):
    """Counts that vbias moves N by over the given laps: each lap loses alpha (1 + gain dv) instead
    of alpha, so the count changes by minus the sum of gain dv."""
    return float(-gain * np.sum(np.asarray(lap_levels, float) - rest))
