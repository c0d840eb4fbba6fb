import unittest

import numpy as np

from bronze_spot.figures import release
from bronze_spot.measure import MeasureError
from records import FigureScriptTest

SUPPLY = 1.08
STEP = 10e-9
END = 5.5e-6


def record(object_wait, release_wait, winner=release.WINNER):
    """Lines that show the object the given time after its step and drop it after the release's."""
    time = np.arange(0, END + STEP / 2, STEP)
    showing = (time >= release.OBJECT_STEP + object_wait) & (time < release.RELEASE_STEP + release_wait)
    table = {"time": time, "any": np.where(showing, SUPPLY, 0.0)}
    for k in range(8):
        table[f"win{k}"] = np.where(showing & (k == winner), SUPPLY, 0.0)
        table[f"obj{k}"] = np.where(showing & (k == winner), SUPPLY, 0.0)
    for k in range(8):
        level = np.full(time.size, 2.2)
        if k == release.WINNER:
            level[(time >= release.OBJECT_STEP + 20e-9) & (time < release.RELEASE_STEP + 20e-9)] = 2.35
        table[f"p{k}"] = level
    return table


class ReleaseFiguresTest(FigureScriptTest):
    module, record, supply = release, "release.dat", SUPPLY

    # KNOWN ANSWERS
    def test_object_and_release(self):
        values = self.run_figures(record(70e-9, 300e-9))
        self.assertAlmostEqual(values["object_ns"], 70, delta=10)
        self.assertAlmostEqual(values["release_ns"], 300, delta=10)

    def test_release_waits_for_the_obj_line(self):
        table = record(70e-9, 150e-9)
        time = table["time"]
        late = (time >= release.RELEASE_STEP) & (time < release.RELEASE_STEP + 420e-9)
        table["obj6"][late] = SUPPLY
        table["win6"][late] = SUPPLY
        self.assertAlmostEqual(self.run_figures(table)["release_ns"], 420, delta=10)

    def test_win_line_without_obj_shows_no_winner(self):
        table = record(70e-9, 150e-9)
        time = table["time"]
        table["win6"][(time >= release.RELEASE_STEP) & (time < release.RELEASE_STEP + 420e-9)] = SUPPLY
        self.assertAlmostEqual(self.run_figures(table)["release_ns"], 150, delta=10)

    def test_glitch_counts_until_the_or_output_stays_low(self):
        table = record(70e-9, 150e-9)
        time = table["time"]
        table["any"][(time > release.RELEASE_STEP + 300e-9) & (time < release.RELEASE_STEP + 350e-9)] = SUPPLY
        self.assertAlmostEqual(self.run_figures(table)["release_ns"], 350, delta=10)

    # FAILURES
    def test_wrong_winner_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(70e-9, 300e-9, winner=5))

    def test_object_never_shown_fails(self):
        table = record(70e-9, 300e-9)
        table["any"][:] = 0.0
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_release_that_never_settles_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(70e-9, 2e-6))

    def test_pixel_source_elsewhere_fails(self):
        table = record(70e-9, 300e-9)
        table["p5"] = table["p6"].copy()
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_missing_waveform_fails(self):
        table = record(70e-9, 300e-9)
        del table["obj6"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            release.run(self.folder.name, SUPPLY)


if __name__ == "__main__":
    unittest.main()
