import io
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from bronze_spot.flow_report import ROUTE_JSON, figures, main, read_route, read_timing
from bronze_spot.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"


class TimingReportTest(unittest.TestCase):
    def test_known_slacks(self):
        self.assertEqual(read_timing(CASES / "clean" / "sta_slow.rpt", "slow"),
                         {"setup": 7.566, "hold": 0.369})
        self.assertEqual(read_timing(CASES / "hold_violated.rpt", "fast"),
                         {"setup": 8.865, "hold": -0.052})

    def test_worst_group_in_either_order(self):
        for name in ("setup_worst_first.rpt", "setup_worst_last.rpt"):
            with self.subTest(name):
                self.assertEqual(read_timing(CASES / name, "slow"), {"setup": 0.45, "hold": 1.2})

    def test_picoseconds_are_scaled(self):
        slacks = read_timing(CASES / "picoseconds.rpt", "slow")
        self.assertAlmostEqual(slacks["setup"], 7.566)
        self.assertAlmostEqual(slacks["hold"], 0.369)

    def test_other_corner_is_refused(self):
        with self.assertRaises(MeasureError):
            read_timing(CASES / "clean" / "sta_slow.rpt", "fast")

    def test_bad_reports_are_refused(self):
        for name in ("no_paths.rpt", "no_hold.rpt", "cut_short.rpt", "garbled_slack.rpt",
                     "mismarked_slack.rpt", "unconstrained.rpt", "unannotated.rpt", "no_unit.rpt",
                     "absent.rpt"):
            with self.subTest(name), self.assertRaises(MeasureError):
                read_timing(CASES / name, "slow")


class RouteMetricsTest(unittest.TestCase):
    def test_counts_add_up(self):
        self.assertEqual(read_route(CASES / "clean" / ROUTE_JSON), 0)
        self.assertEqual(read_route(CASES / "route_violations.json"), 5)

    def test_bad_metrics_are_refused(self):
        for name in ("route_no_drc.json", "route_cut_short.json", "absent.json"):
            with self.subTest(name), self.assertRaises(MeasureError):
                read_route(CASES / name)


class FiguresTest(unittest.TestCase):
    def test_worst_of_setup_and_hold_at_each_corner(self):
        self.assertEqual(figures(CASES / "clean"),
                         {"route_violations": 0, "slow_slack_ns": 0.369, "fast_slack_ns": 0.128})

    def test_main_prints_three_figures_or_fails(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(main([str(CASES / "clean")]), 0)
        self.assertEqual(out.getvalue().splitlines(),
                         ["route_violations = 0", "slow_slack_ns = 0.369", "fast_slack_ns = 0.128"])
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main([str(CASES)]), 1)
            self.assertEqual(main([]), 2)


if __name__ == "__main__":
    unittest.main()
