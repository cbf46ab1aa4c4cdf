import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_post  # noqa: E402
import measure  # noqa: E402


def single_pole(gain, pole, second=None, points=400):
    freq = [10 ** (3 + 7 * k / points) for k in range(points + 1)]
    loop = []
    for f in freq:
        value = gain / (1 + 1j * f / pole)
        if second:
            value /= 1 + 1j * f / second
        loop.append(value)
    return freq, loop


class Transfer(unittest.TestCase):
    def test_known_gain_error(self):
        vin = [-0.006, -0.004, -0.002, 0.0, 0.002, 0.004, 0.006]
        vout = [0.9 + 63.36 * x for x in vin]
        figures = measure.transfer(vin, vout, 3)
        self.assertAlmostEqual(figures["gain_error_pct"], -1.0, places=6)
        self.assertAlmostEqual(figures["worst_error_pct"], 0.64 * 0.006 / 0.384 * 100, places=6)

    def test_sign_of_gain_matters(self):
        vin = [-0.006, 0.0, 0.006]
        vout = [0.9 - 64 * x for x in vin]
        self.assertAlmostEqual(measure.transfer(vin, vout, 1)["gain_error_pct"], -200.0, places=6)

    def test_offset_does_not_enter(self):
        vin = [-0.006, 0.0, 0.006]
        vout = [0.95 + 64 * x for x in vin]
        figures = measure.transfer(vin, vout, 1)
        self.assertAlmostEqual(figures["worst_error_pct"], 0.0, places=9)

    def test_worst_in_both_orders(self):
        vin = [-0.006, 0.0, 0.006]
        low = [0.9 + 64 * -0.006 - 0.002, 0.9, 0.9 + 64 * 0.006 + 0.001]
        high = [0.9 + 64 * -0.006 - 0.001, 0.9, 0.9 + 64 * 0.006 + 0.002]
        for vout in (low, high):
            self.assertAlmostEqual(measure.transfer(vin, vout, 1)["worst_error_pct"], 0.002 / 0.384 * 100, places=9)

    def test_flat_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.transfer([0.0, 0.0, 0.0], [0.9, 0.9, 0.9], 1)


class Rows(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_rows(self):
        path = self.write("\nsample 5 0.5 0.506 0.5\nsample 6 0.5 0.5 0.9\n")
        self.assertEqual(measure.read_rows(path, "sample", 4)[1], [6.0, 0.5, 0.5, 0.9])

    def test_garbled_row_fails(self):
        path = self.write("sample 5 0.5 0.506\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(path, "sample", 4)

    def test_not_a_number_fails(self):
        path = self.write("sample 5 0.5 nan 0.1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(path, "sample", 4)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_rows("/nonexistent/transfer.dat", "sample", 4)

    def test_empty_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(self.write("\n"), "sample", 4)


class Loop(unittest.TestCase):
    def test_single_pole_margin(self):
        freq, loop = single_pole(1000.0, 1e4)
        crossing, pm = measure.margin(freq, loop)
        self.assertAlmostEqual(crossing / 1e7, 1.0, places=2)
        self.assertAlmostEqual(pm, 90.06, places=1)

    def test_two_pole_margin(self):
        freq, loop = single_pole(1000.0, 1e4, second=1e7)
        crossing, pm = measure.margin(freq, loop)
        expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
        self.assertAlmostEqual(pm, expected, places=1)
        self.assertLess(pm, 60)

    def test_tian_probe_on_known_stage(self):
        # gm 1 mS into 100 kohm || 20 kohm and 1 pF, feedback 0.5: T0 8.33, pole 9.55 MHz
        with tempfile.TemporaryDirectory() as folder:
            data = Path(folder) / "loop_known.dat"
            deck = Path(__file__).resolve().parent / "cases" / "tian_gm_stage.sp"
            subprocess.run(["ngspice", "-b", "-D", f"outfile={data}", str(deck)], check=True,
                           capture_output=True, cwd=folder)
            freq, loop = loop_post.read_case(data)
        self.assertAlmostEqual(abs(loop[0]), 8.3333, places=3)
        pole = 1 / (2 * math.pi * (1e5 * 2e4 / 1.2e5) * 1e-12)
        crossing, pm = measure.margin(freq, loop)
        self.assertAlmostEqual(crossing / (pole * math.sqrt(8.3333 ** 2 - 1)), 1.0, places=2)
        self.assertAlmostEqual(pm, 180 - math.degrees(math.atan(crossing / pole)), places=1)

    def test_unwrap_runs_past_half_a_turn(self):
        angles = [-0.5 * k for k in range(12)]
        phases = measure.unwrap([cmath.rect(2.0, angle) for angle in angles])
        for want, got in zip(angles, phases):
            self.assertAlmostEqual(got, want, places=9)

    def test_ngspice_runner_fails_on_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            measure.run_ngspice(folder, "good", "good\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
            self.assertTrue((folder / "good.log").is_file())
            with self.assertRaises(measure.MeasureError):
                measure.run_ngspice(folder, "bad", "bad\nr1 a 0 1k\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n.op\n.end\n")

    def test_low_gain_fails(self):
        freq, loop = single_pole(0.5, 1e4)
        with self.assertRaises(measure.MeasureError):
            measure.margin(freq, loop)

    def test_worst_picks_smallest_in_both_orders(self):
        self.assertEqual(measure.worst({"a": 70.0, "b": 55.0}), ("b", 55.0))
        self.assertEqual(measure.worst({"a": 55.0, "b": 70.0}), ("a", 55.0))


if __name__ == "__main__":
    unittest.main()


class TransferPost(unittest.TestCase):
    def run_post(self, rows):
        import os
        import transfer_post
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "transfer.dat").write_text("".join(f"sample {k} {s} {p} {o}\n" for k, s, p, o in rows))
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                transfer_post.main()
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old

    def rows(self, gain=64.0):
        levels = {5: -6, 6: -4, 7: -2, 8: 0, 9: 2, 10: 4, 11: 6, 13: 0}
        return [(k, 0.5, 0.5 - mv * 1e-3, 0.9 + gain * mv * 1e-3) for k, mv in levels.items()]

    def test_exact_gain_passes(self):
        self.run_post(self.rows())

    def test_missing_sample_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_post(self.rows()[:-1])
