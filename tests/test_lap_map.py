"""Unit tests of tools/lap_map.py on ideal rings with known counts."""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import lap_map  # noqa: E402
from tdc_measure import MeasureError  # noqa: E402

PS = 1e-12


def ideal_laps(first, alpha, laps):
    """Widths of an ideal ring that loses alpha a lap, lap 1 first."""
    return first - alpha * np.arange(laps)


# A ring whose loss grows near the end: alpha(W) = ALPHA + EXCESS exp(-(W - END_WIDTH) / W0)
ALPHA, EXCESS, END_WIDTH, W0 = 22 * PS, 9 * PS, 410 * PS, 50 * PS


def law(width):
    return ALPHA + EXCESS * np.exp(-(width - END_WIDTH) / W0)


def law_laps(first, threshold, laps=None):
    """Widths of that ring, lap 1 first, each lap losing alpha at its mean width, while wider
    than the threshold (or for the given number of laps)."""
    widths = [first]
    while laps is None or len(widths) < laps:
        now = widths[-1]

        def left(following):
            return now - following - law((now + following) / 2)

        # The following width is the widest W' with W' = W - alpha((W + W') / 2): found on a
        # grid and then by bisection. With none, the pulse vanishes on this lap.
        grid = np.linspace(0, now, 4001)
        above = np.flatnonzero(left(grid) >= 0)
        if not len(above):
            break
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if left(middle) >= 0 else (low, middle)
        if low <= threshold and laps is None:
            break
        widths.append(low)
    return np.array(widths)


class Entry(unittest.TestCase):
    def test_widening(self):
        self.assertAlmostEqual(lap_map.entry_widening(2e-9, [2.25e-9, 2.23e-9]), 0.25e-9)

    def test_departure_on_a_line_is_zero(self):
        entries = {"2ns": 250 * PS, "1ns": 200 * PS, "0p2ns": 160 * PS}
        self.assertAlmostEqual(lap_map.entry_departure(entries) / PS, 0.0, places=9)

    def test_departure_sign(self):
        # 15 ps below the line through 1 and 2 ns, as a drooping supply gives
        entries = {"2ns": 250 * PS, "1ns": 200 * PS, "0p2ns": 145 * PS}
        self.assertAlmostEqual(lap_map.entry_departure(entries) / PS, -15.0, places=9)
        entries["0p2ns"] = 175 * PS
        self.assertAlmostEqual(lap_map.entry_departure(entries) / PS, 15.0, places=9)

    def test_departure_needs_three_widths(self):
        with self.assertRaises(MeasureError):
            lap_map.entry_departure({"2ns": 250 * PS, "1ns": 200 * PS})

    def test_no_lap(self):
        with self.assertRaises(MeasureError):
            lap_map.entry_widening(2e-9, [])


class Shrink(unittest.TestCase):
    def test_point_from_settled_laps(self):
        # Laps 1 and 2 widen as the supply settles; laps 3 to 8 lose 21.5 ps each.
        widths = [2300 * PS, 2250 * PS, *(2200 * PS - 21.5 * PS * np.arange(6)), 2000 * PS]
        width, alpha = lap_map.shrink_points(widths)
        self.assertAlmostEqual(alpha / PS, 21.5, places=6)
        self.assertAlmostEqual(width / PS, 2146.25, places=6)

    def test_growing_pulse_fails(self):
        with self.assertRaises(MeasureError):
            lap_map.shrink_points(ideal_laps(1e-9, -5 * PS, 6))

    def test_too_few_laps(self):
        with self.assertRaises(MeasureError):
            lap_map.shrink_points(ideal_laps(1e-9, 20 * PS, 3))


class Losses(unittest.TestCase):
    def test_each_lap(self):
        # A pulse that widens on lap 1 to 2 and then loses 21.5 ps a lap
        losses = lap_map.lap_losses([2250 * PS, 2260 * PS, 2238.5 * PS, 2217 * PS])
        self.assertEqual(len(losses), 3)
        self.assertAlmostEqual(losses[0] / PS, -10.0, places=6)
        self.assertAlmostEqual(losses[1] / PS, 21.5, places=6)
        self.assertAlmostEqual(losses[2] / PS, 21.5, places=6)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            lap_map.lap_losses([2e-9])
        with self.assertRaises(MeasureError):
            lap_map.lap_losses([2e-9, float("nan"), 1.9e-9])


class Laps(unittest.TestCase):
    def test_constant_alpha(self):
        points = [(1e-9, 20 * PS), (2e-9, 20 * PS)]
        self.assertAlmostEqual(lap_map.laps_between(2e-9, 0.4e-9, points), 80.0, places=6)

    def test_flat_beyond_the_points(self):
        # Below the narrowest point alpha stays at its value there.
        points = [(1e-9, 25 * PS), (2e-9, 20 * PS)]
        self.assertAlmostEqual(lap_map.laps_between(1e-9, 0.5e-9, points), 20.0, places=6)

    def test_linear_alpha(self):
        # alpha = a + b W gives ln(alpha(wide) / alpha(narrow)) / b laps
        points = [(1e-9, 25 * PS), (2e-9, 20 * PS)]
        slope = -5 * PS / 1e-9
        expected = math.log(20 / 25) / slope
        self.assertAlmostEqual(lap_map.laps_between(2e-9, 1e-9, points), expected, places=4)

    def test_order_of_points_does_not_matter(self):
        points = [(2e-9, 20 * PS), (1e-9, 25 * PS)]
        self.assertAlmostEqual(lap_map.laps_between(2e-9, 1e-9, points),
                               lap_map.laps_between(2e-9, 1e-9, points[::-1]), places=9)

    def test_constant_alpha_with_an_end(self):
        # dW / (a + E exp(-(W - W1) / w0)) integrates to (w0 / a) ln(a exp((W - W1) / w0) + E)
        points = [(1e-9, ALPHA), (2e-9, ALPHA)]
        end = lap_map.End(END_WIDTH, EXCESS, W0)

        def primitive(width):
            return W0 / ALPHA * math.log(ALPHA * math.exp((width - END_WIDTH) / W0) + EXCESS)

        self.assertAlmostEqual(lap_map.laps_between(2e-9, 0.3e-9, points, end),
                               primitive(2e-9) - primitive(0.3e-9), places=3)

    def test_bad_input(self):
        good = [(1e-9, 20 * PS), (2e-9, 20 * PS)]
        with self.assertRaises(MeasureError):
            lap_map.laps_between(1e-9, 2e-9, good)
        with self.assertRaises(MeasureError):
            lap_map.laps_between(2e-9, 1e-9, [(1e-9, 20 * PS)])
        with self.assertRaises(MeasureError):
            lap_map.laps_between(2e-9, 1e-9, [(1e-9, 20 * PS), (2e-9, -1 * PS)])
        with self.assertRaises(MeasureError):
            lap_map.laps_between(2e-9, 1e-9, [(1e-9, 20 * PS), (1e-9, 21 * PS)])


class End(unittest.TestCase):
    def test_law_recovered(self):
        points = [(2.1e-9, ALPHA), (1.1e-9, ALPHA)]
        end = lap_map.end_excess(law_laps(0.43e-9, 0, 4), points)
        self.assertAlmostEqual(end.w0 / PS, W0 / PS, places=6)
        self.assertAlmostEqual(end.excess / PS, law(end.width) / PS - ALPHA / PS, places=6)

    def test_flat_ring_has_no_fit(self):
        # A ring whose short pulse shrinks no faster than the wide ones gives no end to fit.
        with self.assertRaises(MeasureError):
            lap_map.end_excess(ideal_laps(0.36e-9, 20 * PS, 6), [(2e-9, 20 * PS), (1e-9, 20 * PS)])

    def test_excess_that_shrinks_as_the_pulse_narrows(self):
        widths = [400 * PS, 360 * PS, 325 * PS, 295 * PS]
        with self.assertRaises(MeasureError):
            lap_map.end_excess(widths, [(2e-9, 20 * PS), (1e-9, 20 * PS)])

    def test_too_few_laps(self):
        with self.assertRaises(MeasureError):
            lap_map.end_excess([400 * PS, 350 * PS], [(2e-9, 20 * PS), (1e-9, 20 * PS)])


class Count(unittest.TestCase):
    threshold = 150 * PS
    points = [(2.1e-9, ALPHA), (1.1e-9, ALPHA)]

    def model(self, first, end=None):
        life = law_laps(0.43e-9, self.threshold)
        end = end or lap_map.end_excess(life, self.points)
        return lap_map.predicted_laps(law_laps(first, 0, 8), life, len(life), self.points, end)

    def test_ring_with_an_end(self):
        for first in (2.25e-9, 1.2e-9, 1.7e-9):
            count = len(law_laps(first, self.threshold))
            self.assertLessEqual(abs(self.model(first) - count), 1.0, f"first lap {first / PS:.0f} ps")

    def test_flat_end_counts_too_many(self):
        # alpha flat down to the splice misses the faster shrink above it.
        count = len(law_laps(2.25e-9, self.threshold))
        flat = self.model(2.25e-9, lap_map.End(END_WIDTH, 0.0, W0))
        self.assertGreater(flat - count, 1.5)

    def test_twice_alpha_is_caught(self):
        # A model that took twice the shrink would count about half the laps.
        alpha = 21.5 * PS
        widths, short = ideal_laps(2.25e-9, alpha, 5), ideal_laps(0.36e-9, alpha, 9)
        flat = lap_map.End(0.36e-9, 0.0, W0)
        right = lap_map.predicted_laps(widths, short, 10, [(2e-9, alpha), (1e-9, alpha)], flat)
        wrong = lap_map.predicted_laps(widths, short, 10, [(2e-9, 2 * alpha), (1e-9, 2 * alpha)], flat)
        self.assertGreater(right - wrong, 35)

    def test_short_pulse_too_short(self):
        with self.assertRaises(MeasureError):
            lap_map.predicted_laps(ideal_laps(2e-9, 20 * PS, 5), ideal_laps(0.3e-9, 20 * PS, 2), 2,
                                   [(2e-9, 20 * PS), (1e-9, 20 * PS)], lap_map.End(0.3e-9, 0.0, W0))


class Vbias(unittest.TestCase):
    def test_lap_means_of_a_ramp(self):
        time = np.linspace(0, 10e-9, 1001)
        means = lap_map.lap_means(time, time * 1e6, [1e-9, 3e-9, 7e-9])
        np.testing.assert_allclose(means, [2e-3, 5e-3], rtol=1e-6)

    def test_lap_means_needs_two_edges(self):
        with self.assertRaises(MeasureError):
            lap_map.lap_means([0, 1], [0, 1], [0.5])

    def test_gain_of_an_exponential(self):
        # alpha = 20 ps exp(-15 / V (v - 0.5 V))
        alphas = [20 * math.exp(-15 * 0.01), 20 * math.exp(-15 * 0.03)]
        self.assertAlmostEqual(lap_map.log_gain(alphas, [0.51, 0.53]), -15, places=9)

    def test_gain_needs_two_levels(self):
        with self.assertRaises(MeasureError):
            lap_map.log_gain([20, 21], [0.5, 0.5])

    def test_at_rest_undoes_a_shift(self):
        shifted = 20 * math.exp(-15 * 300e-6)
        self.assertAlmostEqual(lap_map.at_rest(shifted, -15, 300e-6), 20, places=12)

    def test_effect_in_counts(self):
        # Ten laps 400 uV high at -15 / V each lose 0.6% less, so N rises by 0.06 counts.
        self.assertAlmostEqual(lap_map.vbias_effect(-15, [0.5004] * 10, 0.5), 0.06, places=9)


if __name__ == "__main__":
    unittest.main()
