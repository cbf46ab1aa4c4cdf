import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

REPORT = (ROOT / "tests" / "cases" / "flow_sta_report.txt").read_text()


def table(*rows):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{group:30s}{slack:16.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


class Slacks(unittest.TestCase):
    def test_report(self):
        self.assertEqual(flow.slacks(REPORT), (328.8317, 0.1641))

    def test_worst_group_either_order(self):
        for setup in ([("a", 5.0), ("b", 2.0)], [("a", 2.0), ("b", 5.0)]):
            text = "corner slow\n" + table(*setup) + table(("a", 0.3))
            self.assertEqual(flow.slacks(text), (2.0, 0.3))

    def test_worst_corner_either_order(self):
        slow = table(("a", 4.0)) + table(("a", -0.2))
        fast = table(("a", 1.0)) + table(("a", 0.5))
        for first, second in ((slow, fast), (fast, slow)):
            text = "corner slow\n" + first + "corner fast\n" + second
            self.assertEqual(flow.slacks(text), (1.0, -0.2))

    def test_setup_and_hold_not_swapped(self):
        text = "corner slow\n" + table(("a", 9.0)) + table(("a", 1.0))
        self.assertEqual(flow.slacks(text), (9.0, 1.0))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks("corner slow\n" + table(("a", 9.0)))

    def test_empty_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks("")

    def test_table_without_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks(table(("a", 1.0)))


class Violations(unittest.TestCase):
    def test_antenna(self):
        self.assertEqual(flow.antenna_violations(REPORT), 0)
        self.assertEqual(flow.antenna_violations("antenna 3\n"), 3)

    def test_antenna_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.antenna_violations("corner slow\n")

    def test_route(self):
        self.assertEqual(flow.route_violations({"detailedroute__route__drc_errors": 2}), 2)

    def test_route_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations({"detailedroute__route__drc_errors__iter:0": 45})


if __name__ == "__main__":
    unittest.main()
