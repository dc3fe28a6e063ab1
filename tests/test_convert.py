"""Unit tests of the parts of benches/convert.py that need no simulation."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import convert  # noqa: E402


class StartCode(unittest.TestCase):
    def test_codes_by_supply(self):
        self.assertEqual(convert.start_code(1.2), 19)
        self.assertEqual(convert.start_code(1.08), 12)
        self.assertEqual(convert.start_code(1.32), 21)


if __name__ == "__main__":
    unittest.main()
