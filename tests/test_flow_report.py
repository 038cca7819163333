import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import report  # noqa: E402

TOOL = os.path.join(HERE, "..", "flow", "report.py")
CASES = os.path.join(HERE, "cases")
SLOW = os.path.join(CASES, "flow_timing_slow.rpt")
FAST = os.path.join(CASES, "flow_timing_fast.rpt")
DRC = os.path.join(CASES, "flow_route_drc.rpt")
ROUTE_LOG = os.path.join(CASES, "flow_route.log")


def text(path):
    with open(path) as handle:
        return handle.read()


class Slack(unittest.TestCase):
    def test_known_slack_read_back_exactly(self):
        self.assertEqual(report.slack(text(SLOW)), (4.4005, 0.2837))
        self.assertEqual(report.slack(text(FAST)), (4.8116, 0.0955))

    def test_negative_slack(self):
        changed = text(SLOW).replace("worst slack min 0.2837", "worst slack min -0.0123")
        self.assertEqual(report.slack(changed), (4.4005, -0.0123))

    def test_worst_of_two_corners_in_both_orders(self):
        slow = report.slack(text(SLOW))
        fast = report.slack(text(FAST))
        self.assertEqual(report.worst([slow, fast]), (4.4005, 0.0955))
        self.assertEqual(report.worst([fast, slow]), (4.4005, 0.0955))

    def test_garbled_slack_fails(self):
        for old, new in [("worst slack min 0.2837", "worst slack min 0.28E"),
                         ("worst slack min 0.2837", "worst slack min INF"),
                         ("worst slack max 4.4005\n", ""),
                         ("worst slack min 0.2837", "worst slack min 0.2837\nworst slack min 0.3"),
                         (" time 1ns", " time 1ps"),
                         (" time 1ns\n", "")]:
            with self.subTest(new=new):
                with self.assertRaises(report.ReportError):
                    report.slack(text(SLOW).replace(old, new))

    def test_session_error_fails(self):
        with self.assertRaises(report.ReportError):
            report.slack(text(SLOW) + "[ERROR ORD-0007] 6_final.odb does not exist.\n")

    def test_empty_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.slack("")

    def test_no_corner_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst([])


class Route(unittest.TestCase):
    def test_violations_counted(self):
        self.assertEqual(report.route_violations(text(DRC), text(ROUTE_LOG)), 8)

    def test_clean_route(self):
        self.assertEqual(report.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(report.ReportError):
            report.route_violations("", text(ROUTE_LOG))
        with self.assertRaises(report.ReportError):
            cut = text(DRC).split("violation type: Short")[0]
            report.route_violations(cut, text(ROUTE_LOG))

    def test_log_without_count_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


class Command(unittest.TestCase):
    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, TOOL, *arguments], capture_output=True, text=True)

    def test_three_figures(self):
        result = self.run_tool("--drc", DRC, "--route-log", ROUTE_LOG, FAST, SLOW)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "route_violations = 8\nsetup_slack_ns = 4.4005\nhold_slack_ns = 0.0955\n")

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "timing_fast.rpt")
            result = self.run_tool("--drc", DRC, "--route-log", ROUTE_LOG, SLOW, missing)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            result = self.run_tool("--drc", os.path.join(folder, "5_route_drc.rpt"), "--route-log", ROUTE_LOG, SLOW)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
