import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402


def groups(unit):
    return {"c1": 8 * unit, "cb": unit, "co": 8 * unit, "ca": unit}


class FirstStepGain(unittest.TestCase):
    def test_known_value(self):
        # 100 fF units, 30 fF on j and 110 fF on x: (1.73 pF x (1 + 110/800) - 0.8 pF) / 0.1 pF
        self.assertAlmostEqual(noise.gain_k(groups(100e-15), 30e-15, 110e-15),
                               (1.73 * (1 + 0.110 / 0.8) - 0.8) / 0.1, places=9)

    def test_grows_with_smaller_units(self):
        self.assertGreater(noise.gain_k(groups(90e-15), 30e-15, 110e-15),
                           noise.gain_k(groups(110e-15), 30e-15, 110e-15))

    def test_grows_with_each_parasitic(self):
        # the extracted core's 150 fF on j and 220 fF on x against the old assumed 30 and 110 fF
        base = noise.gain_k(groups(150e-15), 30e-15, 110e-15)
        self.assertGreater(noise.gain_k(groups(150e-15), 150e-15, 110e-15), base + 0.8)
        self.assertGreater(noise.gain_k(groups(150e-15), 30e-15, 220e-15), base + 1.5)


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


class FreezeWeights(unittest.TestCase):
    def test_first_step_terms_dominate(self):
        weight = noise.freeze_weights(groups(150e-15), 30e-15, 110e-15)
        k = noise.gain_k(groups(150e-15), 30e-15, 110e-15)
        self.assertAlmostEqual(weight["x"], k / 8, delta=0.1)
        self.assertGreater(weight["x"], k / 8)
        self.assertGreater(weight["s1"], 1)
        self.assertLess(weight["s1"], 1.1)
        self.assertGreater(weight["r"], 1 / 8)


class Instants(unittest.TestCase):
    def test_follow_the_model_edges(self):
        # the model's defaults are the clock generator's tt edges; each instant must sit within 10 ns
        text = (Path(__file__).resolve().parent.parent / "model" / "majlo_model.sv").read_text()
        edge = {name: float(re.search(rf"real {name} = ([0-9.]+);", text)[1]) * 1e-9
                for name in ("freeze_ns", "d_open_ns", "sample_ns")}
        self.assertAlmostEqual(noise.INSTANTS["freeze"], edge["freeze_ns"], delta=10e-9)
        self.assertAlmostEqual(noise.INSTANTS["phase1"], 1e-6 + edge["d_open_ns"], delta=10e-9)
        self.assertAlmostEqual(noise.INSTANTS["phase2"], 2e-6 + edge["sample_ns"], delta=10e-9)


class Correlated(unittest.TestCase):
    FREQ = [1e3 * 10 ** (k / 20) for k in range(121)]

    def flat(self, density):
        return [density] * len(self.FREQ)

    def test_one_sample_is_its_own_power(self):
        spectra = [(self.flat(1e-8), self.flat(0.3), 0.0)]
        self.assertAlmostEqual(noise.correlated(self.FREQ, spectra),
                               noise.trapezoid(self.FREQ, self.flat(1e-16)), delta=1e-22)

    def test_opposite_samples_cancel_at_low_frequency(self):
        # equal and opposite transfers half a microsecond apart: a high-pass, so low bands cancel
        freq = [100 * k for k in range(1, 101)]
        spectra = [([1e-8] * 100, [0.0] * 100, 0.0), ([1e-8] * 100, [3.141592653589793] * 100, 0.5e-6)]
        self.assertLess(noise.correlated(freq, spectra), 1e-3 * noise.trapezoid(freq, [2e-16] * 100))

    def test_in_phase_samples_add_in_amplitude(self):
        spectra = [(self.flat(1e-8), self.flat(0.0), 0.0), (self.flat(1e-8), self.flat(0.0), 0.0)]
        self.assertAlmostEqual(noise.correlated(self.FREQ, spectra),
                               4 * noise.trapezoid(self.FREQ, self.flat(1e-16)), delta=1e-21)


class Rawfile(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        return Path(handle.name)

    HEAD = "Title: t\nPlotname: p\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(freeze)\tvoltage\nValues:\n"

    def test_reads_complex(self):
        path = self.write(self.HEAD + " 0\t1e3,0\n\t-1,2\n 1\t1e4,0\n\t3,-4\n")
        vectors = noise.raw(path)
        self.assertEqual(vectors["freeze"], [complex(-1, 2), complex(3, -4)])
        self.assertEqual(vectors["frequency"][1].real, 1e4)

    def test_short_file_fails(self):
        with self.assertRaises(MeasureError):
            noise.raw(self.write(self.HEAD + " 0\t1e3,0\n\t-1,2\n 1\t1e4,0\n"))

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            noise.raw(self.write(self.HEAD + " 0\t1e3,0\n\tabc\n 1\t1e4,0\n\t3,-4\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            noise.raw(Path("/nonexistent/noise.raw"))


class DeviceNames(unittest.TestCase):
    def test_device_totals_only(self):
        self.assertTrue(noise.DEVICE.match("onoise.m.xn.xcore.xota.xm1.msky130_fd_pr__nfet_01v8"))
        self.assertTrue(noise.DEVICE.match("onoise_r.xn.xcore.xota.xrb1.rbody"))
        self.assertFalse(noise.DEVICE.match("onoise.m.xn.xcore.xota.xm1.msky130_fd_pr__nfet_01v8.id"))
        self.assertFalse(noise.DEVICE.match("onoise_r.xn.xcore.xota.xrb1.rbody_thermal"))
        self.assertFalse(noise.DEVICE.match("onoise_spectrum"))


if __name__ == "__main__":
    unittest.main()
