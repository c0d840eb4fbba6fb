import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bronze_spot import clamp
from bronze_spot.measure import MeasureError
from records import write_table

CASES = Path(__file__).parent / "cases" / "clamp"
FREQUENCY = np.logspace(1, 10, 361)
MEGAHERTZ = 1e6


def poles(gain, *corners):
    s = 2j * np.pi * FREQUENCY
    result = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        result /= 1 + s / (2 * np.pi * corner)
    return result


class PhaseMargin(unittest.TestCase):
    def test_triple_pole_crossing_at_its_corner(self):
        # |T| = 2 sqrt 2 / 2^1.5 = 1 at the corner, where each pole gives 45 deg
        degrees, at = clamp.margin(FREQUENCY, poles(2 * math.sqrt(2), MEGAHERTZ, MEGAHERTZ, MEGAHERTZ))
        self.assertAlmostEqual(degrees, 45, delta=0.3)
        self.assertAlmostEqual(at / MEGAHERTZ, 1, delta=0.01)

    def test_triple_pole_with_no_margin(self):
        # |T| = 8 / 4^1.5 = 1 at sqrt 3 times the corner, where each pole gives 60 deg
        degrees, at = clamp.margin(FREQUENCY, poles(8, MEGAHERTZ, MEGAHERTZ, MEGAHERTZ))
        self.assertAlmostEqual(degrees, 0, delta=0.3)
        self.assertAlmostEqual(at / MEGAHERTZ, math.sqrt(3), delta=0.02)

    def test_two_poles(self):
        # at 1 MHz: |T| = 2 sqrt 2 / (2 sqrt 2) = 1, phase -60 - 45
        degrees, at = clamp.margin(FREQUENCY, poles(2 * math.sqrt(2), MEGAHERTZ / math.sqrt(3), MEGAHERTZ))
        self.assertAlmostEqual(degrees, 75, delta=0.3)
        self.assertAlmostEqual(at / MEGAHERTZ, 1, delta=0.01)

    def test_loop_below_one_has_no_crossover(self):
        self.assertIsNone(clamp.margin(FREQUENCY, poles(0.5, MEGAHERTZ)))

    def test_least_of_two_crossings(self):
        # A zero at the origin: |T| rises through 1 near 100 Hz and falls through it near 3 MHz.
        s = 2j * np.pi * FREQUENCY
        gain = s / (2 * np.pi * 1e4) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)) ** 2) * 100
        found = clamp.crossings(FREQUENCY, gain)
        self.assertEqual(len(found), 2)
        degrees, at = clamp.margin(FREQUENCY, gain)
        self.assertEqual((at, degrees), min(found, key=lambda crossing: crossing[1]))
        self.assertGreater(at, 1e6)

    def test_positive_feedback_fails(self):
        with self.assertRaises(MeasureError):
            clamp.margin(FREQUENCY, -poles(8, MEGAHERTZ, MEGAHERTZ, MEGAHERTZ))

    def test_sweep_that_ends_above_one_fails(self):
        with self.assertRaises(MeasureError):
            clamp.margin(FREQUENCY[:150], poles(1000, 1e4)[:150])

    def test_garbled_sweeps_fail(self):
        gain = poles(8, MEGAHERTZ, MEGAHERTZ, MEGAHERTZ)
        with self.assertRaises(MeasureError):
            clamp.margin(FREQUENCY[::-1], gain)
        with self.assertRaises(MeasureError):
            clamp.margin(FREQUENCY[:-1], gain)
        broken = gain.copy()
        broken[10] = np.nan
        with self.assertRaises(MeasureError):
            clamp.margin(FREQUENCY, broken)


class Injections(unittest.TestCase):
    def test_combination_is_exact_for_a_loaded_break(self):
        # Source A = 40, and a source impedance of 0.3 of the load: T = A / 1.3.
        forward, ratio = 40.0, 0.3
        returned = -(forward + ratio)
        through = -(1 + forward) / (ratio + 1 + forward)
        gain = clamp.loop_gain(np.array([returned]), np.array([1.0]), np.array([through]))
        self.assertAlmostEqual(gain[0].real, forward / (1 + ratio), places=9)

    def test_ngspice_injections_on_a_linear_loop(self):
        gm_amp, r_amp, c_amp, c_gate = 10e-6, 10e6, 20e-15, 30e-15
        gm_follower, r_node, c_node = 1e-6, 1e9, 40e-15
        deck = [
            "* linear clamp loop",
            f"Gamp amp 0 node 0 {gm_amp}",
            f"Ramp amp 0 {r_amp}",
            f"Camp amp 0 {c_amp}",
            f"Cgate amp_follower 0 {c_gate}",
            f"Gfollower 0 node amp_follower node {gm_follower}",
            f"Rnode node 0 {r_node}",
            f"Cnode node 0 {c_node}",
            *clamp.LOOP_BREAK,
            *clamp.control_block(["op", *clamp.ac_control(0)]),
        ]
        with tempfile.TemporaryDirectory() as folder:
            clamp.ngspice(folder, "linear", "\n".join(deck) + "\n")
            frequency, gain = clamp.read_loop_gain(folder, 0)
        s = 2j * np.pi * frequency
        amp_side = 1 / (1 / r_amp + s * (c_amp + c_gate))
        node_side = 1 / (1 / r_node + s * c_node)
        expected = gm_amp * amp_side * gm_follower * node_side / (1 + gm_follower * node_side)
        np.testing.assert_allclose(gain, expected, rtol=1e-3)


class Worst(unittest.TestCase):
    def point(self, net_na, degrees):
        return {"net": net_na * 1e-9, "margin": None if degrees is None else (degrees, 1e7)}

    def test_least_margin_in_either_order(self):
        low, high = self.point(20, 30.0), self.point(-20, 60.0)
        self.assertIs(clamp.worst([low, high]), low)
        self.assertIs(clamp.worst([high, low]), low)

    def test_points_without_crossover_are_left_out(self):
        crossing = self.point(100, 50.0)
        self.assertIs(clamp.worst([self.point(0, None), crossing, self.point(5, None)]), crossing)

    def test_no_crossing_gives_no_figure(self):
        self.assertIsNone(clamp.worst([self.point(0, None), self.point(2000, None)]))

    def test_current_far_from_its_target_fails(self):
        clamp.check_current(-19.5e-9, -20)
        with self.assertRaises(MeasureError):
            clamp.check_current(20e-9, -20)


class Files(unittest.TestCase):
    def test_operating_point_row(self):
        row = clamp.read_row(CASES / "op_good.dat")
        self.assertAlmostEqual((row["sunk"] - row["sourced"]) / 1e-9, 20 - 8e-6, places=9)

    def test_garbled_operating_point_fails(self):
        for name in ("op_garbled.dat", "op_two_rows.dat", "op_short_row.dat", "op_missing.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                clamp.read_row(CASES / name)

    def test_missing_injection_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "voltage0.dat", {"frequency": FREQUENCY, "returned_re": FREQUENCY,
                                                 "returned_im": FREQUENCY, "driven_re": FREQUENCY})
            write_table(folder, "current0.dat", {"frequency": FREQUENCY, "through_re": FREQUENCY,
                                                 "through_im": FREQUENCY})
            with self.assertRaises(MeasureError):
                clamp.read_loop_gain(folder, 0)

    def test_missing_current_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "voltage0.dat", {"frequency": FREQUENCY, "returned_re": FREQUENCY,
                                                 "returned_im": FREQUENCY, "driven_re": FREQUENCY,
                                                 "driven_im": FREQUENCY})
            with self.assertRaises(MeasureError):
                clamp.read_loop_gain(folder, 0)


class Sweep(unittest.TestCase):
    def table(self):
        pixel = np.arange(1.80, 2.00001, 0.002)
        net = (pixel - 1.9005) * 6.5e-6
        amp = np.where(net < 0, 2.2, 0.5)
        return {"v-sweep": pixel, "sourced": np.clip(-net, 0, None), "sunk": np.clip(net, 0, None), "v(amp)": amp}

    def test_pixel_and_guess_from_the_same_side(self):
        guesses = clamp.operating_guesses(self.table(), ["amp"], [-5, 5, -500])
        self.assertAlmostEqual(guesses[0][0], 1.9005 - 5e-9 / 6.5e-6, places=6)
        self.assertEqual(guesses[0][1]["amp"], 2.2)
        self.assertEqual(guesses[1][1]["amp"], 0.5)
        self.assertAlmostEqual(guesses[2][0], 1.9005 - 500e-9 / 6.5e-6, places=6)

    def test_zero_current_interpolates_across_the_flip(self):
        pixel, voltages = clamp.operating_guesses(self.table(), ["amp"], [0])[0]
        self.assertAlmostEqual(pixel, 1.9005, places=6)
        self.assertAlmostEqual(voltages["amp"], 2.2 - 1.7 * 3.25 / 13, places=6)

    def test_currents_beyond_the_sweep_fail(self):
        with self.assertRaises(MeasureError):
            clamp.operating_guesses(self.table(), ["amp"], [2000])

    def test_falling_current_fails(self):
        table = self.table()
        table["sunk"], table["sourced"] = table["sourced"], table["sunk"]
        with self.assertRaises(MeasureError):
            clamp.operating_guesses(table, ["amp"], [0])

    def test_missing_net_fails(self):
        with self.assertRaises(MeasureError):
            clamp.operating_guesses(self.table(), ["node0"], [0])


class OpenedComparator(unittest.TestCase):
    def test_followers_of_the_comparator_are_opened(self):
        text = Path("circuits/comparator.sp").read_text()
        opened = clamp.opened_comparator(text)
        header = opened.splitlines()[0].split()
        self.assertEqual(header[1], "comparator_open")
        self.assertEqual(header[-4:], list(clamp.OPENED_PORTS))
        devices = {line.split()[0]: line.split() for line in opened.splitlines()[1:] if line.startswith("X")}
        self.assertEqual(devices["XMcn"][1:4], ["follower_drain_n", "amp_follower", "node"])
        self.assertEqual(devices["XMcp"][1:4], ["follower_drain_p", "amp_follower", "node"])
        gates_on_amp = [name for name, words in devices.items() if words[2] == "amp"]
        self.assertIn("XMi2", gates_on_amp)
        self.assertEqual(len(devices), len([line for line in text.splitlines() if line.startswith("X")]))

    def test_comparator_without_a_follower_fails(self):
        text = Path("circuits/comparator.sp").read_text()
        without = "\n".join(line for line in text.splitlines() if not line.startswith("XMcp"))
        with self.assertRaises(MeasureError):
            clamp.opened_comparator(without)

    def test_netlist_without_the_comparator_fails(self):
        with self.assertRaises(MeasureError):
            clamp.opened_comparator(".subckt other a b\nR1 a b 1k\n.ends other\n")


if __name__ == "__main__":
    unittest.main()
