import unittest

import numpy as np

from bronze_spot.figures import powerdown
from bronze_spot.measure import MeasureError
from records import FigureScriptTest, figures

SUPPLY = 1.2
PERIOD = 500e-9
SPIKE = 0.2e-9
END = 10e-6
PD_RISES = 4.626e-6


def clock_grid(end):
    """A 20 ns grid with dense points on each rising clock edge, as ngspice steps."""
    coarse = np.arange(0, end + 1e-12, 20e-9)
    edges = np.arange(0, end, PERIOD)
    dense = (edges[:, None] + np.linspace(0, SPIKE, 9)[None, :]).ravel()
    return np.unique(np.round(np.concatenate((coarse, dense[dense <= end])), 15))


def record(vdda=0.5e-6, vddd=20e-9, charge=0.1e-12, running=300e-6, clock_stops=None):
    """Running to PD_RISES with a trial code, then power-down: leakage in A and clock charge in C a period."""
    time = clock_grid(END)
    off = (time < 0.626e-6) | (time >= PD_RISES)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    if clock_stops is not None:
        clock[time > clock_stops] = 0.0
    spikes = np.where(phase < SPIKE, 2 * charge / SPIKE * (1 - np.abs(2 * phase / SPIKE - 1)), 0.0)
    table = {"time": time,
             "i(vdda)": -np.where(off, vdda, running),
             "i(vddd)": -(vddd + spikes),
             "clk": clock,
             "pd": np.where(off, SUPPLY, 0.0),
             "any": np.zeros_like(time)}
    for k in range(8):
        table[f"p{k}"] = np.full_like(time, 2.0 if k == 4 else 1.85)
    for k in range(8):
        table[f"winner{k}"] = np.zeros_like(time)
    for k in range(8):
        table[f"passed{k}"] = np.zeros_like(time)
    table["no_object"] = np.full_like(time, SUPPLY)
    table["cal_done"] = np.zeros_like(time)
    table["cal_fail"] = np.zeros_like(time)
    for bit in range(5):
        table[f"code{bit}"] = np.where((bit == 4) & (time > 2e-6) & ~off, SUPPLY, 0.0)
    return table




class PowerdownFiguresTest(FigureScriptTest):
    module, record, supply = powerdown, "powerdown.dat", SUPPLY

    def run_figures(self, table):
        text = self.printed(table)
        return figures(text), text

    # KNOWN ANSWERS
    def test_leakage_and_clock_charge(self):
        values, text = self.run_figures(record())
        self.assertAlmostEqual(values["vdda_ua"], 0.5, delta=1e-4)
        self.assertAlmostEqual(values["vddd_ua"], 0.22, delta=1e-4)
        self.assertAlmostEqual(values["total_ua"], 0.72, delta=1e-4)
        self.assertIn("vdda 300 uA", text)
        self.assertIn("code 16", text)

    def test_supplies_are_not_swapped(self):
        values, _ = self.run_figures(record(vdda=0.1e-6, vddd=1.5e-6, charge=0))
        self.assertAlmostEqual(values["vdda_ua"], 0.1, delta=1e-4)
        self.assertAlmostEqual(values["vddd_ua"], 1.5, delta=1e-4)

    def test_running_current_is_left_out(self):
        late = record()
        late["i(vdda)"][late["time"] < 6.2e-6] = -300e-6
        values, _ = self.run_figures(record())
        self.assertLess(values["total_ua"], 1)
        self.assertGreater(self.run_figures(late)[0]["total_ua"], 20)

    def test_held_outputs(self):
        values, _ = self.run_figures(record())
        self.assertEqual(values["no_object"], 1)
        self.assertEqual(values["outputs_held"], 1)
        self.assertAlmostEqual(values["no_object_min_v"], SUPPLY)

    def test_no_object_dropping_is_seen(self):
        table = record()
        table["no_object"][(table["time"] > 8e-6) & (table["time"] < 8.1e-6)] = 0.1
        values, _ = self.run_figures(table)
        self.assertEqual(values["no_object"], 0)
        self.assertEqual(values["outputs_held"], 0)
        self.assertAlmostEqual(values["no_object_min_v"], 0.1)

    def test_winner_leaking_through_is_named(self):
        table = record()
        table["winner3"][table["time"] > 9e-6] = SUPPLY
        values, text = self.run_figures(table)
        self.assertEqual(values["no_object"], 1)
        self.assertEqual(values["outputs_held"], 0)
        self.assertIn("not held low: winner3", text)

    # REFUSED RECORDS
    def test_pd_low_in_the_window_fails(self):
        table = record()
        table["pd"][table["time"] > 9e-6] = 0.0
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_stopped_clock_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(clock_stops=7e-6))

    def test_wrong_sources_fail(self):
        table = record()
        table["p4"][:] = 1.85
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_missing_output_fails(self):
        table = record()
        del table["passed7"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)


if __name__ == "__main__":
    unittest.main()
