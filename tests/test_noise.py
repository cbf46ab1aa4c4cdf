import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402


class FirstStepGain(unittest.TestCase):
    def test_known_value(self):
        # 100 fF units: Cj = 1.73 pF, (1.73 pF x (1 + 110/800) - 0.8 pF) / 0.1 pF
        self.assertAlmostEqual(noise.gain_k(100e-15), (1.73 * (1 + 0.110 / 0.8) - 0.8) / 0.1, places=9)

    def test_grows_with_smaller_units(self):
        self.assertGreater(noise.gain_k(90e-15), noise.gain_k(110e-15))


class Values(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        return Path(handle.name)

    def test_reads(self):
        path = self.write("\nphase1 1e-4\nfreeze 2e-4\n")
        self.assertEqual(noise.values(path, ["phase1", "freeze"]), {"phase1": 1e-4, "freeze": 2e-4})

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            noise.values(self.write("phase1 1e-4\n"), ["phase1", "freeze"])

    def test_empty_value_fails(self):
        with self.assertRaises(MeasureError):
            noise.values(self.write("phase1\nfreeze 2e-4\n"), ["phase1", "freeze"])

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            noise.values(self.write("phase1 abc\nfreeze 2e-4\n"), ["phase1", "freeze"])

    def test_zero_fails(self):
        with self.assertRaises(MeasureError):
            noise.values(self.write("phase1 0\nfreeze 2e-4\n"), ["phase1", "freeze"])


if __name__ == "__main__":
    unittest.main()
