"""Epsilon against background, from the switching levels of a ramped pixel."""

import math
import re
from pathlib import Path

from bronze_spot.measure import MeasureError

PIXELS = 8
# The codes that benches/epsilon.sp sweeps; code 2 is the code in use when code 0 holds.
CODES = (2, 3, 4, 16, 31)
RECORD = re.compile(r"(\w+) code (\S+) background (\S+) trip (\S+) sweep_end (\S+) vds (\S+)$")
HOLD = re.compile(r"hold (\S+)$")


def records(log_text, kind="record"):
    """(code, background) -> (trip, V_DS) from the deck's lines of one kind."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith(kind + " "):
            continue
        match = RECORD.match(line.strip())
        if not match or match.group(1) != kind:
            raise MeasureError(f"unreadable record: {line.strip()}")
        try:
            code, background, trip, sweep_end, vds = (float(word) for word in match.groups()[1:])
        except ValueError:
            raise MeasureError(f"unreadable record: {line.strip()}") from None
        if not all(math.isfinite(value) for value in (code, background, trip, sweep_end, vds)):
            raise MeasureError(f"value not finite: {line.strip()}")
        if trip < background or trip > sweep_end:
            raise MeasureError(f"pixel never passed at code {code:g} and {background:g} V")
        found[(int(code), background)] = (trip, vds)
    return found


def hold_levels(log_text, count):
    """Levels of pixel 0's held outputs, in the order that the deck set them."""
    levels = []
    for line in log_text.splitlines():
        if not line.startswith("hold"):
            continue
        match = HOLD.match(line.strip())
        try:
            level = float(match.group(1)) if match else math.nan
        except ValueError:
            level = math.nan
        if not math.isfinite(level) or level <= 0:
            raise MeasureError(f"unreadable hold level: {line.strip()}")
        levels.append(level)
    if len(levels) != count:
        raise MeasureError(f"{len(levels)} hold levels in the log, {count} expected")
    return levels


def epsilon_mv(trip, background):
    """Trip level less the row average at that moment, seven pixels at the background."""
    average = ((PIXELS - 1) * background + trip) / PIXELS
    return 1000 * (trip - average)


def level_name(level):
    return f"{level:g}".replace(".", "p")


def missing(found, codes, levels):
    absent = [(code, level) for code in codes for level in levels if (code, level) not in found]
    if absent:
        raise MeasureError(f"no record for code and background {absent}")


def figures(found, codes=CODES, low=1.5, high=2.2, dark=1.3):
    missing(found, codes, (dark, low, high))
    result = {}
    ratios = []
    for code in codes:
        for level in (dark, low, high):
            result[f"eps_code{code}_{level_name(level)}V_mv"] = epsilon_mv(found[(code, level)][0], level)
        ratio = epsilon_mv(found[(code, low)][0], low) / epsilon_mv(found[(code, high)][0], high)
        result[f"ratio_code{code}"] = ratio
        ratios.append(ratio)
    for level in (dark, low, high):
        result[f"vds_{level_name(level)}"] = found[(codes[0], level)][1]
    result["lsb_mv_1p3"] = epsilon_mv(found[(max(codes), dark)][0], dark) / max(codes)
    result["ratio"] = min(ratios)
    return result


def read_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    return log.read_text()


def run(folder, supply):
    text = read_log(folder)
    result = figures(records(text))
    result["hold_v"] = hold_levels(text, 1)[0]
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
