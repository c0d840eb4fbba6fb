import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from bronze_spot.figures import epsilon, epsilon_code_in_use
from bronze_spot.measure import MeasureError
from records import figures as printed

LEVELS = (1.3, 1.5, 2.2)
VDS = {1.3: 1.9, 1.5: 1.8, 2.2: 1.4}


def trip(level, eps_mv):
    """Trip level whose epsilon against the row average is eps_mv."""
    return level + eps_mv / 1000 * 8 / 7


def line(code, level, eps_mv, kind="record", vds=None):
    stop = level + 0.012 * code + 0.05
    vds = VDS[level] if vds is None else vds
    return f"{kind} code {code} background {level:g} trip {trip(level, eps_mv):.6f} sweep_end {stop:g} vds {vds:g}"


def printed_from(module, text):
    """Figures that a figure script prints for a run log."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "run.log").write_text(text)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            module.run(folder, 1.2)
    return printed(output.getvalue())


def log(eps=None, extra=()):
    """Run log with epsilon 5 mV a code at 1.3 V, 4 at 1.5 V and 2 at 2.2 V unless given."""
    eps = eps or {}
    rows = ["Note: Starting dynamic gmin stepping", "hold 1.52489"]
    for code in (2, 3, 4, 16, 31):
        for level, per_code in zip(LEVELS, (5, 4, 2)):
            rows.append(line(code, level, eps.get((code, level), per_code * code)))
    return "\n".join(rows + list(extra)) + "\n"


class Figures(unittest.TestCase):
    def test_known_answer(self):
        result = epsilon.figures(epsilon.records(log()))
        self.assertAlmostEqual(result["eps_code4_1p3V_mv"], 20, places=3)
        self.assertAlmostEqual(result["eps_code31_2p2V_mv"], 62, places=3)
        self.assertAlmostEqual(result["ratio"], 2, places=3)
        self.assertAlmostEqual(result["lsb_mv_1p3"], 5, places=3)
        self.assertEqual([result["vds_1p3"], result["vds_1p5"], result["vds_2p2"]], [1.9, 1.8, 1.4])

    def test_worst_ratio_either_order(self):
        first = epsilon.figures(epsilon.records(log({(2, 2.2): 5})))
        last = epsilon.figures(epsilon.records(log({(31, 2.2): 4 * 31 / 1.6})))
        self.assertAlmostEqual(first["ratio"], 1.6, places=3)
        self.assertAlmostEqual(last["ratio"], 1.6, places=3)

    def test_printed_figures(self):
        values = printed_from(epsilon, log())
        self.assertAlmostEqual(values["ratio"], 2, places=3)
        self.assertAlmostEqual(values["hold_v"], 1.525, places=3)
        self.assertIn("vds_2p2", values)

    def test_missing_hold_fails(self):
        text = "\n".join(row for row in log().splitlines() if not row.startswith("hold"))
        with self.assertRaises(MeasureError):
            epsilon.hold_levels(text, 1)

    def test_garbled_hold_fails(self):
        for bad in ("hold $hold", "hold", "hold 1.5x", "hold nan", "hold -1.5"):
            with self.subTest(bad=bad):
                text = log().replace("hold 1.52489", bad)
                with self.assertRaises(MeasureError):
                    epsilon.hold_levels(text, 1)

    def test_extra_hold_fails(self):
        with self.assertRaises(MeasureError):
            epsilon.hold_levels(log(extra=["hold 1.6"]), 1)

    def test_pixel_that_never_passed_fails(self):
        text = log().replace("trip 1.322857", "trip -1")
        with self.assertRaises(MeasureError):
            epsilon.records(text)

    def test_missing_vds_fails(self):
        text = log(extra=["record code 4 background 1.3 trip 1.32 sweep_end 1.398 vds "])
        with self.assertRaises(MeasureError):
            epsilon.records(text)

    def test_garbled_number_fails(self):
        text = log(extra=["record code 4 background 1.3 trip 1.3x2 sweep_end 1.398 vds 1.9"])
        with self.assertRaises(MeasureError):
            epsilon.records(text)

    def test_missing_record_fails(self):
        text = "\n".join(row for row in log().splitlines() if "code 16 background 1.5" not in row)
        with self.assertRaises(MeasureError):
            epsilon.figures(epsilon.records(text))

    def test_missing_code_fails(self):
        for code in (2, 3):
            with self.subTest(code=code):
                text = "\n".join(row for row in log().splitlines() if not row.startswith(f"record code {code} "))
                with self.assertRaises(MeasureError):
                    epsilon.figures(epsilon.records(text))

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                epsilon.run(folder, 1.2)


def code_in_use_log(dark_mv=15.0, reference_dark_mv=14.0, lsb_mv=4.8):
    rows = ["hold 1.32", line(2, 1.3, dark_mv), line(2, 1.5, 12.0), line(2, 2.2, 6.0),
            "hold 1.52", line(2, 1.3, reference_dark_mv, "reference"), line(31, 1.3, 31 * lsb_mv, "reference")]
    return "\n".join(rows) + "\n"


class CodeInUse(unittest.TestCase):
    def test_known_answer(self):
        text = code_in_use_log()
        result = epsilon_code_in_use.figures(epsilon.records(text), epsilon.records(text, "reference"))
        self.assertAlmostEqual(result["eps_1p3_mv"], 15, places=3)
        self.assertAlmostEqual(result["eps_2p2_mv"], 6, places=3)
        self.assertAlmostEqual(result["lsb_reference_mv"], 4.8, places=3)
        self.assertAlmostEqual(result["dark_change_lsb"], 1 / 4.8, places=3)

    def test_change_either_sign(self):
        for dark, sign in ((13.0, -1), (15.0, 1)):
            text = code_in_use_log(dark_mv=dark)
            result = epsilon_code_in_use.figures(epsilon.records(text), epsilon.records(text, "reference"))
            self.assertEqual(sign, 1 if result["dark_change_lsb"] > 0 else -1)

    def test_records_and_references_kept_apart(self):
        text = code_in_use_log(dark_mv=20.0, reference_dark_mv=10.0)
        self.assertAlmostEqual(epsilon_mv_of(epsilon.records(text)[(2, 1.3)]), 20, places=3)
        self.assertAlmostEqual(epsilon_mv_of(epsilon.records(text, "reference")[(2, 1.3)]), 10, places=3)

    def test_printed_holds_in_order(self):
        values = printed_from(epsilon_code_in_use, code_in_use_log())
        self.assertAlmostEqual(values["hold_v"], 1.32, places=3)
        self.assertAlmostEqual(values["hold_reference_v"], 1.52, places=3)

    def test_missing_reference_hold_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text(code_in_use_log().replace("hold 1.52\n", ""))
            with self.assertRaises(MeasureError):
                epsilon_code_in_use.run(folder, 1.2)

    def test_missing_reference_fails(self):
        text = "\n".join(row for row in code_in_use_log().splitlines() if not row.startswith("reference code 31"))
        with self.assertRaises(MeasureError):
            epsilon_code_in_use.figures(epsilon.records(text), epsilon.records(text, "reference"))

    def test_garbled_reference_fails(self):
        text = code_in_use_log() + "reference code 2 background 1.3 trip nan sweep_end 1.374 vds 1.9\n"
        with self.assertRaises(MeasureError):
            epsilon.records(text, "reference")


def epsilon_mv_of(entry):
    return epsilon.epsilon_mv(entry[0], 1.3)


if __name__ == "__main__":
    unittest.main()
