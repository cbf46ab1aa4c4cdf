import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import supply_post  # noqa: E402

EVENTS = "step 6.5e-6 6.6e-6\nstep 14.5e-6 14.6e-6\nripple 21e-6 31e-6 200e3 10e-3\n"


def supply(t):
    vdd = 1.8 + (0.05 if 6.5e-6 < t <= 14.5e-6 else 0.0)
    if 21e-6 < t < 31e-6:
        vdd += 0.01 * math.sin(2 * math.pi * 200e3 * (t - 21e-6))
    return vdd


def samples(shift):
    """Samples at 3 + 2k us whose out - vdd/2 is shift(t) at the output."""
    rows = []
    for k in range(15):
        t = 3e-6 + 2e-6 * k
        rows.append((t, supply(t), supply(t) / 2 + 0.002 + shift(t)))
    return rows


def text(rows, events=EVENTS):
    return events + "".join(f"sample {t:.6e} {vdd:.9f} {out:.9f}\n" for t, vdd, out in rows)


class SupplyShift(unittest.TestCase):
    def test_known_shift(self):
        # -64 uV at the output in the first sample after the up step, nothing elsewhere
        rows = samples(lambda t: -64e-6 if abs(t - 9e-6) < 1e-9 else 0.0)
        shifts = measure.supply_shift(rows, 6.5e-6, 6.6e-6, 14.5e-6)
        self.assertEqual(len(shifts), 3)
        self.assertAlmostEqual(shifts[0], -1e-6, places=12)

    def test_own_sample_left_out(self):
        rows = samples(lambda t: 0.5 if abs(t - 7e-6) < 1e-9 else 0.0)
        self.assertAlmostEqual(measure.largest(measure.supply_shift(rows, 6.5e-6, 6.6e-6, 14.5e-6)), 0.0, places=12)

    def test_no_sample_before_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_shift(samples(lambda t: 0.0), 1e-6, 1.1e-6, 5e-6)

    def test_largest_keeps_sign_in_both_orders(self):
        self.assertEqual(measure.largest([-3.0, 2.0]), -3.0)
        self.assertEqual(measure.largest([2.0, -3.0]), -3.0)
        self.assertEqual(measure.largest([3.0, -2.0]), 3.0)


class SupplyPost(unittest.TestCase):
    def figures(self, content):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "supply.dat")
            path.write_text(content)
            rows = measure.read_tagged(path, {"step": 2, "ripple": 4, "sample": 3})
        return supply_post.figures(rows)

    def test_known_figures(self):
        # 6.4 mV at the output after the up step (0.1 mV at the input), -3.2 mV after the down step,
        # and 0.64 mV under the ripple (10 uV at the input, 60 dB under 10 mV)
        def shift(t):
            if 8e-6 < t < 14e-6:
                return 6.4e-3
            if 16e-6 < t < 22e-6:
                return 3.2e-3
            if t > 22e-6:
                return 3.2e-3 - 6.4e-4
            return 0.0
        figures = self.figures(text(samples(shift)))
        self.assertAlmostEqual(figures["shift_mv"], 0.1, places=9)
        self.assertAlmostEqual(figures["psrr_200k_db"], 60.0, places=3)

    def test_worst_step_in_both_orders(self):
        # the down step's shift is measured against the sample before it, so -9.6 mV there is
        # a shift of -0.15 mV at the input whether or not the up step left one
        for first in (6.4e-3, 0.0):
            def shift(t, first=first):
                if 8e-6 < t < 14e-6:
                    return first
                if t > 16e-6:
                    return first - 9.6e-3
                return 0.0
            self.assertAlmostEqual(self.figures(text(samples(shift)))["shift_mv"], -0.15, places=9)
        def shift(t):
            return -9.6e-3 if 8e-6 < t < 14e-6 else 0.0
        self.assertAlmostEqual(self.figures(text(samples(shift)))["shift_mv"], -0.15, places=9)

    def test_ripple_missing_from_the_supply_fails(self):
        rows = [(t, 1.8 if t > 21e-6 else vdd, out) for t, vdd, out in samples(lambda t: 1e-4)]
        with self.assertRaises(measure.MeasureError):
            self.figures(text(rows))

    def test_garbled_row_fails(self):
        rows = text(samples(lambda t: 1e-4 if t > 22e-6 else 0.0)).replace("sample 9", "sample x9", 1)
        with self.assertRaises(measure.MeasureError):
            self.figures(rows)

    def test_missing_events_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(text(samples(lambda t: 1e-4), events="step 6.5e-6 6.6e-6\n"))

    def test_missing_file_fails(self):
        old = os.environ.get("SIGNOFF_DIR")
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            try:
                with self.assertRaises(measure.MeasureError):
                    supply_post.main()
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old


if __name__ == "__main__":
    unittest.main()
