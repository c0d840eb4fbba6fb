import unittest
from pathlib import Path

import numpy as np

from bronze_spot.figures import calibration
from bronze_spot.measure import MeasureError
from records import FigureScriptTest, figures, write_table

SUPPLY = 1.2
STEP = 10e-9
EDGE = 20e-9
END = 29.25e-6
RELEASE = 0.52e-6
RAMP = 0.1e-6
DONE = 16.5e-6




def level(time, start, stop=None):
    """Logic high from start to stop, low elsewhere."""
    high = time >= start
    if stop is not None:
        high &= time < stop
    return np.where(high, SUPPLY, 0.0)


def row_end(background_index, position):
    return calibration.DARK_END + (8 * background_index + position + 1) * calibration.ROW_LENGTH


def record(missed=(), neighbour=(), done=DONE, fail=False):
    """Outputs of a calibration run in which the object rows listed in missed fail.

    A row in neighbour raises the pixel next to the object instead of the object.
    """
    time = np.arange(0, END + STEP / 2, STEP)
    table = {"time": time, "pd": np.where((time >= RAMP) & (time < RELEASE), SUPPLY, 0.0)}
    table["cal_done"] = level(time, done) if done is not None else np.zeros_like(time)
    table["cal_fail"] = level(time, done) if fail and done is not None else np.zeros_like(time)
    table["no_object"] = np.where(time < calibration.DARK_END + 50e-9, SUPPLY, 0.0)
    code_start = DONE - 1e-6
    for bit, value in enumerate([1, 1, 0, 0, 0]):
        table[f"code{bit}"] = level(time, code_start) if value else np.zeros_like(time)

    sources = np.full((8, time.size), calibration.DARK)
    passed = np.zeros((8, time.size))
    for index, (_, background) in enumerate(calibration.BACKGROUNDS):
        for position in range(8):
            end = row_end(index, position)
            start = end - calibration.ROW_LENGTH
            inside = (time >= start + EDGE) & (time < end + EDGE)
            sources[:, inside] = background
            sources[position, inside] = background + calibration.CONTRAST
            if (background, position) in missed:
                continue
            lit = (position + 1) % 8 if (background, position) in neighbour else position
            if done is not None:
                passed[lit, (time >= start + 200e-9) & (time < end + 50e-9)] = SUPPLY
    for k in range(8):
        table[f"passed{k}"] = passed[k]
        table[f"p{k}"] = sources[k]
    return table


class CalibrationFiguresTest(FigureScriptTest):
    module, record, supply = calibration, "calibration.dat", SUPPLY

    def run_figures(self, table):
        text = self.printed(table)
        return figures(text), text

    # KNOWN ANSWERS
    def test_every_row_right(self):
        values, _ = self.run_figures(record())
        self.assertEqual(values["dark_no_object"], 1)
        self.assertEqual(values["objects_1p5"], 8)
        self.assertEqual(values["objects_2p2"], 8)
        self.assertEqual(values["code_in_use"], 3)
        self.assertEqual(values["cal_fail"], 0)
        self.assertAlmostEqual(values["cal_done_after_pd_us"], 15.98, delta=0.01)

    def test_missed_objects_counted_at_their_background(self):
        values, text = self.run_figures(record(missed={(1.5, 6), (2.2, 3), (2.2, 0)}))
        self.assertEqual(values["objects_1p5"], 7)
        self.assertEqual(values["objects_2p2"], 6)
        self.assertIn("objects at 1.5 V failed at positions [6]", text)
        self.assertIn("objects at 2.2 V failed at positions [0, 3]", text)

    def test_neighbour_passing_is_no_object_pass(self):
        values, text = self.run_figures(record(neighbour={(1.5, 2)}))
        self.assertEqual(values["objects_1p5"], 7)
        self.assertEqual(values["objects_2p2"], 8)
        self.assertIn("background pixels [3] passed too", text)

    # DARK CHECK
    def test_false_object_after_cal_done_fails_dark_check(self):
        table = record()
        time = table["time"]
        table["no_object"][(time > DONE + 100e-9) & (time < DONE + 200e-9)] = 0.0
        values, _ = self.run_figures(table)
        self.assertEqual(values["dark_no_object"], 0)

    def test_cal_fail_fails_dark_check(self):
        values, _ = self.run_figures(record(fail=True))
        self.assertEqual(values["dark_no_object"], 0)
        self.assertEqual(values["cal_fail"], 1)

    def test_late_calibration_fails_dark_check(self):
        values, _ = self.run_figures(record(done=calibration.DARK_END - 0.2e-6))
        self.assertEqual(values["dark_no_object"], 0)

    def test_no_calibration_gives_no_passes(self):
        values, text = self.run_figures(record(done=None))
        self.assertIn("cal_done never rose", text)
        self.assertNotIn("cal_done_after_pd_us", values)
        self.assertEqual(values["dark_no_object"], 0)
        self.assertEqual(values["objects_1p5"], 0)

    # BAD INPUT
    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            calibration.run(self.folder.name, SUPPLY)

    def test_missing_waveform_fails(self):
        table = record()
        del table["passed4"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_garbled_file_fails(self):
        write_table(self.folder.name, "calibration.dat", record())
        path = Path(self.folder.name) / "calibration.dat"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 3)
        path.write_text("\n".join(lines))
        with self.assertRaises(MeasureError):
            calibration.run(self.folder.name, SUPPLY)

    def test_rows_out_of_step_with_deck_fail(self):
        table = record()
        for k in range(8):
            table[f"p{k}"] = np.roll(table[f"p{k}"], 75)
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_undecided_output_fails(self):
        table = record()
        when = row_end(0, 5) - calibration.READ_BEFORE_END
        table["passed5"][np.abs(table["time"] - when) < 20e-9] = SUPPLY / 2
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_pd_that_never_falls_fails(self):
        table = record()
        table["pd"] = np.where(table["time"] >= RAMP, SUPPLY, 0.0)
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_pd_that_is_never_high_fails(self):
        table = record()
        table["pd"] = np.zeros_like(table["time"])
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_release_is_the_fall_after_the_ramp(self):
        table = record()
        release = calibration.release_time(table, SUPPLY)
        self.assertAlmostEqual(release * 1e6, RELEASE * 1e6, delta=STEP * 1e6)


if __name__ == "__main__":
    unittest.main()
