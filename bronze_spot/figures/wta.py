"""Least winner lead over seven equal runner-ups, from the runner-up sweeps."""

import re
from pathlib import Path

import numpy as np

from bronze_spot.measure import MeasureError, column, read_table

PIXELS = 8
CASE = re.compile(r"wta_([0-9.]+)_([0-9]+)_([0-9])\.dat$")
HIGH, LOW = 0.8, 0.2  # of vddd, for a decided winner line


def wrong_points(table, position):
    """True where the outputs are not exactly the one-hot code of position."""
    logic = column(table, "vddd")
    wrong = np.zeros(len(logic), dtype=bool)
    for k in range(PIXELS):
        out = column(table, f"out{k}")
        wrong |= (out < HIGH * logic) if k == position else (out > LOW * logic)
    return wrong


def lead_needed(table, position):
    """One sweep step above the highest wrong lead, so a wrong point inside a right stretch counts."""
    lead = column(table, "top") - column(table, "runner")
    if abs(lead[0]) > 1e-6:
        raise MeasureError(f"the sweep starts at a lead of {lead[0] * 1000:.3f} mV, not at a tie")
    if np.any(np.diff(lead) <= 0):
        raise MeasureError("the lead does not rise along the sweep")
    wrong = wrong_points(table, position)
    if wrong[-1]:
        raise MeasureError(f"no lead up to {lead[-1] * 1000:.1f} mV selects cell {position}")
    if not wrong.any():
        return 0.0, 0
    step = lead[1] - lead[0]
    index = int(np.nonzero(wrong)[0][-1])
    return float(lead[index] + step), index


def cases(folder):
    found = {}
    for path in sorted(Path(folder).glob("wta_*_*_*.dat")):
        match = CASE.search(path.name)
        if not match:
            raise MeasureError(f"{path.name}: not a sweep file")
        level = float(match[1])
        table = read_table(path)
        top = column(table, "top")
        if np.any(np.abs(top - level) > 1e-6):
            raise MeasureError(f"{path.name}: winner line at {top[0]:.4g} V, not at the case's level")
        found[(level, int(match[2]), int(match[3]))] = table
    if not found:
        raise MeasureError(f"{folder}: no sweep files")
    return found


def worst(found, levels=(1.36, 1.85, 2.4), counts=(8, 3, 2)):
    expected = {(level, count, position) for level in levels for count in counts for position in range(PIXELS)}
    missing = sorted(expected - set(found))
    if missing:
        raise MeasureError(f"sweeps missing: {missing[:3]} and {max(0, len(missing) - 3)} more")
    needed = {case: lead_needed(table, case[2]) for case, table in found.items()}
    case = max(needed, key=lambda key: needed[key][0])
    return case, needed[case]


def run(folder, supply):
    found = cases(folder)
    (level, count, position), (lead, index) = worst(found)
    table = found[(level, count, position)]
    print(f"worst_level_v = {level:g}")
    print(f"worst_position = {position}")
    print(f"worst_enabled = {count}")
    print(f"vcom_v = {column(table, 'vcom')[index]:.4g}")

    transient = Path(folder) / "wta_transient.dat"
    if transient.is_file():
        table = read_table(transient)
        right = not wrong_points(table, 3)[-1]
        print(f"transient_one_hot = {int(right)}")
        print(f"transient_supply_ua = {column(table, 'supply')[-1] * 1e6:.4g}")
    print(f"lead_needed_mv = {lead * 1000:.4g}")
