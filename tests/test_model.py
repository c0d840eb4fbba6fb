import math
import unittest
from pathlib import Path

import numpy as np

from bronze_spot import model
from bronze_spot.measure import MeasureError
from bronze_spot.model_bench import read_levels, switching_points, worst_error

CASES = Path(__file__).parent / "cases" / "model"
RESISTANCE = 100e3
V_GS = 0.5


def linear_filter(epsilon_amps_per_code=50e-9 * 7):
    """Ideal blocks: I = (V - V_GS)/R on every copy, unit = (S + c I_lsb)/8, replica half."""
    volts = np.linspace(1.0, 3.0, 201)
    current = (volts - V_GS) / RESISTANCE
    vtoi = {"vin": volts, "cmp": current, "bank": current, "rep": current / 2}
    sums = np.linspace(8 * current[0], 8 * current[-1], 401)
    codes = np.arange(model.CODES)[:, None]
    dac = np.broadcast_to(codes * epsilon_amps_per_code, (model.CODES, sums.size)).copy()
    unit = (sums[None, :] + dac) / 8
    return model.Filter(vtoi, {"sum": sums, "unit": unit, "dac": dac})


class FilterTest(unittest.TestCase):
    def test_epsilon_of_ideal_blocks(self):
        # f(V0) = (f(V0) + 7 f(Vb) + c I_lsb)/8, so V0 - Vb = R c I_lsb / 7
        filter_ = linear_filter()
        self.assertAlmostEqual(filter_.epsilon(1.5, 4) * 1e3, 4 * 50e-9 * RESISTANCE * 1e3, places=3)
        self.assertAlmostEqual(filter_.epsilon(2.2, 1) * 1e3, 5.0, places=3)

    def test_slope_is_seven_eighths_of_the_transconductance(self):
        self.assertAlmostEqual(linear_filter().slope(1.5, 3) * RESISTANCE, 7 / 8, places=4)

    def test_input_outside_the_run_is_refused(self):
        with self.assertRaises(MeasureError):
            linear_filter().current(linear_filter().copy, np.array([3.5]))

    def test_falling_transfer_is_refused(self):
        volts = np.linspace(1.0, 3.0, 5)
        falling = {"vin": volts, "cmp": -volts, "bank": volts, "rep": volts}
        with self.assertRaises(MeasureError):
            model.Filter(falling, {"sum": np.arange(3.0), "unit": np.zeros((32, 3)), "dac": np.zeros((32, 3))})


class MismatchTest(unittest.TestCase):
    SIGMAS = {"input_v": 2e-3, "resistor": 0.0, "diode": 0.0, "copy": 0.0, "unit": 0.01, "dac": 0.0}

    def test_input_offset_moves_the_threshold_one_to_one(self):
        # Its own offset counts whole, and each of the seven others' an eighth over seven eighths
        mismatch = model.Mismatch(self.SIGMAS, 4000, 1)
        errors = model.threshold_errors(linear_filter(), mismatch, 1.5, 3, ("input and resistor",))
        self.assertAlmostEqual(errors.std() * 1e3, 2.0 * math.sqrt(1 + 7 / 49), delta=0.04)

    def test_unit_error_is_current_over_slope(self):
        # 1 % of the unit's (S + I_eps)/8 over 7/(8R)
        filter_ = linear_filter()
        mismatch = model.Mismatch(self.SIGMAS, 4000, 1)
        errors = model.threshold_errors(filter_, mismatch, 1.5, 3, ("bank and unit NMOS",))
        point = filter_.switching_point(1.5, 3)
        unit = ((point - V_GS) + 7 * (1.5 - V_GS)) / RESISTANCE / 8 + 3 * 50e-9 * 7 / 8
        expected = 0.01 * math.sqrt(1 + 1 / 8) * unit * RESISTANCE * 8 / 7
        self.assertAlmostEqual(errors.std() / expected, 1.0, delta=0.05)

    def calibrated(self, brighter_mv):
        """Codes in use with pixel 2 brighter than its neighbours (epsilon 5 mV a code), four rows."""
        quiet = {name: 0.0 for name in self.SIGMAS}
        factors = list(model.Mismatch(quiet, 4, 1).factors())
        factors[0] = factors[0].copy()
        factors[0][:, 2] = -brighter_mv * 1e-3
        return list(model.calibrate(linear_filter(), tuple(factors), 1.3, 0.0, np.random.default_rng(0)))

    def test_calibration_adds_two_codes_to_the_smallest_holding_code(self):
        # 12 mV flags up to code 2, so code 3 is the smallest that holds
        self.assertEqual(self.calibrated(12.0), [5, 5, 5, 5])
        # 2.5 mV flags code 0 alone
        self.assertEqual(self.calibrated(2.5), [3, 3, 3, 3])
        # 137.5 mV flags up to code 27
        self.assertEqual(self.calibrated(137.5), [30, 30, 30, 30])

    def test_calibration_with_code_0_holding(self):
        self.assertEqual(self.calibrated(0.0), [2, 2, 2, 2])

    def test_calibration_held_at_31(self):
        # Smallest holding code 29, 30 and 31, then no code holding
        for brighter_mv in (142.5, 147.5, 152.5, 157.5):
            with self.subTest(brighter_mv=brighter_mv):
                self.assertEqual(self.calibrated(brighter_mv), [31, 31, 31, 31])


class NoiseTest(unittest.TestCase):
    def test_white_density_through_one_pole(self):
        frequency = np.logspace(1, 9, 801)
        density = np.full_like(frequency, 100e-9)
        corner = 1e6
        expected = 100e-9 * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(100 / corner)))
        self.assertAlmostEqual(model.integrated_noise(frequency, density, corner, 100) / expected, 1.0, delta=0.01)

    def test_band_not_covered_is_refused(self):
        frequency = np.logspace(3, 6, 31)
        with self.assertRaises(MeasureError):
            model.integrated_noise(frequency, np.ones_like(frequency), 1e6, 100)

    def test_negative_density_is_refused(self):
        frequency = np.logspace(1, 9, 81)
        density = np.ones_like(frequency)
        density[3] = -1
        with self.assertRaises(MeasureError):
            model.integrated_noise(frequency, density, 1e6, 100)

    def test_thermal_density_of_100_kohm(self):
        self.assertAlmostEqual(model.thermal_density(100e3, 300) * 1e9, 40.7, delta=0.1)


class WtaTest(unittest.TestCase):
    def test_lead_of_seven_runner_ups(self):
        lead = model.wta_lead(0.030, 0.275, 7, 1e-3)
        self.assertAlmostEqual(lead * 1e3, 30 * math.log(7 * 0.275 / 0.725) + 3 * math.sqrt(2), places=3)

    def test_fewer_runner_ups_need_less_lead(self):
        self.assertLess(model.wta_lead(0.030, 0.275, 1, 0.0), model.wta_lead(0.030, 0.275, 7, 0.0))


class NetlistTest(unittest.TestCase):
    TEXT = """.subckt vtoi vin bank
XMin drain vin source vss sg13_hv_nmos w=8u l=2u  $ input
XR source vss vss rppd w=1u l=385u
.ends vtoi
.subckt other a
XMin a a a a sg13_hv_pmos w=1u l=1u
.ends other
"""

    def test_sizes_of_one_subcircuit(self):
        self.assertEqual(model.device_sizes(self.TEXT, "vtoi"), {"xmin": (8.0, 2.0), "xr": (1.0, 385.0)})

    def test_device_without_length_is_refused(self):
        with self.assertRaises(MeasureError):
            model.device_sizes(self.TEXT.replace(" l=2u", ""), "vtoi")

    def test_missing_subcircuit_is_refused(self):
        with self.assertRaises(MeasureError):
            model.device_sizes(self.TEXT, "average")

    def test_pelgrom_sigma(self):
        self.assertEqual(model.device_sigma(0.007, 0.005, 8, 2), (0.007 / 4, 0.005 / 4))


class RecordTest(unittest.TestCase):
    def test_switching_points_of_a_nested_sweep(self):
        points = switching_points(CASES / "switch_two_backgrounds.dat", (1.3, 1.35))
        self.assertAlmostEqual(points[1.3], 1.34, places=9)
        self.assertAlmostEqual(points[1.35], 1.41, places=9)

    def test_wrong_background_count_is_refused(self):
        with self.assertRaises(MeasureError):
            switching_points(CASES / "switch_two_backgrounds.dat", (1.3, 1.35, 1.4))

    def test_swapped_backgrounds_are_refused(self):
        with self.assertRaises(MeasureError):
            switching_points(CASES / "switch_two_backgrounds.dat", (1.35, 1.3))

    def test_surplus_that_falls_is_refused(self):
        with self.assertRaises(MeasureError):
            switching_points(CASES / "switch_not_monotonic.dat", (1.3, 1.35))

    def test_no_crossing_is_refused(self):
        with self.assertRaises(MeasureError):
            switching_points(CASES / "switch_no_crossing.dat", (1.3, 1.35))

    def test_garbled_and_missing_files_are_refused(self):
        for name in ("switch_garbled.dat", "no_such.dat"):
            with self.assertRaises(MeasureError):
                switching_points(CASES / name, (1.3,))

    def test_levels(self):
        self.assertEqual(read_levels(CASES / "levels.dat"), {"hold": 1.52, "bank": 0.91, "rep": 0.55})
        with self.assertRaises(MeasureError):
            read_levels(CASES / "levels_two_rows.dat")

    def test_worst_error_in_either_order(self):
        small = (1.3, 3, 1.3181, 1.3180)
        large = (2.2, 16, 2.2330, 2.2350)
        self.assertEqual(worst_error([small, large]), large)
        self.assertEqual(worst_error([large, small]), large)
        with self.assertRaises(MeasureError):
            worst_error([])


if __name__ == "__main__":
    unittest.main()
