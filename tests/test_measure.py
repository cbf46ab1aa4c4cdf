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




def settling_wave(edge, settle, hold, step=0.01, points=4000, span=2e-6):
    """out steps by step at 0, settles exponentially with tau settle, stays until edge + hold,
    then falls linearly by 50 mV in 20 ns; the clock rises through 0.9 V at edge."""
    time = [span * k / points for k in range(points + 1)]
    out, clock = [], []
    for t in time:
        value = 0.9 + step * (1 - math.exp(-t / settle))
        if t > edge + hold:
            value -= 0.05 * min(1.0, (t - edge - hold) / 20e-9)
        out.append(value)
        clock.append(1.8 if t >= edge else 0.0)
    return time, out, clock


class ValidWindow(unittest.TestCase):
    band = 0.384e-3

    def test_known_window(self):
        # exp(-t / 50 ns) falls to 0.384 mV of a 10 mV step at 50 ns x ln(10 / 0.384) = 162.9 ns
        time, out, _ = settling_wave(1e-6, 50e-9, 25e-9)
        before, after = measure.valid_window(time, out, 1e-6, self.band)
        self.assertAlmostEqual(before * 1e9, 1000 - 50 * math.log(10 / 0.384), delta=1.0)
        # the fall of 2.5 mV/ns crosses 0.384 mV 0.154 ns after it starts
        self.assertAlmostEqual(after * 1e9, 25.15, delta=0.3)

    def test_rise_and_fall_both_leave_the_band(self):
        time = [k * 1e-9 for k in range(101)]
        for sign in (1, -1):
            out = [0.9 + (sign * 1e-4 * (t - 60e-9) * 1e9 if t > 60e-9 else 0.0) for t in time]
            out = [value + (sign * 1e-4 * (40e-9 - t) * 1e9 if t < 40e-9 else 0.0) for value, t in zip(out, time)]
            before, after = measure.valid_window(time, out, 50e-9, self.band)
            self.assertAlmostEqual(before * 1e9, 10 + 3.84, places=6)
            self.assertAlmostEqual(after * 1e9, 10 + 3.84, places=6)

    def test_never_leaving_fails(self):
        time = [k * 1e-9 for k in range(101)]
        with self.assertRaises(measure.MeasureError):
            measure.valid_window(time, [0.9] * len(time), 50e-9, self.band)

    def test_edge_outside_the_data_fails(self):
        time, out, _ = settling_wave(1e-6, 50e-9, 25e-9)
        with self.assertRaises(measure.MeasureError):
            measure.valid_window(time, out, 3e-6, self.band)

    def test_clock_edges_found_and_checked(self):
        time, _, clock = settling_wave(1e-6, 50e-9, 25e-9)
        self.assertAlmostEqual(measure.sample_edges(time, clock, [1.1e-6], 0.5e-6)[0], 1e-6, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.sample_edges(time, clock, [1.8e-6], 0.5e-6)

    def test_falling_clock_is_not_a_sample_edge(self):
        time, _, clock = settling_wave(1e-6, 50e-9, 25e-9)
        with self.assertRaises(measure.MeasureError):
            measure.sample_edges(time, [1.8 - value for value in clock], [1e-6], 0.5e-6)


class Wave(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(out) v(clk)\n 0 0.9 0\n 1e-9 0.91 1.8\n")
        self.assertEqual(measure.read_wave(path, ["v(out)", "v(clk)"])[1], [0.9, 0.91])

    def test_wrong_header_fails(self):
        path = self.write(" time v(clk) v(out)\n 0 0.9 0\n 1e-9 0.91 1.8\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wave(path, ["v(out)", "v(clk)"])

    def test_short_row_fails(self):
        path = self.write(" time v(out) v(clk)\n 0 0.9 0\n 1e-9 0.91\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wave(path, ["v(out)", "v(clk)"])

    def test_time_going_back_fails(self):
        path = self.write(" time v(out) v(clk)\n 1e-9 0.9 0\n 0 0.91 1.8\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wave(path, ["v(out)", "v(clk)"])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wave("/nonexistent/transfer_out.dat", ["v(out)", "v(clk)"])


def sample_wave(holds=None, taus=None, kick=0.0):
    """transfer_out.dat for samples 5 to 13: each period starts at 2 + 2k us with a 10 mV step
    that settles with its tau (50 ns unless given), the clock rises at 3 + 2k us, a kick of the
    next stage's switch lifts out 1 ns later and decays with 5 ns, pug starts to rise 1 ns before
    the hold after the rise (40 ns unless given), and out then falls at 2.5 mV/ns."""
    lines = [" time v(out) v(clk) v(xdut.pug) v(xdut.pugb)"]
    for n in range(18001):
        t = 12e-6 + n * 1e-9
        k = min(13, int((t - 2e-6) // 2e-6))
        start, edge = 2e-6 + 2e-6 * k, 3e-6 + 2e-6 * k
        tau, hold = (taus or {}).get(k, 50e-9), (holds or {}).get(k, 40e-9)
        out = 0.9 + 0.01 * (1 - math.exp(-(t - start) / tau))
        if t > edge + 1e-9:
            out += kick * math.exp(-(t - edge - 1e-9) / 5e-9)
        if t > edge + hold:
            out -= 2.5e6 * min(20e-9, t - edge - hold)
        clock = 0.9 + 0.9 * max(-1.0, min(1.0, (t - edge) / 1e-9)) if t < edge + 0.5e-6 else 0.0
        pug = 1.8 * max(0.0, min(1.0, (t - edge - hold + 1e-9) / 1e-9 + 0.1)) if t < edge + 0.5e-6 else 0.0
        lines.append(f" {t:.9e} {out:.9e} {clock:.3f} {pug:.4f} {1.8 - pug:.4f}")
    return "\n".join(lines) + "\n"


class TransferPost(unittest.TestCase):
    def run_post(self, rows, wave=None):
        import contextlib
        import io
        import os
        import transfer_post
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "transfer.dat").write_text("".join(f"sample {k} {s} {p} {o}\n" for k, s, p, o in rows))
            if wave is not False:
                Path(folder, "transfer_out.dat").write_text(wave or sample_wave())
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            printed = io.StringIO()
            try:
                with contextlib.redirect_stdout(printed):
                    transfer_post.main()
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old
        return dict(line.split(" = ") for line in printed.getvalue().splitlines() if " = " in line)

    def test_worst_window_in_both_orders(self):
        for short, long in ((6, 9), (9, 6)):
            figures = self.run_post(self.rows(), sample_wave(holds={short: 22e-9, long: 30e-9}, taus={short: 80e-9}))
            self.assertAlmostEqual(float(figures["out_valid_after_ns"]), 22.15, delta=0.3)
            self.assertAlmostEqual(float(figures["out_settled_before_ns"]), 1000 - 80 * math.log(10 / 0.384), delta=1.0)

    def test_kick_of_the_next_stage_is_not_the_reset(self):
        figures = self.run_post(self.rows(), sample_wave(holds={7: 25e-9}, kick=5e-3))
        self.assertLess(float(figures["out_valid_after_ns"]), 1.1)
        self.assertAlmostEqual(float(figures["out_reset_after_ns"]), 25.15, delta=0.3)

    def test_reset_without_kick(self):
        figures = self.run_post(self.rows(), sample_wave(holds={11: 30e-9, 6: 33e-9}))
        self.assertAlmostEqual(float(figures["out_reset_after_ns"]), 30.15, delta=0.3)
        self.assertAlmostEqual(float(figures["out_valid_after_ns"]), 30.15, delta=0.3)

    def test_missing_wave_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_post(self.rows(), wave=False)

    def rows(self, gain=64.0):
        levels = {5: -6, 6: -4, 7: -2, 8: 0, 9: 2, 10: 4, 11: 6, 13: 0}
        return [(k, 0.5, 0.5 - mv * 1e-3, 0.9 + gain * mv * 1e-3) for k, mv in levels.items()]

    def test_exact_gain_passes(self):
        self.run_post(self.rows())

    def test_missing_sample_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_post(self.rows()[:-1])


if __name__ == "__main__":
    unittest.main()
