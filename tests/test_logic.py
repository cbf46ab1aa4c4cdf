import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic


class FigureTest(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(logic.figure("pass  a\nfailures = 3\n", "failures"), 3)

    def test_name_must_match_whole(self):
        text = "bench_failures = 7\nfailures = 2\n"
        self.assertEqual(logic.figure(text, "failures"), 2)

    def test_missing_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("pass  a\n", "failures")

    def test_garbled_fails(self):
        for text in ("failures = x\n", "failures = -1\n", "failures = 1.5\n"):
            with self.assertRaises(logic.BenchError):
                logic.figure(text, "failures")

    def test_repeated_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("failures = 0\nfailures = 1\n", "failures")

    def test_missing_source_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.simulate(Path("/tmp"), "none", [Path("/nonexistent/majlo_model.sv")])


if __name__ == "__main__":
    unittest.main()
