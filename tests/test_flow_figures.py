# ----------------------------------------------------------------------------
# test_flow_figures.py   Tests of the SAR flow's figure reader
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 38 violations.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
Total wire length = 2155 um.
[INFO DRT-0198] Complete detail routing.
Total wire length = 2155 um.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:_003_ net:clk
\tbbox = (35.1400, 35.8450) - (35.4200, 36.0200) on Layer Metal2
"""

CLEAN_LOG = ROUTE_LOG.replace("= 2.", "= 0.")

SLOW_REPORT = """\
corner slow
library sg13g2_stdcell_slow_1p08V_125C
worst slack max -1.065
worst slack min 0.174
Startpoint: cmp (input port clocked by clk)
Endpoint: code[4]$_DFFE_NN0P_ (rising edge-triggered flip-flop clocked by clk')
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   2.790    2.790 ^ input external delay
-----------------------------------------------------------
           -1.065   slack (VIOLATED)


Startpoint: clk (clock source 'clk')
Endpoint: cmp_clk (output port)
Path Group: path delay
Path Type: max

-----------------------------------------------------------
            0.061   slack (MET)


Startpoint: rst_n (input port clocked by clk)
Endpoint: code[1]$_DFFE_NN0P_ (removal check against rising-edge clock clk')
Path Group: asynchronous
Path Type: min

-----------------------------------------------------------
            0.174   slack (MET)


Startpoint: override[1] (input port clocked by clk)
Endpoint: trim[1] (output port clocked by clk)
Path Group: clk
Path Type: min

-----------------------------------------------------------
            0.347   slack (MET)
"""

FAST_REPORT = (SLOW_REPORT.replace("slow", "fast")
               .replace("-1.065", "-0.888").replace("0.174", "0.063"))


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


class RouteViolations(unittest.TestCase):
    def test_final_count_agrees_with_report(self):
        self.assertEqual(flow_figures.route_violations(ROUTE_LOG, DRC_ENTRY * 2), 2)

    def test_clean_route_has_empty_report(self):
        self.assertEqual(flow_figures.route_violations(CLEAN_LOG, ""), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(FigureError):
            flow_figures.route_violations(ROUTE_LOG, DRC_ENTRY * 4)
        with self.assertRaises(FigureError):
            flow_figures.route_violations(CLEAN_LOG, DRC_ENTRY)

    def test_log_without_count_fails(self):
        with self.assertRaises(FigureError):
            flow_figures.route_violations("", "")
        with self.assertRaises(FigureError):
            flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")

    def test_unfinished_route_fails(self):
        unfinished = ROUTE_LOG.split("Total wire length")[0]
        with self.assertRaises(FigureError):
            flow_figures.route_violations(unfinished, DRC_ENTRY * 2)

    def test_garbled_report_fails(self):
        truncated = DRC_ENTRY * 2
        truncated = truncated[:truncated.rindex("\tbbox")]
        with self.assertRaises(FigureError):
            flow_figures.route_violations(ROUTE_LOG, truncated)
        with self.assertRaises(FigureError):
            flow_figures.route_violations(ROUTE_LOG, DRC_ENTRY + "no violation here\n\t\n\t\n")


class CornerSlacks(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(flow_figures.corner_slacks(SLOW_REPORT, "slow"), (-1.065, 0.174))
        self.assertEqual(flow_figures.corner_slacks(FAST_REPORT, "fast"), (-0.888, 0.063))

    def test_other_corner_fails(self):
        with self.assertRaises(FigureError):
            flow_figures.corner_slacks(SLOW_REPORT, "fast")
        mixed = SLOW_REPORT.replace("_slow_", "_fast_")
        with self.assertRaises(FigureError):
            flow_figures.corner_slacks(mixed, "slow")

    def test_missing_or_garbled_slack_fails(self):
        for broken in (SLOW_REPORT.replace("worst slack min 0.174\n", ""),
                       SLOW_REPORT.replace("max -1.065", "max INF"),
                       SLOW_REPORT.replace("max -1.065", "max -1.065x"),
                       SLOW_REPORT + "worst slack max 0.5\n",
                       ""):
            with self.assertRaises(FigureError):
                flow_figures.corner_slacks(broken, "slow")


class WorstOfCorners(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(flow_figures.worst([("slow", -1.065), ("fast", -0.888)]), ("slow", -1.065))
        self.assertEqual(flow_figures.worst([("fast", -0.888), ("slow", -1.065)]), ("slow", -1.065))
        self.assertEqual(flow_figures.worst([("slow", 0.174), ("fast", 0.063)]), ("fast", 0.063))
        self.assertEqual(flow_figures.worst([("fast", 0.063), ("slow", 0.174)]), ("fast", 0.063))

    def test_no_corner_fails(self):
        with self.assertRaises(FigureError):
            flow_figures.worst([])


class WorstPath(unittest.TestCase):
    def test_least_slack_of_type(self):
        start, end, slack = flow_figures.worst_path(SLOW_REPORT, "max")
        self.assertEqual((start.split()[0], end.split()[0], slack), ("cmp", "code[4]$_DFFE_NN0P_", -1.065))
        start, end, slack = flow_figures.worst_path(SLOW_REPORT, "min")
        self.assertEqual((start.split()[0], slack), ("rst_n", 0.174))

    def test_order_of_paths(self):
        header, _, paths = SLOW_REPORT.partition("Startpoint:")
        blocks = ("Startpoint:" + paths).split("\n\n\n")
        reordered = header + "\n\n\n".join(reversed(blocks)) + "\n"
        self.assertEqual(flow_figures.worst_path(reordered, "max")[2], -1.065)
        self.assertEqual(flow_figures.worst_path(reordered, "min")[2], 0.174)

    def test_garbled_path_fails(self):
        with self.assertRaises(FigureError):
            flow_figures.worst_path(SLOW_REPORT.replace("-1.065   slack", "slack"), "max")
        with self.assertRaises(FigureError):
            flow_figures.worst_path("corner slow\n", "max")


class Main(unittest.TestCase):
    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = flow_figures.main(arguments)
        return status, output.getvalue()

    def test_prints_three_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = self.run_main([
                "--route-log", write(folder, "route.log", ROUTE_LOG),
                "--drc-report", write(folder, "drc.rpt", DRC_ENTRY * 2),
                "--sta", "slow=" + write(folder, "slow.rpt", SLOW_REPORT),
                "--sta", "fast=" + write(folder, "fast.rpt", FAST_REPORT)])
        self.assertEqual(status, 0)
        figures = [line for line in output.splitlines() if " = " in line]
        self.assertEqual(figures, ["route_violations = 2", "setup_slack_ns = -1.065",
                                   "hold_slack_ns = 0.063"])

    def test_missing_report_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = self.run_main([
                "--route-log", write(folder, "route.log", CLEAN_LOG),
                "--drc-report", os.path.join(folder, "absent.rpt"),
                "--sta", "slow=" + write(folder, "slow.rpt", SLOW_REPORT)])
        self.assertEqual(status, 1)
        self.assertNotIn(" = ", output)


if __name__ == "__main__":
    unittest.main()
