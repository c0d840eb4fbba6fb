import argparse
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bronze_spot.logic_edges import summary  # noqa: E402
from bronze_spot.measure import read_table  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = ROOT / "tests" / "logic" / "obj_release.sp"
VIEW = ROOT / "build" / "logic" / "logic_xspice.sp"
SUPPLY = 1.2
SIGNALS = ["obj0", "obj3", "passed0", "passed3", "winner0", "winner3", "no_object", "cal_done", "cal_fail",
           "code0", "code1", "code2", "code3", "code4"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
"""


def run(view, name, folder, options=""):
    """The obj_release deck on one logic view at tt; its edges, backups and analysis time."""
    models = KIT / "libs.tech" / "ngspice" / "models"
    header = [f"* obj_release on {name}",
              f".lib {models}/cornerMOSlv.lib mos_tt",
              f".lib {models}/cornerCAP.lib cap_typ",
              f".option seed=1 method=gear reltol=1e-4 klu {options}",
              ".temp 27",
              f".param vddd={SUPPLY}",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    body = []
    for line in DECK.read_text().splitlines()[1:]:
        if line.startswith(".include build/logic/"):
            line = f".include {view}"
        body.append(re.sub(r" logic_xspice$", f" {name}", line))
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech" / "ngspice" / "osdi"))
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"ngspice failed on {name}:\n{log[-3000:]}")
    backups = re.search(r"Transient analysis timestep backups:\s+(\d+)", log)
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not backups or not seconds:
        raise RuntimeError(f"ngspice printed no event statistics or analysis time on {name}")
    edges = summary(read_table(folder / "obj_release.dat"), SIGNALS, SUPPLY)
    return edges, int(backups.group(1)), float(seconds.group(1))


def fall(edges, name):
    falls = [time for time, direction in edges[name]["edges"] if direction < 0]
    if len(falls) != 1:
        raise AssertionError(f"{name} falls {len(falls)} times")
    return falls[0]


class ObjReleaseTest(unittest.TestCase):
    """Two obj lines falling 40 ps apart after a calibration must both clear their passed lines."""

    @classmethod
    def setUpClass(cls):
        if not VIEW.is_file():
            raise AssertionError(f"{VIEW} is missing: run make logic")
        cls.folder = tempfile.TemporaryDirectory()
        cls.edges, cls.backups, cls.seconds = run(VIEW, "logic_xspice", cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_calibration_ends_on_code_2(self):
        # No trial flags on the dark frame, so code 0 holds and the code in use is 2.
        finals = {name: self.edges[name]["final"] for name in ("code0", "code1", "code2", "code3", "code4")}
        self.assertEqual(finals, {"code0": 0, "code1": 1, "code2": 0, "code3": 0, "code4": 0})
        self.assertEqual(self.edges["cal_fail"]["final"], 0)
        rises = [time for time, direction in self.edges["cal_done"]["edges"] if direction > 0]
        self.assertEqual(len(rises), 1)
        self.assertTrue(0.65e-6 < rises[0] < 0.72e-6, rises)

    def test_obj_lines_fall_40_ps_apart(self):
        self.assertAlmostEqual(fall(self.edges, "obj0") - fall(self.edges, "obj3"), 40e-12, delta=10e-12)

    def test_both_passed_lines_clear(self):
        for pixel in (0, 3):
            edges = self.edges[f"passed{pixel}"]
            self.assertEqual([direction for _, direction in edges["edges"]], [1, -1], f"passed{pixel}")
            self.assertEqual(edges["final"], 0)
            delay = fall(self.edges, f"passed{pixel}") - fall(self.edges, f"obj{pixel}")
            self.assertTrue(0 < delay < 1e-9, f"passed{pixel} falls {delay * 1e12:.0f} ps after obj{pixel}")

    def test_winner_and_no_object_follow(self):
        self.assertEqual([direction for _, direction in self.edges["winner3"]["edges"]], [1, -1])
        self.assertEqual(self.edges["winner0"]["edges"], [])
        self.assertEqual(self.edges["no_object"]["final"], 1)

    def test_steps_were_rolled_back(self):
        # A run without rejected steps would not exercise the rollback that the test is about
        self.assertGreater(self.backups, 0)


def main():
    parser = argparse.ArgumentParser(description="Run the obj_release deck on one logic view and print its edges.")
    parser.add_argument("view", help="SPICE file of the logic view")
    parser.add_argument("name", help="its subcircuit name")
    parser.add_argument("--options", default="", help="more .option settings, e.g. cshunt=2f")
    parser.add_argument("--folder", help="run folder to keep (default: a temporary one)")
    arguments = parser.parse_args()
    view = Path(arguments.view).resolve()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.folder or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if "$ROOT" in view.read_text():
            local = folder / view.name
            local.write_text(view.read_text().replace("$ROOT", str(ROOT)))
            view = local
        edges, backups, seconds = run(view, arguments.name, folder, arguments.options)
    for name in SIGNALS:
        times = " ".join(f"{'R' if d > 0 else 'F'}{t * 1e6:.6f}" for t, d in edges[name]["edges"])
        print(f"{name}: final {edges[name]['final']}, edges (us) {times or 'none'}")
    print(f"timestep_backups = {backups}")
    print(f"analysis_seconds = {seconds}")


if __name__ == "__main__":
    main()
