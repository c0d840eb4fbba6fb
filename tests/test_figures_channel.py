import io
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

from bronze_spot.figures import channel
from bronze_spot.measure import MeasureError

SUPPLY = 1.2


def write_run(folder, winners, drop=None, passes=None):
    """channel.dat holding, in turn, each row's decision and, where given, its passed pixels."""
    time = np.arange(0, 29e-6 + 1e-9, 10e-9)
    names = [f"winner{k}" for k in range(8)] + [f"passed{k}" for k in range(8)]
    names += ["no_object", "cal_done", "cal_fail"] + [f"code{bit}" for bit in range(5)]
    columns = {name: np.zeros_like(time) for name in names}
    columns["cal_done"][time > 18e-6] = SUPPLY
    columns["code0"][:] = SUPPLY
    columns["code1"][:] = SUPPLY
    starts = [20e-6, 21.5e-6, 23e-6, 24.5e-6, 26e-6, 27.5e-6, 29.1e-6]
    for row, winner in enumerate(winners):
        span = (time >= starts[row]) & (time < starts[row + 1])
        if winner is None:
            columns["no_object"][span] = SUPPLY
        else:
            columns[f"winner{winner}"][span] = SUPPLY
            for pixel in (passes or {}).get(row, (winner,)):
                columns[f"passed{pixel}"][span] = SUPPLY
    columns["no_object"][time < 20e-6] = SUPPLY
    columns["xchannel.node6"] = np.full_like(time, 1.9)
    columns["xchannel.xrow.xvtoi6.mid2"] = np.full_like(time, 2.5)
    columns["xchannel.xrow.xaverage.m6"] = np.full_like(time, 0.6)
    if drop:
        del columns[drop]
    lines = [" ".join(["time"] + [f"v({name})" for name in columns])]
    for index, moment in enumerate(time):
        lines.append(" ".join([f"{moment:.9e}"] + [f"{columns[name][index]:.4f}" for name in columns]))
    (Path(folder) / "channel.dat").write_text("\n".join(lines) + "\n")


def figures(folder):
    out = io.StringIO()
    with redirect_stdout(out):
        channel.run(folder, SUPPLY)
    return dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)


TIE_PASSES = {3: (3, 5), 4: (2, 3, 4, 5, 6)}


class Channel(unittest.TestCase):
    def test_all_rows_right(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4, 2, None, 3, 2, 6], passes=TIE_PASSES)
            result = figures(folder)
        self.assertEqual(result["rows_correct"], "3")
        self.assertEqual(result["ties_correct"], "2")
        self.assertEqual(result["spot_correct"], "1")
        self.assertAlmostEqual(float(result["spot_pmos_cascode_vsd"]), 0.6)
        self.assertAlmostEqual(float(result["spot_nmos_cascode_vds"]), 1.3)
        self.assertEqual(result["code_in_use"], "3")
        self.assertAlmostEqual(float(result["cal_done_us"]), 18.01, places=2)

    def test_swapped_rows_are_wrong(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [2, 4, None])
            self.assertEqual(figures(folder)["rows_correct"], "1")

    def test_object_in_background_row_is_wrong(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4, 2, 7])
            self.assertEqual(figures(folder)["rows_correct"], "2")

    def test_rightmost_of_a_tie_is_wrong(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4, 2, None, 5, 6, 7], passes=TIE_PASSES)
            result = figures(folder)
        self.assertEqual(result["ties_correct"], "0")
        self.assertEqual(result["spot_correct"], "0")

    def test_tie_with_a_missing_passed_pixel_is_wrong(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4, 2, None, 3, 2], passes={3: (3,), 4: (2, 3, 4, 5, 6)})
            self.assertEqual(figures(folder)["ties_correct"], "1")

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [4, 2, None], drop="no_object")
            with self.assertRaises(MeasureError):
                figures(folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                figures(folder)


if __name__ == "__main__":
    unittest.main()
