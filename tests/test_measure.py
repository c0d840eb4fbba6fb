import tempfile
import unittest
from pathlib import Path

import numpy as np

from bronze_spot.measure import (MeasureError, decision, first_time_stays, logic_level, read_table,
                                 row_correct, settle_time, value_at)


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    return Path(handle.name)


def outputs(time, winner, no_object, supply=1.2):
    """A table of logic outputs holding one decision for the whole record."""
    table = {"time": time}
    for k in range(8):
        level = supply if k == winner else 0.0
        table[f"v(winner{k})"] = np.full_like(time, level)
        table[f"v(passed{k})"] = np.full_like(time, level)
    table["v(no_object)"] = np.full_like(time, supply * no_object)
    return table


class ReadTable(unittest.TestCase):
    def test_columns_by_name(self):
        path = write("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
        table = read_table(path)
        self.assertEqual(list(table), ["time", "v(a)", "v(b)"])
        self.assertEqual(table["v(b)"][1], 4.0)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_table("/nonexistent/channel.dat")

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 1\n1e-9\n"))

    def test_text_in_data(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n0 1\n1e-9 nope\n"))

    def test_time_must_increase(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n1e-9 1\n0 1\n"))

    def test_nested_sweep_restarts_its_scale(self):
        table = read_table(write("v-sweep v(a)\n0 1\n0.1 2\n0 3\n0.1 4\n"), increasing=False)
        self.assertEqual(list(table["v(a)"]), [1, 2, 3, 4])
        with self.assertRaises(MeasureError):
            read_table(write("v-sweep v(a)\n0 1\n0.1 nan\n"), increasing=False)

    def test_empty(self):
        with self.assertRaises(MeasureError):
            read_table(write("time v(a)\n"))


class Levels(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(logic_level(1.1, 1.2), 1)
        self.assertEqual(logic_level(0.1, 1.2), 0)

    def test_between_levels_fails(self):
        with self.assertRaises(MeasureError):
            logic_level(0.6, 1.2)

    def test_value_outside_record_fails(self):
        time = np.array([0.0, 1.0])
        with self.assertRaises(MeasureError):
            value_at(time, time, 2.0)
        self.assertAlmostEqual(value_at(time, 2 * time, 0.25), 0.5)


class Decisions(unittest.TestCase):
    def test_one_hot_winner(self):
        time = np.linspace(0, 1e-6, 11)
        observed = decision(outputs(time, 4, 0), 0.5e-6, 1.2)
        self.assertEqual(observed["winner"], 4)
        self.assertTrue(row_correct(observed, 4))
        self.assertFalse(row_correct(observed, 2))
        self.assertFalse(row_correct(observed, None))

    def test_no_object(self):
        time = np.linspace(0, 1e-6, 11)
        observed = decision(outputs(time, None, 1), 0.5e-6, 1.2)
        self.assertIsNone(observed["winner"])
        self.assertTrue(row_correct(observed, None))
        self.assertFalse(row_correct(observed, 4))

    def test_two_winners_are_wrong(self):
        time = np.linspace(0, 1e-6, 11)
        table = outputs(time, 4, 0)
        table["v(winner2)"] = np.full_like(time, 1.2)
        observed = decision(table, 0.5e-6, 1.2)
        self.assertEqual(observed["winner"], (2, 4))
        self.assertFalse(row_correct(observed, 4))
        self.assertFalse(row_correct(observed, 2))

    def test_winner_with_no_object_high_is_wrong(self):
        time = np.linspace(0, 1e-6, 11)
        self.assertFalse(row_correct(decision(outputs(time, 4, 1), 0.5e-6, 1.2), 4))

    def test_missing_output_fails(self):
        time = np.linspace(0, 1e-6, 11)
        table = outputs(time, 4, 0)
        del table["v(winner7)"]
        with self.assertRaises(MeasureError):
            decision(table, 0.5e-6, 1.2)


class Settling(unittest.TestCase):
    def test_exponential_settles_at_three_tau(self):
        time = np.linspace(0, 10e-6, 10001)
        tau = 1e-6
        wave = 8.5e-6 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / tau))
        # within 5 % after ln(20) tau
        self.assertAlmostEqual(settle_time(time, wave, 2e-6), np.log(20) * tau, delta=0.02e-6)

    def test_falling_wave_settles_the_same(self):
        time = np.linspace(0, 10e-6, 10001)
        wave = 1 + np.exp(-time / 1e-6)
        self.assertAlmostEqual(settle_time(time, wave, 0.0), np.log(20) * 1e-6, delta=0.02e-6)

    def test_late_glitch_counts(self):
        time = np.linspace(0, 10e-6, 1001)
        wave = np.ones_like(time)
        wave[(time > 6e-6) & (time < 6.5e-6)] = 0.5
        self.assertAlmostEqual(settle_time(time, wave, 1e-6), 5.5e-6, delta=0.02e-6)

    def test_never_settles(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(MeasureError):
            first_time_stays(time, time, 0.0, lambda part: part > 2.0)

    def test_zero_final_fails(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(MeasureError):
            settle_time(time, np.zeros_like(time), 0.0)


if __name__ == "__main__":
    unittest.main()
