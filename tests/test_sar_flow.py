"""Tests of the figures that flow/sar_flow.sh reads from the flow's reports."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sar_flow")
SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.dont_write_bytecode = True

import flow_figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name), encoding="utf-8") as handle:
        return handle.read()


def run(*names):
    return subprocess.run([sys.executable, SCRIPT, *map(case, names)],
                          capture_output=True, text=True, check=False)


class RouterViolations(unittest.TestCase):

    # Last count stands, lower or higher than the ones before it
    def test_clean_after_passes(self):
        self.assertEqual(flow_figures.router_violations(text("route_clean.log")), 0)

    def test_rerun_leaves_more(self):
        self.assertEqual(flow_figures.router_violations(text("route_rerun_worse.log")), 3)

    # Missing and garbled
    def test_no_count_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.router_violations(text("route_no_count.log"))

    def test_garbled_count_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.router_violations(text("route_garbled.log"))


class WorstSlacks(unittest.TestCase):

    # Known answers, setup against hold in both orders
    def test_slow_report(self):
        self.assertEqual(flow_figures.worst_slacks(text("sta_slow.rpt")), (497.542, 0.159))

    def test_hold_line_first(self):
        self.assertEqual(flow_figures.worst_slacks(text("sta_hold_first.rpt")), (499.102, 0.086))

    def test_negative_slack_keeps_sign(self):
        self.assertEqual(flow_figures.worst_slacks(text("sta_negative.rpt")), (-1.25, -0.031))

    # Missing, unconstrained and doubled
    def test_missing_hold_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(text("sta_no_hold.rpt"))

    def test_infinite_slack_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(text("sta_unconstrained.rpt"))

    def test_two_setup_slacks_fail(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(text("sta_twice.rpt"))


class CommandLine(unittest.TestCase):

    # Figures in order, each corner from its own report
    def test_figures(self):
        result = run("route_rerun_worse.log", "sta_slow.rpt", "sta_hold_first.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "router_violations = 3",
            "setup_slack_slow_ns = 497.542",
            "hold_slack_slow_ns = 0.159",
            "setup_slack_fast_ns = 499.102",
            "hold_slack_fast_ns = 0.086",
        ])

    def test_corners_swapped(self):
        result = run("route_clean.log", "sta_hold_first.rpt", "sta_slow.rpt")
        self.assertIn("setup_slack_slow_ns = 499.102", result.stdout.splitlines())
        self.assertIn("hold_slack_fast_ns = 0.159", result.stdout.splitlines())

    # Any bad input fails with no figure printed
    def test_bad_inputs_fail(self):
        for names in (("route_garbled.log", "sta_slow.rpt", "sta_slow.rpt"),
                      ("route_clean.log", "sta_slow.rpt", "sta_unconstrained.rpt"),
                      ("route_clean.log", "sta_no_hold.rpt", "sta_slow.rpt"),
                      ("route_clean.log", "sta_slow.rpt", "absent.rpt")):
            with self.subTest(names=names):
                result = run(*names)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("error:", result.stderr)

    def test_wrong_argument_count_fails(self):
        result = run("route_clean.log", "sta_slow.rpt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
