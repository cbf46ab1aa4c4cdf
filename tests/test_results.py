import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(text)
    handle.close()
    return Path(handle.name)


class Results(unittest.TestCase):
    def test_corners_and_ranges(self):
        path = write(HEADER + "gain_error,tt,0.2,%,extracted\ngain_error,ss_hot,-0.15,%,extracted\n"
                     'offset,"ss_cold, 3sigma of 30 samples",0.7,mV,schematic\n'
                     'offset,"ss_cold, 3sigma of 30 samples",-0.96,mV,schematic\n'
                     "noise,ff_cold temp=85,188.4,uV rms,configured\n")
        values = results.read_values(path)
        self.assertEqual(results.cell(values["gain_error"]["ss_hot"]), "-0.15")
        self.assertEqual(results.cell(values["offset"]["ss_cold"]), "-0.96 to 0.7")
        self.assertEqual(sorted(values["noise"]), ["ff_cold"])
        lines = results.table("t", results.rows_of("signoff/majlo.toml"), values)
        row = lines.index("   * - gain_error")
        self.assertEqual(lines[row + 1:row + 7], ["     - -1 to 1 %", "     - 0.2", "     - ", "     - -0.15", "     - ",
                                                  "     - extracted"])

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(SystemExit):
            results.read_values(write(HEADER + "gain_error,tt,abc,%,extracted\n"))
        with self.assertRaises(SystemExit):
            results.read_values(write("row,value\ngain_error,0.2\n"))
        with self.assertRaises(SystemExit):
            results.read_values(Path(tempfile.mkdtemp()) / "values.csv")

    def test_unknown_row_fails(self):
        path = write(HEADER + "no_such_row,tt,1,%,extracted\n")
        out = Path(tempfile.mkdtemp()) / "results.rst"
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "results.py"), "run", str(out),
                              f"signoff/majlo.toml={path}"], cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
