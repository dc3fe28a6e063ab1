"""Unit tests of tools/tdc_measure.py on synthetic waveforms."""

import contextlib
import io
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tdc_measure as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS, NS = 1e-12, 1e-9

# The tests' own trim target, so their known answers do not follow the product's
TARGET = 21.5


def ring_waveform(width, alpha, delay, laps, edge=20 * PS, start=5 * NS, step=1 * PS):
    """Trapezoid pulses at the loop node: lap k (from 1) rises at start + k*delay with width - k*alpha at mid-swing."""
    time = np.arange(0, start + (laps + 1) * delay, step)
    value = np.zeros_like(time)
    for lap in range(1, laps + 1):
        rise = start + lap * delay
        fall = rise + width - lap * alpha
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += 1.2 * (up - down)
    return time, value


class Files(unittest.TestCase):
    def test_reads_columns(self):
        waves = measure.read_wrdata(CASES / "waves_short.txt", ["v(loop)", "v(busy)"])
        self.assertEqual(len(waves["time"]), 6)
        self.assertAlmostEqual(waves["v(loop)"][2], 1.2)
        self.assertAlmostEqual(waves["v(busy)"][4], 1.2)

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "absent.txt", ["v(loop)"])

    def test_missing_column(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "waves_short.txt", ["v(lap)"])

    def test_nan(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "waves_nan.txt", ["v(loop)"])

    def test_cut_row(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "waves_cut.txt", ["v(loop)"])

    def test_repeated_time_keeps_the_later_sample(self):
        waves = measure.read_wrdata(CASES / "waves_repeated_time.txt", ["v(loop)"])
        np.testing.assert_allclose(waves["time"], [0, 1e-9, 1.1e-9, 2e-9])
        self.assertAlmostEqual(waves["v(loop)"][1], 0.1)

    def test_time_backwards(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "waves_backwards.txt", ["v(loop)"])

    def test_print_values(self):
        end = measure.read_print(CASES / "end_counter.txt")
        levels = [end[f"v(q{bit})[last]"] for bit in range(7, -1, -1)]
        self.assertEqual(measure.count_from_bits(levels, 1.2), 90)

    def test_garbled_print(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_print(CASES / "end_garbled.txt")
        with self.assertRaises(measure.MeasureError):
            measure.read_print(CASES / "absent.txt")


class Edges(unittest.TestCase):
    def test_ramp_crossings(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, 1.0, 0.0])
        np.testing.assert_allclose(measure.crossings(time, value, 0.25, True), [0.25])
        np.testing.assert_allclose(measure.crossings(time, value, 0.25, False), [2.75])

    def test_nan_raises(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, True)

    def test_lap_widths(self):
        time, loop = ring_waveform(2 * NS, 21.5 * PS, 3.8 * NS, 9)
        leading, widths = measure.lap_widths(time, loop, 0.6)
        np.testing.assert_allclose(leading, 5 * NS + 3.8 * NS * np.arange(1, 10), atol=0.01 * PS)
        np.testing.assert_allclose(widths, 2 * NS - 21.5 * PS * np.arange(1, 10), atol=0.01 * PS)
        self.assertAlmostEqual(measure.loop_delay(leading) / NS, 3.8, places=6)

    def test_pulse_cut_at_end(self):
        time, loop = ring_waveform(2 * NS, 21.5 * PS, 3.8 * NS, 3)
        keep = time < 5 * NS + 3 * 3.8 * NS + 1 * NS
        leading, widths = measure.lap_widths(time[keep], loop[keep], 0.6)
        self.assertEqual(len(widths), 2)

    def test_no_pulse(self):
        time = np.linspace(0, 10 * NS, 100)
        with self.assertRaises(measure.MeasureError):
            measure.lap_widths(time, np.zeros_like(time), 0.6)

    def test_too_few_laps_for_delay(self):
        with self.assertRaises(measure.MeasureError):
            measure.loop_delay(np.array([1.0, 2.0, 3.0, 4.0]))

    def test_edge_count(self):
        time, loop = ring_waveform(1 * NS, 21.5 * PS, 3.8 * NS, 4)
        self.assertEqual(measure.edge_count(time, loop, 0.6), 4)
        self.assertEqual(measure.edge_count(time, loop, 0.6, after=5 * NS + 2.5 * 3.8 * NS), 2)

    def test_idle_time(self):
        time = np.linspace(0, 100 * NS, 1001)
        busy = np.where((time > 10 * NS) & (time < 50 * NS), 1.2, 0.0)
        self.assertAlmostEqual(measure.idle_time(time, busy, 0.6, after=5 * NS) / NS, 50, delta=0.1)

    def test_busy_never_falls(self):
        time = np.linspace(0, 100 * NS, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.idle_time(time, np.where(time > 10 * NS, 1.2, 0.0), 0.6, after=5 * NS)

    def test_busy_never_rises(self):
        time = np.linspace(0, 100 * NS, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.idle_time(time, np.zeros_like(time), 0.6, after=5 * NS)

    def test_empty_window(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(measure.MeasureError):
            measure.window(time, time, 2.0, 3.0)


class Counter(unittest.TestCase):
    def test_bit_order(self):
        self.assertEqual(measure.count_from_bits([0, 0, 0, 0, 0, 1.2, 0, 1.2], 1.2), 5)
        self.assertEqual(measure.count_from_bits([1.2, 0, 1.2, 0, 0, 0, 0, 0], 1.2), 160)

    def test_undefined_level(self):
        with self.assertRaises(measure.MeasureError):
            measure.count_from_bits([0, 0, 0, 0, 0, 1.2, 0.6, 1.2], 1.2)

    def test_nan_or_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.count_from_bits([0, 0, 0, 0, 0, 1.2, math.nan, 1.2], 1.2)
        with self.assertRaises(measure.MeasureError):
            measure.count_from_bits([0, 1.2, 1.2], 1.2)


class Model(unittest.TestCase):
    def laps(self, width, alpha, entry):
        return width - entry - alpha * np.arange(1, 10)

    def test_fit_uses_laps_3_to_8(self):
        widths = self.laps(2 * NS, 21.5 * PS, 0)
        widths[1] += 100 * PS
        widths[8] -= 100 * PS
        self.assertAlmostEqual(measure.lap_slope(widths)[0] / PS, 21.5, places=6)

    def test_too_few_laps(self):
        with self.assertRaises(measure.MeasureError):
            measure.lap_slope(np.array([1.9e-9, 1.88e-9, 1.86e-9, 1.84e-9]))

    def test_offset(self):
        alpha = 21.5 * PS
        self.assertAlmostEqual(measure.offset(alpha, 0.2 * NS, 5) / PS, 81.75, places=6)
        with self.assertRaises(measure.MeasureError):
            measure.offset(alpha, 0.2 * NS, -1)

    def test_line_error(self):
        self.assertAlmostEqual(measure.line_error(90, 45, 9), 0)
        self.assertAlmostEqual(measure.line_error(90, 45, 7), 2)
        self.assertAlmostEqual(measure.line_error(90, 46, 7), 3.8)
        self.assertAlmostEqual(measure.line_error(46, 90, 7), 118.2)

    def test_lsb(self):
        self.assertAlmostEqual(measure.lsb_ps(90, 45), 1000 / 45)
        with self.assertRaises(measure.MeasureError):
            measure.lsb_ps(45, 90)


class TrimmedCode(unittest.TestCase):
    def test_codes_by_supply(self):
        self.assertEqual(measure.trimmed_code(1.2), 18)
        self.assertEqual(measure.trimmed_code(1.08), 15)
        self.assertEqual(measure.trimmed_code(1.32), 10)

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trimmed_code(1.2, CASES / "trimmed_code_garbled.spice")


class Trim(unittest.TestCase):
    @staticmethod
    def table(codes=32, top=45.0, bottom=15.0):
        return [top + (bottom - top) * code / (codes - 1) for code in range(codes)]

    def search(self, alphas):
        calls = []
        code, known = measure.search_code(lambda code: calls.append(code) or alphas[code], target=TARGET)
        self.assertLessEqual(len(calls), 7)
        self.assertEqual(len(calls), len(set(calls)))
        return code

    def test_nearest_from_either_side(self):
        def steps(above, below):
            return [above + 0.5 * (19 - code) if code <= 19 else below - 0.5 * (code - 20) for code in range(32)]

        self.assertEqual(self.search(steps(22.2, 21.0)), 20)
        self.assertEqual(self.search(steps(21.8, 21.0)), 19)
        self.assertEqual(self.search(steps(21.9, 21.2)), 20)
        self.assertEqual(self.search(steps(21.7, 20.8)), 19)

    def test_matches_exhaustive(self):
        for top, bottom in ((45, 15), (30, 20), (60, 18), (23, 19)):
            alphas = self.table(top=top, bottom=bottom)
            best = min(range(32), key=lambda code: abs(alphas[code] - 21.5))
            self.assertEqual(self.search(alphas), best)

    def test_few_runs_on_the_ring_curve(self):
        # alpha from 83 ps at code 0 to 1 ps at code 31, as the ring gives at tt
        for scale in (0.6, 1.0, 1.6):
            alphas = [scale * 83 * math.exp(-0.143 * code) for code in range(32)]
            calls = []
            code, _ = measure.search_code(lambda code: calls.append(code) or alphas[code], target=TARGET)
            self.assertEqual(code, min(range(32), key=lambda each: abs(alphas[each] - 21.5)))
            self.assertLessEqual(len(calls), 4)

    def test_any_start(self):
        alphas = [83 * math.exp(-0.143 * code) for code in range(32)]
        best = min(range(32), key=lambda each: abs(alphas[each] - 21.5))
        for start in (0, 9, 19, 31):
            code, _ = measure.search_code(lambda code: alphas[code], target=TARGET, start=start)
            self.assertEqual(code, best)

    def test_widening_codes(self):
        # At the high codes the ring widens the pulse (alpha below zero), as the element's
        # schematic without wire does at the slow corners; the search must still find the code.
        alphas = [60 - 5 * code for code in range(32)]
        best = min(range(32), key=lambda each: abs(alphas[each] - 21.5))
        for start in (0, 12, 19, 31):
            code, known = measure.search_code(lambda code: alphas[code], target=TARGET, start=start)
            self.assertEqual(code, best)
            self.assertLessEqual(len(known), 6)

    def test_never_shrinking_ends_at_code_0(self):
        self.assertEqual(self.search([-1.0 - code for code in range(32)]), 0)

    def test_rising_alpha_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.search_code(lambda code: 10 + code)

    def test_out_of_reach(self):
        self.assertEqual(self.search(self.table(top=40, bottom=25)), 31)
        self.assertEqual(self.search(self.table(top=20, bottom=10)), 0)

    def test_nan_alpha(self):
        with self.assertRaises(measure.MeasureError):
            measure.search_code(lambda code: math.nan)

    def test_rejection(self):
        self.assertEqual(measure.rejection(90, 21.5, 5), "")
        self.assertEqual(measure.rejection(83, 17.6, 5), "")
        self.assertEqual(measure.rejection(97, 24.2, 5), "")
        self.assertIn("N(2 ns) 82", measure.rejection(82, 21.5, 5))
        self.assertIn("N(2 ns) 98", measure.rejection(98, 21.5, 5))
        self.assertIn("alpha 17.50", measure.rejection(90, 17.5, 5))
        self.assertIn("alpha 24.30", measure.rejection(90, 24.3, 5))
        self.assertIn("first lap", measure.rejection(90, 21.5, 0))


class Report(unittest.TestCase):
    def test_lines(self):
        self.assertEqual(measure.figure_lines({"n_2ns": 90, "lsb_ps": 22.2222222}), ["n_2ns = 90", "lsb_ps = 22.222"])

    def test_bad_figure(self):
        with self.assertRaises(measure.MeasureError):
            measure.figure_lines({"lsb_ps": math.nan})
        with self.assertRaises(measure.MeasureError):
            measure.figure_lines({"lsb_ps": "22"})



class Bench(unittest.TestCase):
    def test_measure_error_exits_1(self):
        def main():
            raise measure.MeasureError("no such waveform file")
        with self.assertRaises(SystemExit) as stop, contextlib.redirect_stderr(io.StringIO()) as said:
            measure.run_bench("convert", main)
        self.assertEqual(stop.exception.code, 1)
        self.assertIn("convert failed: no such waveform file", said.getvalue())

    def test_passes_through(self):
        measure.run_bench("convert", lambda: None)


if __name__ == "__main__":
    unittest.main()


class TrimSteps(unittest.TestCase):
    def test_known_steps(self):
        # N from 60 to 122 in steps of 2: the largest judged step is 74 to 76 (2/74)
        alpha = [2000 / count for count in range(60, 124, 2)]
        largest, near = measure.trim_steps(alpha, target=TARGET)
        self.assertAlmostEqual(largest, 2 / 74 * 100)
        # 21.5 ps is N = 93.02, between N = 92 and 94
        self.assertAlmostEqual(near, 2 / 92 * 100)

    def test_largest_step_in_either_order(self):
        alpha = [2000 / count for count in (80, 90, 92, 100, 101)]
        forward, _ = measure.trim_steps(alpha, target=TARGET)
        backward, _ = measure.trim_steps(alpha[::-1], target=TARGET)
        self.assertAlmostEqual(forward, 10 / 80 * 100)
        self.assertAlmostEqual(backward, forward)

    def test_steps_outside_the_window_are_not_judged(self):
        # 20 to 60 is far outside; 60 to 76 reaches into the window and counts
        largest, _ = measure.trim_steps([2000 / count for count in (20, 60, 76, 78)], target=TARGET)
        self.assertAlmostEqual(largest, 16 / 60 * 100)
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps([2000 / count for count in (20, 30, 40)], target=TARGET)

    def test_target_not_bracketed(self):
        _, near = measure.trim_steps([2000 / count for count in (100, 104, 108)], target=TARGET)
        self.assertIsNone(near)

    def test_stretching_codes(self):
        # codes past the one that stops shrinking are outside the window and not judged
        largest, near = measure.trim_steps([2000 / 90, 2000 / 100, 2000 / 400, 0.0, -3.0], target=TARGET)
        self.assertAlmostEqual(largest, 300.0)
        self.assertAlmostEqual(near, 10 / 90 * 100)
        largest, _ = measure.trim_steps([2000 / 90, 2000 / 100, -1.0], target=TARGET)
        self.assertEqual(largest, math.inf)

    def test_bad_alpha(self):
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps([25.0, math.nan, 20.0], target=TARGET)

    def test_alpha_slope(self):
        # alpha = 100.7 ps - 100 ps/V * vbias; nearest 21.5 ps is 21.7 ps at 0.79 V
        bias = 0.70 + 0.01 * np.arange(15)
        alpha = 100.7 - 100 * bias
        slope, log_slope, code = measure.alpha_slope(alpha, bias, target=TARGET)
        self.assertEqual(code, 9)
        self.assertAlmostEqual(slope, -100)
        self.assertAlmostEqual(log_slope, -100 / 21.7)
        with self.assertRaises(measure.MeasureError):
            measure.alpha_slope([22.0, 21.0, 20.0], [0.8, 0.8, 0.8], target=TARGET)

    def test_code_table(self):
        rows = [(code, 30.0 - code, 0.7) for code in (1, 0, 2)]
        self.assertEqual(measure.code_table(rows, codes=3)[2], (28.0, 0.7))
        with self.assertRaises(measure.MeasureError):
            measure.code_table(rows[:2], codes=3)
        with self.assertRaises(measure.MeasureError):
            measure.code_table(rows + [(1, 29.0, 0.7)], codes=3)

    def test_subset_known_step(self):
        # codes 0 and 31 with the walk 10 to 16: N 70 | 80 90 95 110 120 | 130
        codes = [0, 10, 11, 12, 13, 14, 15, 16, 31]
        alpha = [2000 / count for count in (20, 70, 80, 90, 95, 110, 120, 130, 1000)]
        largest, near = measure.trim_steps(alpha, codes, target=TARGET)
        self.assertAlmostEqual(largest, 15 / 95 * 100)
        # 21.5 ps is N = 93.02, between codes 12 and 13
        self.assertAlmostEqual(near, 5 / 90 * 100)

    def test_subset_edge_not_bracketed(self):
        # the walk stopped at code 13, whose N of 120 is still inside the window
        codes = [0, 10, 11, 12, 13, 31]
        alpha = [2000 / count for count in (20, 70, 80, 100, 120, 1000)]
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps(alpha, codes, target=TARGET)
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps(alpha[1:], codes[1:], target=TARGET)
        # a window code at the end of the range needs only its inner neighbour
        largest, _ = measure.trim_steps([2000 / count for count in (20, 70, 80, 100)], [0, 1, 2, 3], target=TARGET)
        self.assertAlmostEqual(largest, 25.0)

    def test_subset_unequal_steps_in_either_order(self):
        # the largest step at the high edge of the window, then at the low edge
        codes = [0, 5, 6, 7, 8, 9, 10, 31]
        for counts, expected in (((70, 80, 92, 100, 101, 126), 25 / 101), ((70, 85, 95, 100, 110, 126), 15 / 70)):
            falling = [2000 / count for count in (20, *counts, 1000)]
            rising = [2000 / count for count in (1000, *counts[::-1], 20)]
            forward, _ = measure.trim_steps(falling, codes, target=TARGET)
            backward, _ = measure.trim_steps(rising, codes, target=TARGET)
            self.assertAlmostEqual(forward, expected * 100)
            self.assertAlmostEqual(backward, forward)

    def test_subset_stretching_code(self):
        codes = [0, 15, 16, 17, 18, 31]
        largest, near = measure.trim_steps([80.0, 2000 / 70, 2000 / 90, 2000 / 100, -2.0, -16.0], codes, target=TARGET)
        self.assertEqual(largest, math.inf)
        self.assertAlmostEqual(near, 10 / 90 * 100)

    def test_subset_codes_given_twice(self):
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps([25.0, 22.0, 20.0], [0, 1, 1], target=TARGET)
        with self.assertRaises(measure.MeasureError):
            measure.trim_steps([25.0, 22.0, 20.0], [0, 1], target=TARGET)

    def test_subset_alpha_slope(self):
        codes = [0, 14, 15, 16, 17, 31]
        alpha = [84.0, 25.0, 23.0, 21.0, 19.0, 1.5]
        bias = [0.67, 0.80, 0.81, 0.82, 0.83, 0.88]
        slope, log_slope, code = measure.alpha_slope(alpha, bias, codes, target=TARGET)
        self.assertEqual(code, 16)
        self.assertAlmostEqual(slope, -4.0 / 0.02)
        self.assertAlmostEqual(log_slope, -200 / 21.0)
        with self.assertRaises(measure.MeasureError):
            measure.alpha_slope(alpha[:4] + alpha[5:], bias[:4] + bias[5:], codes[:4] + codes[5:], target=TARGET)

    def test_code_table_subset(self):
        rows = [(code, 84.0 - 3 * code, 0.7 + 0.01 * code, 4.0) for code in (0, 31, 16, 15, 17, 14)]
        table = measure.code_table(rows)
        self.assertEqual(sorted(table), [0, 14, 15, 16, 17, 31])
        self.assertEqual(table[17], (33.0, 0.87, 4.0))
        # end codes missing, a gap in the walk, no walk at all
        for codes in ((31, 14, 15), (0, 14, 15), (0, 31, 14, 16), (0, 31)):
            with self.assertRaises(measure.MeasureError):
                measure.code_table([(code, 20.0, 0.8, 4.0) for code in codes])
        # garbled, out of range and repeated codes
        for bad in (15.5, 32, -1, 16):
            with self.assertRaises(measure.MeasureError):
                measure.code_table(rows + [(bad, 20.0, 0.8, 4.0)])

    def test_read_rows(self):
        rows = measure.read_rows(CASES / "trim_rows.log", "trim_row", 4)
        self.assertEqual(rows[1], (1.0, 80.5, 0.68, 4.1))
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(CASES / "trim_rows.log", "trim_row", 3)
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(CASES / "trim_rows_garbled.log", "trim_row", 4)
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(CASES / "waves_short.txt", "trim_row", 4)
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(CASES / "no_such_file.log", "trim_row", 4)
