import unittest
from pathlib import Path

import numpy as np

from bronze_spot.figures import wake
from bronze_spot.figures.delay import LOW_BACKGROUND
from bronze_spot.measure import MeasureError
from records import FigureScriptTest, write_table

SUPPLY = 1.2
STEP = 10e-9
END = 17.5e-6
RELEASE = 0.52e-6
DONE = 16.5e-6




def record(release=RELEASE, done=DONE, decided=DONE, winner=4, fail=False):
    """Outputs that show winner from decided on, with cal_done from done."""
    time = np.arange(0, END + STEP / 2, STEP)
    table = {"time": time, "pd": np.where((time >= 0.1e-6) & (time < release), SUPPLY, 0.0)}
    table["cal_done"] = np.where(time >= done, SUPPLY, 0.0)
    table["cal_fail"] = np.where(time >= done, SUPPLY, 0.0) if fail else np.zeros_like(time)
    for bit in range(5):
        table[f"code{bit}"] = np.where(time >= done - 1e-6, SUPPLY, 0.0) if bit < 2 else np.zeros_like(time)
    for k in range(8):
        table[f"winner{k}"] = np.where((time >= decided) & (k == winner), SUPPLY, 0.0)
    table["no_object"] = np.where(time >= decided, 0.0, SUPPLY)
    for k, level in enumerate(LOW_BACKGROUND):
        table[f"p{k}"] = np.where(time >= 14.77e-6, level, 1.3)
    return table


class WakeFiguresTest(FigureScriptTest):
    module, record, supply = wake, "wake.dat", SUPPLY

    # KNOWN ANSWERS
    def test_cal_done_sets_the_decision(self):
        values = self.run_figures(record(decided=15e-6))
        self.assertAlmostEqual(values["decision_us"], 15.98, delta=0.01)
        self.assertAlmostEqual(values["cal_done_after_pd_us"], 15.98, delta=0.01)
        self.assertEqual(values["code_in_use"], 3)

    def test_late_winner_sets_the_decision(self):
        values = self.run_figures(record(decided=16.8e-6))
        self.assertAlmostEqual(values["decision_us"], 16.28, delta=0.01)
        self.assertAlmostEqual(values["cal_done_after_pd_us"], 15.98, delta=0.01)

    def test_counted_from_release(self):
        values = self.run_figures(record(release=1.02e-6, decided=15e-6))
        self.assertAlmostEqual(values["decision_us"], 15.48, delta=0.01)

    def test_winner_lost_again_counts_until_it_stays(self):
        table = record()
        time = table["time"]
        table["winner4"][(time > 16.9e-6) & (time < 17.1e-6)] = 0.0
        values = self.run_figures(table)
        self.assertAlmostEqual(values["decision_us"], 17.1 - 0.52, delta=0.01)

    # FAILURES
    def test_wrong_winner_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(winner=7))

    def test_failed_calibration_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(fail=True))

    def test_pd_that_never_falls_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(release=END + 1e-6))

    def test_missing_waveform_fails(self):
        table = record()
        del table["cal_done"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_garbled_file_fails(self):
        write_table(self.folder.name, "wake.dat", record())
        path = Path(self.folder.name) / "wake.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:50] + [lines[50].rsplit(" ", 3)[0]] + lines[51:]))
        with self.assertRaises(MeasureError):
            wake.run(self.folder.name, SUPPLY)


if __name__ == "__main__":
    unittest.main()
