"""Unit tests of benches/noise_check.py and tools/noise_report.py on synthetic netlists, waveforms and logs."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import noise_check as check  # noqa: E402
import noise_report as report  # noqa: E402
from tdc_measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS, NS = 1e-12, 1e-9


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class CellTest(unittest.TestCase):
    def setUp(self):
        self.cell = check.read_cell(CASES / "noise_cell.spice")

    def test_devices_and_stages(self):
        self.assertEqual([device.name for device in self.cell.devices], ["XM1", "XM3", "XM5", "XM7", "XM9", "XM11"])
        self.assertEqual([output for output, _ in self.cell.stages], ["mid", "out"])
        self.assertEqual([device.name for device in self.cell.stages[0][1]], ["XM1", "XM3", "XM5"])
        self.assertEqual(self.cell.others, ["C1 mid vss 3f m=1"])
        self.assertEqual(check.signal_nodes(self.cell), ["in", "mid", "out", "tail_a", "tail_b", "vbias"])

    def test_transitions(self):
        self.assertEqual(check.transitions(self.cell), [("lead_mid", "mid", False), ("lead_out", "out", True),
                                                        ("trail_mid", "mid", True), ("trail_out", "out", False)])

    def test_noisy_copy(self):
        coefficients = {device.name: 1e-4 for device in self.cell.devices}
        powers = {device.name: 0.5 for device in self.cell.devices} | {"XM5": 0.0, "XM11": 0.0}
        lines = check.noisy_cell(self.cell, coefficients, powers, "noisy")
        self.assertEqual(lines[0], ".subckt noisy in vbias out vdd vss " + " ".join(
            f"sequence_xm{number}" for number in (1, 3, 5, 7, 9, 11)))
        self.assertIn("XM3 xm3_drain in tail_a vss sg13_lv_nmos w=1.25u l=0.22u ng=1 m=1 as=0.425p ad=0.2375p ps=3.18u pd=1.63u", lines)
        self.assertIn("vsense_xm3 mid xm3_drain 0", lines)
        noise = [line for line in lines if line.startswith("bnoise_")]
        self.assertEqual(len(noise), 6)
        self.assertIn("bnoise_xm3 mid tail_a i=1.000000e-04*pow(i(vsense_xm3)*i(vsense_xm3)+1e-16,0.1250)*v(sequence_xm3)", noise)
        self.assertIn("bnoise_xm5 tail_a vss i=1.000000e-04*v(sequence_xm5)", noise)
        self.assertEqual(lines[-2:], ["C1 mid vss 3f m=1", ".ends noisy"])

    def test_bias_tails(self):
        self.assertEqual([device.name for device in check.bias_tails(self.cell)], ["XM5"])

    def test_refused_netlists(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                check.read_cell(Path(folder) / "missing.spice")
            text = (CASES / "noise_cell.spice").read_text()
            path = write(folder, "other.spice", text.replace("C1 mid vss 3f m=1", "XC1 mid vss other_cell"))
            with self.assertRaises(MeasureError):
                check.read_cell(path)
            path = write(folder, "open.spice", text.replace(".ends", "* no end"))
            with self.assertRaises(MeasureError):
                check.read_cell(path)
            path = write(folder, "diode.spice", text.replace("C1 mid vss 3f m=1", "D1 mid vss dmodel"))
            with self.assertRaises(MeasureError):
                check.read_cell(path)


class LawTest(unittest.TestCase):
    def test_known_values(self):
        law = check.Law(density=4e-24, current=1e-5, power=0.5)
        self.assertAlmostEqual(law.at(1e-5) / 4e-24, 1.0)
        self.assertAlmostEqual(law.at(-4e-5) / 8e-24, 1.0)
        coefficient = law.coefficient(1e-12)
        # the density that c * |Id| ** (power / 2) * x puts out at 4e-5 A, x of density 2 * step
        self.assertAlmostEqual(coefficient ** 2 * (4e-5) ** 0.5 * 2e-12 / 8e-24, 1.0)

    def test_unit_sequence_density(self):
        # The integral of a unit sequence, linear between samples step apart, has variance
        # T * step, which is a one-sided density of 2 * step at low frequency.
        generator = np.random.default_rng(5)
        samples = generator.standard_normal((4000, 1001))
        integrals = (samples[:, 1:] + samples[:, :-1]).sum(axis=1) / 2 * 1.0
        self.assertAlmostEqual(np.var(integrals) / 1000, 1.0, delta=0.07)

    def test_fit(self):
        cell = check.read_cell(CASES / "noise_cell.spice")
        # points 0..3 crossings, 4 and 5 the switching points of the two stages
        currents = np.full((6, 6), 1e-9)
        density = np.full((6, 6), 1e-27)
        currents[4, :3], density[4, :3] = 1e-5, [2e-24, 2e-24, 4e-22]
        currents[5, 3:], density[5, 3:] = 1e-5, [2e-24, 2e-24, 4e-22]
        currents[0, 1], density[0, 1] = 1.6e-4, 2e-24 * 16 ** 0.6
        currents[2, 0], density[2, 0] = -1.6e-4, 2e-24 * 16 ** 0.6
        currents[0, 2], density[0, 2] = 3.2e-4, 4e-22
        currents[1, 3], density[1, 3] = -1.6e-4, 2e-24 * 16 ** 1.4
        currents[3, 5], density[3, 5] = 1.0e-5, 4e-22
        laws = check.fit_laws(cell, currents, density, [4, 5], [0, 1, 2, 3])
        self.assertAlmostEqual(laws["XM1"].power, 0.6)
        self.assertAlmostEqual(laws["XM3"].power, 0.6)
        self.assertEqual(laws["XM5"].power, 0.0)
        self.assertEqual(laws["XM7"].power, 1.0)
        self.assertEqual(laws["XM11"].power, 0.0)
        self.assertAlmostEqual(laws["XM5"].density / 4e-22, 1.0)
        currents[4, 0] = 0.0
        with self.assertRaises(MeasureError):
            check.fit_laws(cell, currents, density, [4, 5], [0, 1, 2, 3])

    def test_white(self):
        setup = check.Setup(Path("."), None, None, 1.2, 1)
        flat = np.full((2, 3, 3), 1e-24)
        self.assertTrue(np.allclose(check.white_density(setup, flat), 1e-24))
        rising = flat.copy()
        rising[1, 2, 0] = 0.5e-24
        with self.assertRaises(MeasureError):
            check.white_density(setup, rising)
        # a device with a hundredth of the noise at its point is not judged
        rising[1, 2] *= 0.01
        check.white_density(setup, rising)


class MeasureTest(unittest.TestCase):
    @staticmethod
    def pulses(rises, falls, edge=40 * PS, step=1 * PS, end=12 * NS):
        time = np.arange(0, end, step)
        value = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
        return time, 1.08 * value

    def test_edges(self):
        rises = [1.2345 * NS, 4.5 * NS]
        falls = [2.2 * NS, 5.51 * NS]
        time, value = self.pulses(rises, falls)
        found = check.pulse_edges(time, value, 0.54, 2)
        self.assertTrue(np.allclose(found[0], rises, atol=0.01 * PS))
        self.assertTrue(np.allclose(found[1], falls, atol=0.01 * PS))
        with self.assertRaises(MeasureError):
            check.pulse_edges(time, value, 0.54, 3)
        time, value = self.pulses(rises, falls, end=5.0 * NS)
        with self.assertRaises(MeasureError):
            check.pulse_edges(time, value, 0.54, 2)

    def test_pooled_sigma(self):
        self.assertAlmostEqual(check.pooled_sigma([[0.0, 5.0], [2.0, 7.0]]), math.sqrt(2))
        generator = np.random.default_rng(3)
        offsets = np.array([0.0, 10.0, -3.0, 1.0])
        samples = offsets + 0.5 * generator.standard_normal((400, 4))
        self.assertAlmostEqual(check.pooled_sigma(samples), 0.5, delta=0.02)
        for bad in ([[1.0, 2.0]], [[1.0, math.nan], [2.0, 3.0]], [1.0, 2.0]):
            with self.assertRaises(MeasureError):
                check.pooled_sigma(bad)

    def test_uniform_variance(self):
        time = np.sort(np.random.default_rng(1).uniform(0, 10 * NS, 20000))
        value = 2e-3 * np.sin(2 * np.pi * 1e9 * time)
        self.assertAlmostEqual(check.uniform_variance(time, value, 0, 1 * PS) / 2e-6, 1.0, delta=0.01)
        with self.assertRaises(MeasureError):
            check.uniform_variance(time[:50], value[:50], 0, 1 * PS)


class LogTest(unittest.TestCase):
    def setUp(self):
        self.setup = check.Setup(Path("."), None, None, 1.2, 1, check.read_cell(CASES / "noise_cell.spice"))

    def test_points(self):
        rows = "\n".join(f"point_row {index} 0.1 0.2 0.3 0.01 0.02 0.8" for index in range(6))
        with tempfile.TemporaryDirectory() as folder:
            points = check.point_levels(self.setup, write(folder, "points.log", "noise\n" + rows + "\n"))
            self.assertEqual(len(points), 6)
            self.assertEqual(points[3]["tail_b"], 0.02)
            self.assertEqual(points[3]["vdd"], 1.2)
            self.assertEqual(points[3]["vss"], 0.0)
            with self.assertRaises(MeasureError):
                check.point_levels(self.setup, write(folder, "short.log", rows.rsplit("\n", 1)[0]))
            with self.assertRaises(MeasureError):
                check.point_levels(self.setup, write(folder, "off.log", rows.replace("0.8\npoint_row 5", "9.0\npoint_row 5")))
            with self.assertRaises(MeasureError):
                check.point_levels(self.setup, write(folder, "garbled.log", rows.replace("0.3", "0.3x", 1)))

    def test_device_noise(self):
        lines = [f"current_row {point} " + " ".join(["1e-05"] * 6) for point in range(2)]
        lines += [f"density_row {point} {device} 2e-12 2e-12 3e-12" for point in range(2) for device in range(6)]
        with tempfile.TemporaryDirectory() as folder:
            currents, density = check.device_noise(self.setup, write(folder, "devices.log", "\n".join(lines)), 2)
            self.assertEqual(currents.shape, (2, 6))
            self.assertAlmostEqual(density[1, 4, 1] / 4e-24, 1.0)
            with self.assertRaises(MeasureError):
                check.device_noise(self.setup, write(folder, "missing.log", "\n".join(lines[:-1])), 2)
            with self.assertRaises(MeasureError):
                check.device_noise(self.setup, write(folder, "twice.log", "\n".join(lines + lines[-1:])), 2)


class ReportTest(unittest.TestCase):
    def estimate(self):
        figures = {"random_error_lsb_estimate": 0.6, "random_error_lsb_to_100ghz": 0.45}
        for edge in ("lead_mid", "lead_out", "trail_mid", "trail_out"):
            figures |= {f"{edge}_sigma_t_ps": 0.1, f"{edge}_sigma_v_mv": 1.0, f"{edge}_rest_mv": 0.6,
                        f"{edge}_slew_v_per_ns": 8.0}
        return figures

    def test_predictions(self):
        found = report.predictions(self.estimate(), 8)
        self.assertAlmostEqual(found["width"], math.sqrt(8 * 4 * 0.01))
        self.assertAlmostEqual(found["lead"], 0.4)
        self.assertAlmostEqual(found["trail"], 0.4)
        self.assertAlmostEqual(found["transit_lead"], math.sqrt(8 * 2) * 0.8 / 8)
        self.assertAlmostEqual(found["width_100ghz"], found["width"] * 0.75)
        with self.assertRaises(MeasureError):
            report.predictions(self.estimate(), 0)
        bad = self.estimate() | {"trail_out_rest_mv": 1.5}
        with self.assertRaises(MeasureError):
            report.predictions(bad, 8)

    def test_read_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "command.log", "note: an estimate\nwidth_sigma_ps = 0.61\nsamples = 72\n")
            self.assertEqual(report.read_figures(path, ["width_sigma_ps", "samples"]), {"width_sigma_ps": 0.61, "samples": 72})
            with self.assertRaises(MeasureError):
                report.read_figures(path, ["width_sigma_ps", "lead_sigma_ps"])
            with self.assertRaises(MeasureError):
                report.read_figures(write(folder, "bad.log", "width_sigma_ps = nan\n"), ["width_sigma_ps"])
            with self.assertRaises(MeasureError):
                report.read_figures(write(folder, "twice.log", "samples = 1\nsamples = 2\n"), ["samples"])
            with self.assertRaises(MeasureError):
                report.read_figures(Path(folder) / "none.log", ["samples"])


if __name__ == "__main__":
    unittest.main()
