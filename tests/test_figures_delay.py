import unittest

import numpy as np

from bronze_spot.figures import delay
from bronze_spot.measure import MeasureError
from records import FigureScriptTest

SUPPLY = 1.2
STEP = 10e-9
END = 25.5e-6
RELEASE = 0.52e-6
DONE = 16.5e-6
STEPS = [change[1] for change in delay.CHANGES]
NAMES = [change[0] for change in delay.CHANGES]
WINNERS = [change[5] for change in delay.CHANGES]




def record(delays, winners=WINNERS):
    """Outputs that move to each change's winner the given time after its step."""
    time = np.arange(0, END + STEP / 2, STEP)
    table = {"time": time, "pd": np.where(time < RELEASE, SUPPLY, 0.0)}
    table["cal_done"] = np.where(time >= DONE, SUPPLY, 0.0)
    table["cal_fail"] = np.zeros_like(time)
    for bit in range(5):
        table[f"code{bit}"] = np.where(time >= DONE - 1e-6, SUPPLY, 0.0) if bit < 2 else np.zeros_like(time)

    # decision held by each sample: background only until the first change settles
    winner_now = np.full(time.size, -1)
    for step, wait, winner in zip(STEPS, delays, winners):
        winner_now[time >= step + wait] = -1 if winner is None else winner
    for k in range(8):
        table[f"winner{k}"] = np.where(winner_now == k, SUPPLY, 0.0)
    table["no_object"] = np.where(winner_now < 0, SUPPLY, 0.0)

    rows = [delay.BACKGROUND_ONLY] + [change[4] for change in delay.CHANGES]
    starts = [14.75e-6] + STEPS
    sources = np.full((8, time.size), 1.3)
    for row, start in zip(rows, starts):
        sources[:, time >= start + 20e-9] = np.array(row)[:, None]
    for k in range(8):
        table[f"p{k}"] = sources[k]
    return table


class DelayFiguresTest(FigureScriptTest):
    module, record, supply = delay, "delay.dat", SUPPLY

    # KNOWN ANSWERS
    def test_rows_chain(self):
        for before, after in zip(delay.CHANGES, delay.CHANGES[1:]):
            self.assertEqual(before[4], after[2])
            self.assertEqual(before[5], after[3])

    def test_each_change_and_worst(self):
        delays = [120e-9, 340e-9, 60e-9, 260e-9, 90e-9, 200e-9, 150e-9, 310e-9]
        values = self.run_figures(record(delays))
        for name, wait in zip(NAMES, delays):
            self.assertAlmostEqual(values[f"{name}_ns"], wait * 1e9, delta=10)
        self.assertAlmostEqual(values["winner_ns"], 340, delta=10)

    def test_worst_found_in_any_position(self):
        for position in range(len(STEPS)):
            delays = [60e-9 + 20e-9 * k for k in range(len(STEPS))]
            delays[position] = 450e-9
            with self.subTest(position=position):
                self.assertAlmostEqual(self.run_figures(record(delays))["winner_ns"], 450, delta=10)
        for delays, worst in (([200e-9, 60e-9, 80e-9, 70e-9, 90e-9, 100e-9, 110e-9, 120e-9], 200),
                              ([100e-9, 90e-9, 70e-9, 80e-9, 60e-9, 120e-9, 110e-9, 200e-9], 200)):
            with self.subTest(delays=delays):
                self.assertAlmostEqual(self.run_figures(record(delays))["winner_ns"], worst, delta=10)

    def test_glitch_counts_until_output_stays(self):
        table = record([100e-9] * 8)
        time = table["time"]
        late = (time > STEPS[1] + 250e-9) & (time < STEPS[1] + 300e-9)
        table["winner7"][late] = SUPPLY
        values = self.run_figures(table)
        self.assertAlmostEqual(values["low_to_high_ns"], 300, delta=10)

    def test_old_winner_must_fall_for_runner_up(self):
        table = record([100e-9] * 8)
        time = table["time"]
        table["winner4"][(time >= STEPS[3]) & (time < STEPS[3] + 380e-9)] = SUPPLY
        values = self.run_figures(table)
        self.assertAlmostEqual(values["winner_to_runner_up_ns"], 380, delta=10)
        self.assertAlmostEqual(values["winner_ns"], 380, delta=10)

    def test_no_object_must_rise_for_background_only(self):
        table = record([100e-9] * 8)
        time = table["time"]
        table["no_object"][(time >= STEPS[5]) & (time < STEPS[5] + 600e-9)] = 0.0
        values = self.run_figures(table)
        self.assertAlmostEqual(values["high_to_background_only_ns"], 600, delta=10)

    def test_bright_background_release_counts_until_no_object(self):
        table = record([100e-9] * 8)
        time = table["time"]
        table["no_object"][(time >= STEPS[7]) & (time < STEPS[7] + 520e-9)] = 0.0
        table["winner6"][(time >= STEPS[7]) & (time < STEPS[7] + 480e-9)] = SUPPLY
        values = self.run_figures(table)
        self.assertAlmostEqual(values["object_to_background_2p2_ns"], 520, delta=10)
        self.assertAlmostEqual(values["winner_ns"], 520, delta=10)

    # FAILURES
    def test_wrong_winner_fails(self):
        for change, wrong in ((1, 3), (3, 4)):
            winners = list(WINNERS)
            winners[change] = wrong
            with self.subTest(change=NAMES[change]), self.assertRaises(MeasureError):
                self.run_figures(record([100e-9] * 8, winners=winners))

    def test_swapped_runner_up_sources_fail(self):
        table = record([100e-9] * 8)
        time = table["time"]
        row = (time >= STEPS[3] + 20e-9) & (time < STEPS[4])
        table["p3"][row], table["p4"][row] = table["p4"][row].copy(), table["p3"][row].copy()
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_output_already_moved_before_step_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record([100e-9, -200e-9] + [100e-9] * 6))

    def test_missing_waveform_fails(self):
        table = record([100e-9] * 8)
        del table["no_object"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            delay.run(self.folder.name, SUPPLY)

    def test_short_record_fails(self):
        table = record([100e-9] * 8)
        keep = table["time"] < 23.9e-6
        with self.assertRaises(MeasureError):
            self.run_figures({name: wave[keep] for name, wave in table.items()})


if __name__ == "__main__":
    unittest.main()
