import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bronze_spot import datasheet
from bronze_spot.measure import MeasureError
from records import write_table

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_plots  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
LEVELS = (1.36, 1.85, 2.4)
STEP = 2e-3


def sweep(level, position, threshold):
    """One runner-up sweep whose outputs are one-hot for position from threshold on."""
    lead = np.arange(0, 80e-3 + STEP / 2, STEP)
    table = {"lead": lead, "top": np.full_like(lead, level), "runner": level - lead, "vddd": np.full_like(lead, 1.2)}
    right = lead >= threshold - STEP / 4
    for k in range(8):
        table[f"out{k}"] = np.where(right == (k == position), 1.2, 0.0)
    table["vcom"] = np.zeros_like(lead)
    return table


def run_cases(threshold=30e-3, special=None):
    """Every case of one wta run, with threshold, and special's leads where it names a case."""
    special = special or {}
    return {(level, count, position): sweep(level, position, special.get((level, count, position), threshold))
            for level in LEVELS for count in (8, 3, 2) for position in range(8)}


def copy_of_run(folder, leads=None):
    """The case run with sweep files written into each wta run folder."""
    target = Path(folder) / "run"
    shutil.copytree(RUN, target)
    for run in sorted((target / "spec" / "wta").iterdir()):
        lead = (leads or {}).get(run.name, 30e-3)
        for (level, count, position), table in run_cases(lead).items():
            write_table(run, f"wta_{level:g}_{count}_{position}.dat", table)
    return target


def table_lines(**changes):
    rows = datasheet.limit_rows(CASES / "limits.toml")
    found = datasheet.values(RUN / "spec" / "values.csv")
    found.update(changes)
    return {line[0]: line for line in datasheet.result_rows(
        rows, found, datasheet.pending_reasons(CASES / "pending"), lambda bench, folder: f"{bench}/{folder}")}


class Sources(unittest.TestCase):
    def test_extracted_and_schematic(self):
        self.assertEqual(datasheet.bench_source(RUN, "epsilon"), "extracted slice")
        self.assertEqual(datasheet.bench_source(RUN, "startup"), "schematic")

    def test_missing_cells_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                datasheet.source(folder, "epsilon")

    def test_sample_folders(self):
        runs = datasheet.bench_runs(RUN, "wta")
        self.assertIn(("slow_cold", 1), runs)
        self.assertIn(("fast_hot", 2), runs)
        self.assertEqual(len(runs), 5)


class Epsilon(unittest.TestCase):
    def test_known_answer_against_row_average(self):
        curves = datasheet.epsilon_curves(RUN)
        self.assertEqual(list(curves), ["tt", "slow_cold", "fast_hot"])
        self.assertEqual([level for level, _ in curves["tt"][4]], [1.3, 1.5, 2.2])
        self.assertAlmostEqual(dict(curves["tt"][4])[1.3], 20.0, places=3)
        self.assertAlmostEqual(dict(curves["slow_cold"][31])[2.2], 46.5, places=3)
        self.assertAlmostEqual(dict(curves["fast_hot"][3])[1.5], 15.0, places=3)
        self.assertAlmostEqual(dict(curves["tt"][2])[2.2], 4.0, places=3)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(RUN, Path(folder) / "run")
            log = Path(folder) / "run" / "spec" / "epsilon" / "slow_cold" / "run.log"
            log.write_text("".join(line for line in log.read_text().splitlines(True) if "code 16 background 2.2" not in line))
            with self.assertRaises(MeasureError):
                datasheet.epsilon_curves(Path(folder) / "run")

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(RUN, Path(folder) / "run")
            shutil.rmtree(Path(folder) / "run" / "spec" / "epsilon" / "fast_hot")
            with self.assertRaises(MeasureError):
                datasheet.epsilon_curves(Path(folder) / "run")


class Delay(unittest.TestCase):
    def test_known_answer(self):
        changes = datasheet.delay_changes(RUN)
        self.assertEqual(changes["slow_cold"]["background_only_to_low"], 310.0)
        self.assertEqual(changes["tt"]["high_to_background_only"], 220.0)
        self.assertEqual(changes["tt"]["object_to_background_2p2"], 160.0)
        self.assertEqual(len(changes["fast_hot"]), 8)

    def test_missing_and_garbled_changes_fail(self):
        for bad in ("", "low_to_high_ns = 9O.0\n", "low_to_high_ns = nan\n", "low_to_high_ns = 90.0\nlow_to_high_ns = 95.0\n"):
            with self.subTest(bad=bad), tempfile.TemporaryDirectory() as folder:
                shutil.copytree(RUN, Path(folder) / "run")
                log = Path(folder) / "run" / "spec" / "delay" / "tt" / "post.log"
                log.write_text(log.read_text().replace("low_to_high_ns = 90.0\n", bad))
                with self.assertRaises(MeasureError):
                    datasheet.delay_changes(Path(folder) / "run")


class Leads(unittest.TestCase):
    def test_worst_over_samples_either_order(self):
        first = run_cases(special={(1.85, 2, 4): 44e-3})
        second = run_cases(special={(1.85, 3, 1): 46e-3, (2.4, 8, 0): 36e-3})
        for runs in ([(1, first), (2, second)], [(2, second), (1, first)]):
            worst = datasheet.worst_leads(runs)
            self.assertAlmostEqual(worst[1.85][0], 46.0, places=6)
            self.assertEqual(worst[1.85][1:], (2, 3, 1))
            self.assertAlmostEqual(worst[2.4][0], 36.0, places=6)
            self.assertAlmostEqual(worst[1.36][0], 30.0, places=6)

    def test_missing_case_fails(self):
        found = run_cases()
        del found[(2.4, 2, 7)]
        with self.assertRaises(MeasureError):
            datasheet.worst_leads([(1, found)])

    def test_curves_from_files(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_of_run(folder, {"fast_hot_sample_2": 48e-3, "tt_sample_1": 40e-3})
            curves = datasheet.lead_curves(run)
        self.assertAlmostEqual(curves["fast_hot"][2.4][0], 48.0, places=6)
        self.assertEqual(curves["fast_hot"][2.4][1], 2)
        self.assertAlmostEqual(curves["tt"][1.36][0], 40.0, places=6)
        self.assertAlmostEqual(curves["slow_cold"][1.85][0], 30.0, places=6)


class Model(unittest.TestCase):
    def test_known_points(self):
        points = datasheet.model_points(CASES / "model_points.csv")
        self.assertEqual(len(points), 3)
        self.assertEqual(points[2], {"background_v": 2.2, "code": 3.0, "model_mv": 8.2, "transistor_mv": 7.4})

    def test_garbled_and_short_fail(self):
        for name in ("model_points_garbled.csv", "model_points_short.csv", "model_points_absent.csv"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                datasheet.model_points(CASES / name)

    def test_no_model_bench(self):
        self.assertIsNone(datasheet.model_curves(RUN))

    def test_model_bench_without_points_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(RUN, Path(folder) / "run")
            for corner in datasheet.CORNERS:
                (Path(folder) / "run" / "spec" / "model" / corner).mkdir(parents=True)
            with self.assertRaises(MeasureError):
                datasheet.model_curves(Path(folder) / "run")


class Results(unittest.TestCase):
    def test_known_answer(self):
        lines = table_lines()
        self.assertEqual(lines["epsilon_adaptation"][2:], ("at least 1.5", "1.6", "slow_cold", "epsilon/slow_cold", "met"))
        self.assertEqual(lines["decision_delay"][3:5], ("310 ns", "slow_cold"))
        self.assertEqual(lines["winner_resolution"][3:], ("48 mV", "fast_hot sample 1", "wta/fast_hot_sample_1", "met"))
        self.assertEqual(lines["winner_resolution_stretch"][-1], "missed (stretch)")
        self.assertEqual(lines["wake_to_decision"][4], "every corner")
        self.assertEqual(lines["model_switch_point"][-1], "not measured, the model is not built yet")
        self.assertEqual(lines["false_object_rate"][-1], "not measured (stretch)")

    def test_worst_either_order(self):
        for order in (1, -1):
            entries = [("tt", 1.7, ""), ("slow_cold", 1.55, ""), ("fast_hot", 1.9, "")][::order]
            line = table_lines(epsilon_adaptation=entries)["epsilon_adaptation"]
            self.assertEqual(line[3:5], ("1.55", "slow_cold"))
            entries = [("tt", 0.2, "us"), ("slow_cold", 3.5, "us"), ("fast_hot", 0.1, "us")][::order]
            line = table_lines(bias_startup=entries)["bias_startup"]
            self.assertEqual(line[3:], ("3.5 us", "slow_cold", "startup/slow_cold", "missed"))

    def test_ties_named(self):
        entries = [("tt sample 1", 44.0, "mV"), ("tt sample 2", 44.0, "mV"), ("tt sample 3", 40.0, "mV")]
        self.assertEqual(table_lines(winner_resolution=entries)["winner_resolution"][4], "tt sample 1 and 1 more")
        entries = [("tt sample 1", 1.0, ""), ("tt sample 2", 1.0, "")]
        self.assertEqual(table_lines(epsilon_adaptation=entries)["epsilon_adaptation"][4], "every sample")

    def test_note_follows_its_row_only(self):
        rows = datasheet.limit_rows(CASES / "limits.toml")
        found = datasheet.values(RUN / "spec" / "values.csv")
        lines = {line[0]: line for line in datasheet.result_rows(
            rows, found, datasheet.pending_reasons(CASES / "pending"), lambda bench, folder: "",
            {"decision_delay": "from the edge's start"})}
        self.assertEqual(lines["decision_delay"][1], "decision delay, from the edge's start")
        self.assertEqual(lines["bias_startup"][1], "bias start-up")

    def test_note_for_unknown_row_fails(self):
        rows = datasheet.limit_rows(CASES / "limits.toml")
        found = datasheet.values(RUN / "spec" / "values.csv")
        with self.assertRaises(MeasureError):
            datasheet.result_rows(rows, found, datasheet.pending_reasons(CASES / "pending"), lambda bench, folder: "",
                                  {"decision_dealy": "typed wrong"})

    def test_product_notes_name_rows_of_the_limits(self):
        names = {row["name"] for row in datasheet.limit_rows(*(Path(__file__).resolve().parents[1] / name
                                                                for name in datasheet_plots.CONFIGURATIONS))}
        self.assertLessEqual(set(datasheet_plots.ROW_NOTES), names)

    def test_row_without_figure_fails(self):
        found = datasheet.values(RUN / "spec" / "values.csv")
        del found["decision_delay"]
        with self.assertRaises(MeasureError):
            datasheet.result_rows(datasheet.limit_rows(CASES / "limits.toml"), found,
                                  datasheet.pending_reasons(CASES / "pending"), lambda bench, folder: "")

    def test_garbled_values_fail(self):
        for bad in ("decision_delay,tt,2x0,ns,schematic", "decision_delay,,220,ns,schematic",
                    "decision_delay,tt,inf,ns,schematic", "decision_delay,tt"):
            with self.subTest(bad=bad), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "values.csv"
                path.write_text((RUN / "spec" / "values.csv").read_text().replace("decision_delay,tt,220.0,ns,schematic", bad))
                with self.assertRaises(MeasureError):
                    datasheet.values(path)

    def test_missing_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                datasheet.values(Path(folder) / "values.csv")

    def test_markdown_from_run(self):
        text = datasheet.results_table(RUN, [CASES / "limits.toml"], CASES / "pending")
        lines = text.splitlines()
        self.assertEqual(lines[0], "| Row | What | Limit | Worst | Where | Source | Status |")
        self.assertEqual(len(lines), 2 + 8)
        self.assertIn("| bias_startup | bias start-up | at most 3 us | 0.53 us | slow_cold | schematic | met |", lines)
        self.assertIn("| decision_delay | decision delay | at most 500 ns | 310 ns | slow_cold | extracted slice | met |",
                      lines)


class Plots(unittest.TestCase):
    def test_plots_written(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_of_run(folder)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                status = datasheet_plots.main([str(run), "--run", "test run", "--plots", f"{folder}/plots"])
            self.assertEqual(status, 0)
            self.assertIn("no model bench", output.getvalue())
            for name in ("epsilon.png", "winner_lead.png", "decision_delay.png"):
                with self.subTest(name=name):
                    path = Path(folder) / "plots" / name
                    self.assertLess(path.stat().st_size, 60_000)
                    with datasheet_plots.Image.open(path) as image:
                        self.assertEqual(image.size, (640, 400))
            self.assertFalse((Path(folder) / "plots" / "model_switch_point.png").exists())

    def test_model_plot_written(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_of_run(folder)
            for corner in datasheet.CORNERS:
                (run / "spec" / "model" / corner).mkdir(parents=True)
                shutil.copy(CASES / "model_points.csv", run / "spec" / "model" / corner)
            with contextlib.redirect_stdout(io.StringIO()):
                status = datasheet_plots.main([str(run), "--run", "test run", "--plots", f"{folder}/plots"])
            self.assertEqual(status, 0)
            self.assertTrue((Path(folder) / "plots" / "model_switch_point.png").is_file())

    def test_broken_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_of_run(folder)
            (run / "spec" / "delay" / "tt" / "post.log").unlink()
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                status = datasheet_plots.main([str(run), "--run", "test run", "--plots", f"{folder}/plots"])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
