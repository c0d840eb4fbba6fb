import tempfile
import unittest
from pathlib import Path

import numpy as np

from bronze_spot.figures.wta import cases, lead_needed, worst
from bronze_spot.measure import MeasureError
from records import write_table

STEP = 0.5e-3


def sweep(position, threshold, glitch=None, vddd=1.2):
    """Outputs of one runner-up sweep: one-hot for position once the lead reaches threshold."""
    lead = np.arange(0, 80e-3 + STEP / 2, STEP)
    table = {"top": np.full_like(lead, 1.85), "runner": 1.85 - lead, "vddd": np.full_like(lead, vddd)}
    right = lead >= threshold
    if glitch is not None:
        right &= np.abs(lead - glitch) > STEP / 2
    for k in range(8):
        if k == position:
            table[f"out{k}"] = np.where(right, vddd, 0.0)
        else:
            table[f"out{k}"] = np.where(right, 0.0, vddd)
    table["vcom"] = np.zeros_like(lead)
    return table


def write_sweep(path, table):
    write_table(path.parent, path.name, {"lead": table["top"] - table["runner"], **table})


def all_cases(threshold=30e-3, special=None):
    found = {}
    for level in (1.36, 1.85, 2.4):
        for count in (8, 3, 2):
            for position in range(8):
                found[(level, count, position)] = sweep(position, threshold)
    if special:
        case, table = special
        found[case] = table
    return found


class Lead(unittest.TestCase):
    def test_known_threshold(self):
        self.assertAlmostEqual(lead_needed(sweep(3, 35e-3), 3)[0], 35e-3, delta=1e-6)

    def test_wrong_cell_is_wrong(self):
        with self.assertRaises(MeasureError):
            lead_needed(sweep(3, 35e-3), 4)

    def test_glitch_inside_right_stretch_counts(self):
        self.assertAlmostEqual(lead_needed(sweep(2, 20e-3, glitch=50e-3), 2)[0], 50.5e-3, delta=1e-6)

    def test_sweep_not_from_tie_fails(self):
        table = {name: wave[20:] for name, wave in sweep(3, 35e-3).items()}
        with self.assertRaises(MeasureError):
            lead_needed(table, 3)

    def test_never_right_fails(self):
        with self.assertRaises(MeasureError):
            lead_needed(sweep(1, 90e-3), 1)

    def test_worst_case_either_order(self):
        late = (1.36, 8, 0)
        case, (lead, _) = worst(all_cases(special=(late, sweep(0, 45e-3))))
        self.assertEqual(case, late)
        self.assertAlmostEqual(lead, 45e-3, delta=1e-6)
        late = (2.4, 2, 7)
        case, (lead, _) = worst(all_cases(special=(late, sweep(7, 45e-3))))
        self.assertEqual(case, late)

    def test_missing_case_fails(self):
        found = all_cases()
        del found[(1.85, 3, 5)]
        with self.assertRaises(MeasureError):
            worst(found)

    def test_case_file_read_at_its_level(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(Path(folder) / "wta_1.85_3_2.dat", sweep(2, 35e-3))
            found = cases(folder)
            self.assertEqual(list(found), [(1.85, 3, 2)])
            self.assertAlmostEqual(lead_needed(found[(1.85, 3, 2)], 2)[0], 35e-3, delta=1e-6)

    def test_case_file_at_other_level_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(Path(folder) / "wta_1.36_3_2.dat", sweep(2, 35e-3))
            with self.assertRaises(MeasureError):
                cases(folder)

    def test_missing_output_fails(self):
        table = sweep(3, 35e-3)
        del table["out6"]
        with self.assertRaises(MeasureError):
            lead_needed(table, 3)


if __name__ == "__main__":
    unittest.main()
