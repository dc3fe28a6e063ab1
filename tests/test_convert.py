"""Unit tests of the parts of benches/convert.py that need no simulation."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import convert  # noqa: E402
from tdc_measure import MeasureError  # noqa: E402


class TrimmedCode(unittest.TestCase):
    def test_codes_by_corner(self):
        self.assertEqual(convert.trimmed_code("tt_1p20V_27C"), 19)
        self.assertEqual(convert.trimmed_code("ss_1p08V_0C"), 10)
        self.assertEqual(convert.trimmed_code("ff_1p32V_0C"), 23)
        self.assertEqual(convert.trimmed_code("ff_1p32V_70C"), 23)

    def test_unknown_corner(self):
        with self.assertRaises(MeasureError):
            convert.trimmed_code("")
        with self.assertRaises(MeasureError):
            convert.trimmed_code("tt")


if __name__ == "__main__":
    unittest.main()
