import unittest
from pathlib import Path

import numpy as np

from bronze_spot.figures import supply
from bronze_spot.figures.supply import average
from bronze_spot.measure import MeasureError
from records import FigureScriptTest, figures

SUPPLY = 1.2
PERIOD = 500e-9
SPIKE = 0.2e-9
CASES = Path(__file__).parent / "cases"


def clock_grid(end):
    """A 20 ns grid with dense points on each rising clock edge, as ngspice steps."""
    coarse = np.arange(0, end + 1e-12, 20e-9)
    edges = np.arange(0, end, PERIOD)
    dense = (edges[:, None] + np.linspace(0, SPIKE, 9)[None, :]).ravel()
    return np.unique(np.round(np.concatenate((coarse, dense[dense <= end])), 15))


def spikes(time, charge):
    """Triangles of the given charge on each rising clock edge."""
    phase = np.mod(time, PERIOD)
    height = 2 * charge / SPIKE
    return np.where(phase < SPIKE, height * (1 - np.abs(2 * phase / SPIKE - 1)), 0.0)


def record(vdda=300e-6, vddd=1e-6, charge=1e-12, done=17e-6, lit=17.5e-6, end=22e-6, clock_stops=None):
    """A supply record: delivered currents in A, clock charge in C per period on vddd."""
    time = clock_grid(end)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    if clock_stops is not None:
        clock[time > clock_stops] = 0.0
    table = {"time": time,
             "i(vdda)": np.full_like(time, -vdda),
             "i(vddd)": -(vddd + spikes(time, charge)),
             "clk": clock,
             "pd": np.where(time < 1.125e-6, SUPPLY, 0.0)}
    for k in range(8):
        table[f"p{k}"] = np.where(time < lit, 1.3, 1.85)
    table["no_object"] = np.full_like(time, SUPPLY)
    table["cal_done"] = np.where(time >= done, SUPPLY, 0.0)
    table["cal_fail"] = np.zeros_like(time)
    for bit in range(5):
        table[f"code{bit}"] = np.where((time >= done) & (bit in (0, 3)), SUPPLY, 0.0)
    return table




class AverageTest(unittest.TestCase):

    def test_uneven_samples_weigh_by_time(self):
        time = clock_grid(3e-6)
        wave = 1e-6 + spikes(time, 1e-12)
        self.assertAlmostEqual(average(time, wave, 0.125e-6, 2.125e-6), 3e-6, delta=1e-9)

    def test_window_ends_between_samples(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        wave = np.array([0.0, 0.0, 4.0, 4.0])
        self.assertAlmostEqual(average(time, wave, 1.5, 2.5), 3.5)

    def test_window_outside_the_record_fails(self):
        time = np.array([0.0, 1.0, 2.0])
        with self.assertRaises(MeasureError):
            average(time, time, 0.5, 2.5)
        with self.assertRaises(MeasureError):
            average(time, time, 1.5, 1.0)


class SupplyFiguresTest(FigureScriptTest):
    module, record, supply = supply, "supply.dat", SUPPLY

    def run_figures(self, table):
        text = self.printed(table)
        return figures(text), text

    # KNOWN ANSWERS
    def test_clock_charge_and_static_currents(self):
        values, _ = self.run_figures(record())
        self.assertAlmostEqual(values["vdda_ua"], 300, delta=0.01)
        self.assertAlmostEqual(values["vddd_ua"], 3, delta=0.01)
        self.assertAlmostEqual(values["total_ua"], 303, delta=0.01)

    def test_supplies_are_not_swapped(self):
        values, _ = self.run_figures(record(vdda=2e-6, vddd=200e-6, charge=0))
        self.assertAlmostEqual(values["vdda_ua"], 2, delta=0.01)
        self.assertAlmostEqual(values["vddd_ua"], 200, delta=0.01)

    def test_state_is_printed(self):
        values, _ = self.run_figures(record())
        self.assertEqual(values["code_in_use"], 9)
        self.assertEqual(values["cal_fail"], 0)
        self.assertEqual(values["no_object"], 1)
        self.assertAlmostEqual(values["cal_done_after_pd_us"], 15.875, delta=0.025)

    def test_only_the_window_counts(self):
        early = record()
        early["i(vdda)"][early["time"] < 18.5e-6] = -1e-3
        late = record()
        late["i(vdda)"][late["time"] > 20e-6] = -1e-3
        self.assertAlmostEqual(self.run_figures(early)[0]["vdda_ua"], 300, delta=0.01)
        self.assertGreater(self.run_figures(late)[0]["vdda_ua"], 600)

    def test_returned_current_counts_as_zero(self):
        values, text = self.run_figures(record(vddd=-2e-6, charge=0))
        self.assertAlmostEqual(values["vddd_ua"], -2, delta=0.01)
        self.assertAlmostEqual(values["total_ua"], 300, delta=0.01)
        self.assertIn("vddd takes", text)

    # REFUSED RECORDS
    def test_calibration_not_done_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(done=25e-6))

    def test_calibration_on_lit_inputs_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(done=17e-6, lit=16e-6))

    def test_stopped_clock_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(clock_stops=20e-6))

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            self.run_figures(record(end=21e-6))

    def test_missing_current_fails(self):
        table = record()
        del table["i(vddd)"]
        with self.assertRaises(MeasureError):
            self.run_figures(table)

    def test_garbled_record_fails(self):
        (Path(self.folder.name) / "supply.dat").write_text((CASES / "supply_garbled.dat").read_text())
        with self.assertRaises(MeasureError):
            supply.run(self.folder.name, SUPPLY)

    def test_missing_record_fails(self):
        with self.assertRaises(MeasureError):
            supply.run(self.folder.name, SUPPLY)


if __name__ == "__main__":
    unittest.main()
