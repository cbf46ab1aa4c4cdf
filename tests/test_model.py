import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import corenet  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "core_net.spice"
UNIT = 150e-15


def write(text, suffix=".spice"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return Path(handle.name)


class Slope(unittest.TestCase):
    def test_known_slope(self):
        vin = [-0.006, -0.002, 0.002, 0.006]
        self.assertAlmostEqual(measure.slope(vin, [0.9 + 63.5 * x for x in vin]), 63.5, places=9)

    def test_sign(self):
        vin = [-0.006, 0.0, 0.006]
        self.assertAlmostEqual(measure.slope(vin, [0.9 - 64 * x for x in vin]), -64.0, places=9)

    def test_too_few_or_flat(self):
        for vin, vout in (([0.0, 0.001], [0.9, 0.96]), ([0.001] * 3, [0.9, 0.9, 0.9]), ([0.0, 0.001, 0.002], [0.9])):
            with self.assertRaises(measure.MeasureError):
                measure.slope(vin, vout)


class CoreNet(unittest.TestCase):
    def test_counts_and_wiring(self):
        core = corenet.read(CASE)
        counts = corenet.groups(core, UNIT)
        self.assertAlmostEqual(counts["c1"], 8.1, places=9)
        self.assertAlmostEqual(counts["cb"], 1.1, places=9)
        self.assertAlmostEqual(counts["co"], 9.0, places=9)
        self.assertAlmostEqual(counts["ca_large"], 7.0, places=9)
        self.assertAlmostEqual(counts["ca_small"], 1.0, places=9)
        self.assertAlmostEqual(counts["cm"], 3.0, places=9)
        self.assertAlmostEqual(corenet.parasitic(core, "j"), 30e-15, places=20)
        self.assertAlmostEqual(corenet.parasitic(core, "x"), 0.0, places=20)

    def test_values(self):
        self.assertAlmostEqual(corenet.value("1.5p"), 1.5e-12, places=20)
        self.assertAlmostEqual(corenet.value("2meg"), 2e6)
        self.assertAlmostEqual(corenet.value("3e-15"), 3e-15, places=25)
        with self.assertRaises(measure.MeasureError):
            corenet.value("abc")

    def test_missing_group_fails(self):
        text = CASE.read_text().replace("xcb j r", "xcb j vss")
        with self.assertRaises(measure.MeasureError):
            corenet.groups(corenet.read(write(text)), UNIT)

    def test_odd_unit_fails(self):
        text = CASE.read_text().replace("xcb j r sky130_fd_pr__cap_mim_m3_1 w=8.5", "xcb j r sky130_fd_pr__cap_mim_m3_1 w=7")
        with self.assertRaises(measure.MeasureError):
            corenet.read(write(text))

    def test_missing_file_or_cell_fails(self):
        with self.assertRaises(measure.MeasureError):
            corenet.read(Path("/nonexistent/core.spice"))
        with self.assertRaises(measure.MeasureError):
            corenet.read(CASE, "nocell")


class EffectiveGain(unittest.TestCase):
    def flat(self, gain):
        return {level: gain for level in model.LEVELS}

    def test_flat_gain(self):
        self.assertAlmostEqual(model.effective_gain(self.flat(20000.0), 10.8, 16.7), 20000.0, places=6)

    def test_weights_follow_the_phases(self):
        # a low gain at the swing ends reaches only the phase-2 share
        gains = self.flat(20000.0)
        gains[-0.384] = gains[0.384] = 5000.0
        phase2 = 1 / (sum(1 / gains[level] for level in model.PHASE2_LEVELS) / 5)
        expected = (10.8 + 16.7) / (10.8 / 20000.0 + 16.7 / phase2)
        self.assertAlmostEqual(model.effective_gain(gains, 10.8, 16.7), expected, places=6)
        self.assertLess(model.effective_gain(gains, 10.8, 16.7), 20000.0)
        self.assertGreater(model.effective_gain(gains, 10.8, 16.7), phase2)


class Readers(unittest.TestCase):
    def test_blocks(self):
        lines = [f"gain {level} 20000" for level in model.LEVELS] + ["ugf 4.9e7", "cx 1.3e-12", "unit 1.5e-13"]
        gains, named = model.read_blocks(write("\n".join(lines), ".dat"))
        self.assertEqual(named["ugf"], 4.9e7)
        self.assertEqual(gains[0.0], 20000.0)
        for broken in (lines[1:], lines[:-1], lines[:-1] + ["unit x"], lines[:-1] + ["unit -1"], lines + ["junk"]):
            with self.assertRaises(measure.MeasureError):
                model.read_blocks(write("\n".join(broken), ".dat"))
        with self.assertRaises(measure.MeasureError):
            model.read_blocks(Path("/nonexistent/blocks.dat"))

    def test_edges_in_order(self):
        edges = {"sample_ns": 1, "reset_ns": 9, "j_open_ns": 327, "freeze_ns": 441, "phase1_start_ns": 453,
                 "d_open_ns": 2, "phase1_end_ns": 7, "phase2_start_ns": 14}
        model.check_edges(edges)
        for name, wrong in (("freeze_ns", 300), ("phase2_start_ns", 5), ("sample_ns", -1), ("phase1_start_ns", 1200)):
            with self.assertRaises(measure.MeasureError):
                model.check_edges(dict(edges, **{name: wrong}))


class XSwitches(unittest.TestCase):
    AMP = """xs_j j vcm_s pj pjb vdd vss sw_j
xs_ug out x pug pugb vdd vss sw_ug
xs_ug_dummy x x pugb pug vdd vss sw_ug_dummy
xs_dx x d pdx pdxb vdd vss sw_dx
"""

    def test_off_with_far_ends_on_mid(self):
        lines = model.x_switches(self.AMP)
        self.assertEqual(lines, [
            "xs_ug_on_x mid xn 0 vdd vdd 0 sw_ug",
            "xs_ug_dummy_on_x xn xn vdd 0 vdd 0 sw_ug_dummy",
            "xs_dx_on_x xn mid 0 vdd vdd 0 sw_dx",
        ])

    def test_unknown_gate_or_none_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.x_switches("xs_ug out x p1 p1b vdd vss sw_ug\n")
        with self.assertRaises(measure.MeasureError):
            model.x_switches("xs_j j vcm_s pj pjb vdd vss sw_j\n")

class OutToX(unittest.TestCase):
    NETLIST = """.subckt sw_ug a b en enb vdd vss
Cw0 a b 2e-16
Cw1 a vss 1e-15
.ends
.subckt core vdd vss ibias vcm_q j x d r oa out s1
C0 x oa 3e-17
C1 out x 1e-17
C2 x vss 5e-15
.ends
"""

    def test_switch_and_core_wiring(self):
        amp = "xs_ug out x pug pugb vdd vss sw_ug\nxs_ug_dummy x x pugb pug vdd vss sw_ug_dummy\n"
        self.assertAlmostEqual(model.out_to_x(amp, write(self.NETLIST)), 2.4e-16, delta=1e-21)

    def test_either_end_order(self):
        amp = "xs_ug x out pug pugb vdd vss sw_ug\n"
        self.assertAlmostEqual(model.out_to_x(amp, write(self.NETLIST)), 2.4e-16, delta=1e-21)

    def test_missing_cell_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.out_to_x("xs_ug out x pug pugb vdd vss sw_ug\n", write(self.NETLIST.split(".subckt core")[0]))
        with self.assertRaises(measure.MeasureError):
            model.out_to_x("xs_ug out x pug pugb vdd vss sw_ug\n", write(".subckt core vdd\n.ends\n"))


class Model(unittest.TestCase):
    """The SystemVerilog model itself, on a known stair."""

    def run_model(self, *plusargs):
        folder = Path(tempfile.mkdtemp())
        stimulus = folder / "stimulus.txt"
        stimulus.write_text("input 0 0.5 0.5\ninput 1 0.5 0.506\ninput 2 0.5 0.498\ninput 3 0.5 0.494\n")
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(ROOT / "benches" / "model_tb.sv"),
                        str(ROOT / "model" / "majlo_model.sv")], check=True)
        result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+stimulus={stimulus}", *plusargs],
                                capture_output=True, text=True, check=True)
        rows = [line.split()[2:] for line in result.stdout.splitlines() if line.startswith("sample ")]
        return [(float(row[0]) - float(row[1]), float(row[2])) for row in rows[1:]]

    def test_gain_near_64_and_finite_gain_error(self):
        points = self.run_model("+ota_gain=1e9")
        ideal = measure.slope([p[0] for p in points], [p[1] for p in points])
        self.assertAlmostEqual(ideal, 64.0, places=3)
        points = self.run_model("+ota_gain=1000")
        low = measure.slope([p[0] for p in points], [p[1] for p in points])
        # (K + C_x2 / CA) / A with the default capacitors, K = 10.63 and C_x2 / CA = 16.67
        self.assertAlmostEqual(low / 64.0 - 1, -27.3 / 1000, delta=0.001)

    def test_out_to_x_feedback(self):
        # 1.5 fF across s_ug: phase 1 loses Cj Cox / Co against CB (2.58 pF x 1.5 fF / 1.2 pF = 3.2 fF
        # on 150 fF) and phase 2 gains Cox on CA: 150 / 153.2 x 1200 / (8 x 151.5) = 0.9693
        points = self.run_model("+ota_gain=1e9", "+cox_f=1.5e-15")
        gain = measure.slope([p[0] for p in points], [p[1] for p in points])
        self.assertAlmostEqual(gain / 64.0, 0.9693, delta=0.002)

    def test_ratio_follows_the_counts(self):
        points = self.run_model("+ota_gain=1e9", "+cb=2")
        self.assertAlmostEqual(measure.slope([p[0] for p in points], [p[1] for p in points]), 32.0, places=3)


if __name__ == "__main__":
    unittest.main()
