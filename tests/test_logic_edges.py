import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

from bronze_spot.logic_edges import compare, crossings, main, summary
from bronze_spot.measure import MeasureError
from records import write_table

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])


def pulse(rise_at, fall_at, high=1.2):
    """A ramp of 0.1 ns up at rise_at and down at fall_at, sampled at 0.05 ns."""
    time = np.arange(0, 6e-9, 0.05e-9)
    wave = np.clip((time - rise_at) / 0.1e-9 + 0.5, 0, 1) - np.clip((time - fall_at) / 0.1e-9 + 0.5, 0, 1)
    return time, wave * high


class LogicEdgesTest(unittest.TestCase):

    def test_crossings_interpolate_both_directions(self):
        wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
        found = crossings(TIME, wave, 0.6)
        self.assertEqual([direction for _, direction in found], [1, -1])
        self.assertAlmostEqual(found[0][0], 1.5e-9)
        self.assertAlmostEqual(found[1][0], 3.5e-9)

    def test_summary_reads_edges_and_final_level(self):
        time, wave = pulse(1e-9, 3e-9)
        result = summary({"time": time, "v(passed0)": wave}, ["passed0"], 1.2)
        self.assertEqual(result["passed0"]["final"], 0)
        self.assertAlmostEqual(result["passed0"]["edges"][0][0], 1e-9, delta=1e-13)
        self.assertAlmostEqual(result["passed0"]["edges"][1][0], 3e-9, delta=1e-13)

    def test_mid_level_at_the_end_is_refused(self):
        with self.assertRaises(MeasureError):
            summary({"time": TIME, "x": np.full(6, 0.6)}, ["x"], 1.2)

    def test_skew_is_the_worst_in_either_order(self):
        a = {"x": {"edges": [(1.0e-9, 1), (3.0e-9, -1)], "final": 0}}
        b = {"x": {"edges": [(1.1e-9, 1), (3.3e-9, -1)], "final": 0}}
        for first, second in ((a, b), (b, a)):
            differences, skew = compare(first, second, 0.5e-9)
            self.assertEqual(differences, [])
            self.assertAlmostEqual(skew, 0.3e-9)

    def test_late_edge_is_reported(self):
        a = {"x": {"edges": [(1.0e-9, 1)], "final": 1}}
        b = {"x": {"edges": [(2.0e-9, 1)], "final": 1}}
        self.assertEqual(len(compare(a, b, 0.5e-9)[0]), 1)

    def test_missing_edge_and_other_final_are_reported(self):
        a = {"x": {"edges": [(1.0e-9, 1), (3.0e-9, -1)], "final": 0}}
        b = {"x": {"edges": [(1.0e-9, 1)], "final": 1}}
        differences, _ = compare(a, b, 0.5e-9)
        self.assertEqual(len(differences), 2)

    def test_swapped_edge_is_reported(self):
        a = {"x": {"edges": [(1.0e-9, 1), (3.0e-9, -1)], "final": 0}}
        b = {"x": {"edges": [(1.0e-9, -1), (3.0e-9, 1)], "final": 0}}
        self.assertEqual(len(compare(a, b, 0.5e-9)[0]), 1)

    def test_command_compares_two_records(self):
        with tempfile.TemporaryDirectory() as folder:
            time, early = pulse(1e-9, 3e-9)
            late = pulse(1.2e-9, 3e-9)[1]
            write_table(folder, "a.dat", {"time": time, "x": early})
            write_table(folder, "b.dat", {"time": time, "x": late})
            arguments = [str(Path(folder) / "a.dat"), str(Path(folder) / "b.dat"), "--supply", "1.2",
                         "--signals", "x"]
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(main(arguments + ["--tolerance", "300e-12"]), 0)
            self.assertIn("worst_skew_ps = 200.0", output.getvalue())
            with redirect_stdout(io.StringIO()):
                self.assertEqual(main(arguments + ["--tolerance", "100e-12"]), 1)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "garbled.dat").write_text("time x\n0 0\n1e-9 nope\n")
            for name in ("none.dat", "garbled.dat"):
                with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                    self.assertEqual(main([str(Path(folder) / name), str(Path(folder) / name), "--supply", "1.2",
                                           "--tolerance", "1e-10", "--signals", "x"]), 1)


if __name__ == "__main__":
    unittest.main()
