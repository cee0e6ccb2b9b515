import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def paths(report):
    blocks = report.split("Startpoint:")
    return blocks[0], ["Startpoint:" + block for block in blocks[1:]]


class WorstSlack(unittest.TestCase):
    def test_setup_case(self):
        self.assertAlmostEqual(flow.worst_slack(case("setup.rpt")), 2.0191, places=4)

    def test_hold_case(self):
        self.assertAlmostEqual(flow.worst_slack(case("hold.rpt")), 1.2998, places=4)

    def test_both_orders(self):
        for name, worst in (("setup.rpt", 2.0191), ("hold.rpt", 1.2998)):
            head, blocks = paths(case(name))
            self.assertEqual(len(blocks), 2)
            self.assertNotEqual(flow.worst_slack(blocks[0]), flow.worst_slack(blocks[1]))
            for order in (blocks, blocks[::-1]):
                self.assertAlmostEqual(flow.worst_slack(head + "".join(order)), worst, places=4)

    def test_negative_slack(self):
        text = case("hold.rpt").replace("1.2998   slack (MET)", "-0.1234   slack (VIOLATED)")
        self.assertAlmostEqual(flow.worst_slack(text), -0.1234, places=4)

    def test_verdict_must_match_sign(self):
        text = case("hold.rpt").replace("1.2998   slack (MET)", "-1.2998   slack (MET)")
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(text)

    def test_garbled(self):
        for text in ("", "No paths found.\n",
                     case("setup.rpt").replace("2.0191   slack", "2.0x91   slack"),
                     case("setup.rpt").replace("slack (MET)", "slack")):
            with self.assertRaises(flow.ReportError):
                flow.worst_slack(text)


class RouteLog(unittest.TestCase):
    def test_case(self):
        log = case("5_2_route.log")
        self.assertEqual(flow.route_violations(log), 0)
        self.assertEqual(flow.antenna_violations(log), 0)

    def test_last_iteration_counts(self):
        log = case("5_2_route.log")
        self.assertEqual(flow.route_violations(log.replace("violations = 0.", "violations = 3.")), 3)
        swapped = log.replace("= 11.", "= @").replace("= 0.", "= 11.").replace("= @", "= 0.")
        self.assertEqual(flow.route_violations(swapped), 11)

    def test_last_antenna_check_counts(self):
        head, _, tail = case("5_2_route.log").rpartition("Found 0 net violations")
        self.assertEqual(flow.antenna_violations(head + "Found 2 net violations" + tail), 2)
        first = case("5_2_route.log").replace("Found 0 net violations", "Found 2 net violations", 1)
        self.assertEqual(flow.antenna_violations(first), 0)

    def test_missing(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
        with self.assertRaises(flow.ReportError):
            flow.antenna_violations("[INFO ANT-0002] Found some net violations.\n")


class Constraints(unittest.TestCase):
    def test_period(self):
        self.assertEqual(flow.clock_period(case("clocks.rpt")), 20.0)
        with self.assertRaises(flow.ReportError):
            flow.clock_period(case("clocks.rpt").replace("clk ", "ref "))

    def test_derate(self):
        self.assertAlmostEqual(flow.derate_pct(case("constraints.sdc")), 5.0)
        early = case("constraints.sdc").replace("-early 0.9500", "-early 0.9700")
        self.assertAlmostEqual(flow.derate_pct(early), 3.0)
        late = case("constraints.sdc").replace("-late 1.0500", "-late 1.0200")
        self.assertAlmostEqual(flow.derate_pct(late), 2.0)

    def test_derate_missing(self):
        sdc = case("constraints.sdc")
        for text in (sdc.replace("set_timing_derate -late 1.0500", ""),
                     sdc.replace("-early 0.9500", "-cell_delay -early 0.9500"),
                     sdc.replace("-late 1.0500", "-late 1.0500 [get_cells x]")):
            with self.assertRaises(flow.ReportError):
                flow.derate_pct(text)

    def test_annotation(self):
        flow.check_annotation(case("annotation.rpt"))
        for text in (case("annotation.rpt").replace("Found 8 unannotated", "Found 9 unannotated"),
                     case("annotation.rpt").replace("0 partially", "1 partially"),
                     case("annotation.rpt").replace("drivers without load", "drivers")):
            with self.assertRaises(flow.ReportError):
                flow.check_annotation(text)

    def test_area_and_power(self):
        self.assertEqual(flow.design_area(case("timing.log")), 1064)
        self.assertAlmostEqual(flow.total_power(case("power.rpt")), 4.214788e-05, places=12)
        with self.assertRaises(flow.ReportError):
            flow.design_area("timing reports written\n")
        with self.assertRaises(flow.ReportError):
            flow.total_power(case("power.rpt").replace("Total  ", "Sum  "))

    def test_check_setup(self):
        flow.check_setup(case("check_setup.rpt"))
        with self.assertRaises(flow.ReportError):
            flow.check_setup("Warning: There are 2 unconstrained endpoints.\n")


class Summary(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for corner in flow.CORNERS:
            shutil.copytree(CASES, self.folder / corner)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_lines(self):
        setup = self.folder / "fast" / "setup.rpt"
        setup.write_text(setup.read_text().replace("2.0191", "4.4640"))
        hold = self.folder / "fast" / "hold.rpt"
        hold.write_text(hold.read_text().replace("1.2998", "0.2620"))
        corners = {corner: flow.corner_figures(self.folder / corner) for corner in flow.CORNERS}
        self.assertEqual(flow.summary(corners, case("5_2_route.log")), [
            "period_ns = 20",
            "derate_pct = 5",
            "setup_slack_slow_ns = 2.0191",
            "hold_slack_slow_ns = 1.2998",
            "power_slow_uw = 42.148",
            "setup_slack_fast_ns = 2.6540",
            "hold_slack_fast_ns = 0.2620",
            "power_fast_uw = 42.148",
            "cell_area_um2 = 1064",
            "route_violations = 0",
            "antenna_violations = 0",
        ])

    def test_missing_report(self):
        (self.folder / "fast" / "hold.rpt").unlink()
        with self.assertRaises(flow.ReportError):
            flow.corner_figures(self.folder / "fast")

    def test_corners_disagree_on_area(self):
        log = self.folder / "fast" / "timing.log"
        log.write_text(log.read_text().replace("1064", "1100"))
        corners = {corner: flow.corner_figures(self.folder / corner) for corner in flow.CORNERS}
        with self.assertRaises(flow.ReportError):
            flow.summary(corners, case("5_2_route.log"))

    def test_corners_disagree_on_period(self):
        clocks = self.folder / "fast" / "clocks.rpt"
        clocks.write_text(clocks.read_text().replace("20.00", "25.00"))
        corners = {corner: flow.corner_figures(self.folder / corner) for corner in flow.CORNERS}
        with self.assertRaises(flow.ReportError):
            flow.summary(corners, case("5_2_route.log"))

    def test_no_run_folder(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
