"""Datasheet figures and results, read from the out folder of one sign-off run."""

import csv
import math
import re
import tomllib
from pathlib import Path

from bronze_spot.figures import delay, epsilon, wta
from bronze_spot.measure import MeasureError

CORNERS = ("tt", "slow_cold", "fast_hot")
EPSILON_BACKGROUNDS = (1.3, 1.5, 2.2)
FOLDER = re.compile(r"^(.*?)(?:_sample_([0-9]+))?$")
WHERE = re.compile(r"^(\S+)(?: sample ([0-9]+))?$")
MODEL_COLUMNS = ("background_v", "code", "model_mv", "transistor_mv")

# Command benches write no cells of their own, so their source is known by name.
COMMAND_SOURCES = {"logic": "RTL and gate netlist", "model": "model and extracted slice", "flow": "routed logic"}


# RUN FOLDERS
def bench_runs(out, bench):
    """(corner, sample or None) -> run folder of one bench."""
    root = Path(out) / "spec" / bench
    if not root.is_dir():
        raise MeasureError(f"{root}: no such bench folder")
    runs = {}
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        corner, sample = FOLDER.match(folder.name).groups()
        runs[(corner, None if sample is None else int(sample))] = folder
    if not runs:
        raise MeasureError(f"{root}: no runs")
    return runs


def by_corner(runs, corners=CORNERS):
    """Run folders grouped by corner, failing on a corner that was not run."""
    grouped = {corner: [] for corner in corners}
    for (corner, _), folder in sorted(runs.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        if corner in grouped:
            grouped[corner].append(folder)
    absent = [corner for corner, folders in grouped.items() if not folders]
    if absent:
        raise MeasureError(f"no runs at {', '.join(absent)}")
    return grouped


def source(folder, bench):
    """Extracted slice, schematic or the name of a command bench's source."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    text = cells.read_text()
    if "extracted by Magic" in text:
        return "extracted slice"
    if re.search(r"^\.subckt ", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise MeasureError(f"{cells}: no subcircuit")


def bench_source(out, bench):
    """The one source of every run of a bench."""
    found = {source(folder, bench) for folder in bench_runs(out, bench).values()}
    if len(found) != 1:
        raise MeasureError(f"{bench}: runs on different sources {sorted(found)}")
    return found.pop()


# PRINTED FIGURES
def printed(path, names):
    """Values of 'name = value' lines for the names asked, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, word = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: unreadable {name}: {word}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} not finite")
        found[name] = value
    absent = [name for name in names if name not in found]
    if absent:
        raise MeasureError(f"{path}: {', '.join(absent)} missing")
    return found


# EPSILON
def epsilon_curves(out):
    """corner -> code -> [(background V, epsilon mV)], epsilon taken against the row average."""
    curves = {}
    for corner, folders in by_corner(bench_runs(out, "epsilon")).items():
        if len(folders) != 1:
            raise MeasureError(f"epsilon at {corner}: {len(folders)} runs, one expected")
        found = epsilon.records(epsilon.read_log(folders[0]))
        epsilon.missing(found, epsilon.CODES, EPSILON_BACKGROUNDS)
        curves[corner] = {
            code: [(level, epsilon.epsilon_mv(found[(code, level)][0], level)) for level in EPSILON_BACKGROUNDS]
            for code in epsilon.CODES
        }
    return curves


# WINNER LEAD
def worst_leads(runs):
    """level -> (lead mV, sample, enabled cells, position), worst over runs of one corner."""
    worst = {}
    for sample, found in runs:
        wta.worst(found)  # every case present
        for (level, count, position), table in found.items():
            lead = 1000 * wta.lead_needed(table, position)[0]
            if level not in worst or lead > worst[level][0]:
                worst[level] = (lead, sample, count, position)
    return dict(sorted(worst.items()))


def lead_curves(out):
    """corner -> level -> worst lead and where, over every sample, position and enabled count."""
    runs = bench_runs(out, "wta")
    curves = {}
    for corner in by_corner(runs):
        samples = sorted((sample or 0, folder) for (name, sample), folder in runs.items() if name == corner)
        curves[corner] = worst_leads([(sample, wta.cases(folder)) for sample, folder in samples])
    return curves


# DECISION DELAY
def delay_changes(out):
    """corner -> {row change: delay ns}, from each run's printed figures."""
    names = [change[0] + "_ns" for change in delay.CHANGES]
    changes = {}
    for corner, folders in by_corner(bench_runs(out, "delay")).items():
        if len(folders) != 1:
            raise MeasureError(f"delay at {corner}: {len(folders)} runs, one expected")
        values = printed(folders[0] / "post.log", names)
        changes[corner] = {name[:-3]: values[name] for name in names}
    return changes


# MODEL
def model_points(path):
    """Rows of a model_points.csv as floats, every column present and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
        if absent:
            raise MeasureError(f"{path}: columns {', '.join(absent)} missing")
        points = []
        for number, row in enumerate(reader, start=2):
            try:
                point = {name: float(row[name]) for name in MODEL_COLUMNS}
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable row") from None
            if not all(math.isfinite(value) for value in point.values()):
                raise MeasureError(f"{path}:{number}: value not finite")
            points.append(point)
    if not points:
        raise MeasureError(f"{path}: no points")
    return points


def model_curves(out):
    """corner -> model points, or None when the run has no model bench."""
    if not (Path(out) / "spec" / "model").is_dir():
        return None
    curves = {}
    for corner, folders in by_corner(bench_runs(out, "model")).items():
        curves[corner] = [point for folder in folders for point in model_points(folder / "model_points.csv")]
    return curves


# RESULTS TABLE
def values(path):
    """row -> [(where, value, unit)] from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for number, row in enumerate(reader, start=2):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable value") from None
            if not math.isfinite(value) or not row["where"] or not WHERE.match(row["where"]):
                raise MeasureError(f"{path}:{number}: garbled row")
            rows.setdefault(row["row"], []).append((row["where"], value, row["unit"] or ""))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def limit_rows(*configurations):
    """The [[spec]] rows of the configurations, in their order."""
    rows = []
    for configuration in configurations:
        with open(configuration, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    for row in rows:
        if ("min" in row) == ("max" in row):
            raise MeasureError(f"row {row.get('name')}: exactly one of min and max expected")
    return rows


def pending_reasons(path):
    """Row name -> reason, from the pending list's spec entries."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def worst_of(entries, higher_is_worse):
    """The worst value and the places that reach it, in the order given."""
    pick = max if higher_is_worse else min
    worst = pick(value for _, value, _ in entries)
    return worst, [where for where, value, _ in entries if value == worst]


def place(places, count):
    if count > 1 and len(places) == count:
        return "every sample" if any(" sample " in where for where in places) else "every corner"
    if len(places) > 1:
        return f"{places[0]} and {len(places) - 1} more"
    return places[0]


def folder_name(where):
    corner, sample = WHERE.match(where).groups()
    return corner if sample is None else f"{corner}_sample_{sample}"


def number(value):
    return f"{value:g}"


def result_rows(rows, found, pending, source_of, notes=None):
    """One line a row: name, description, limit, worst, where, source, status.

    notes maps a row name to words that follow its description."""
    notes = dict(notes or {})
    unknown = sorted(set(notes) - {row["name"] for row in rows})
    if unknown:
        raise MeasureError(f"note for no row of the limits: {', '.join(unknown)}")
    lines = []
    for row in rows:
        name = row["name"]
        about = row["about"] + (f", {notes[name]}" if name in notes else "")
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        stretch = bool(row.get("stretch"))
        higher_is_worse = "max" in row
        limit = ("at most " if higher_is_worse else "at least ") + number(row["max"] if higher_is_worse else row["min"])
        limit = f"{limit} {unit}".strip()
        entries = found.get(name)
        if not entries:
            if name in pending:
                status = f"not measured, {pending[name]}"
            elif stretch:
                status = "not measured (stretch)"
            else:
                raise MeasureError(f"row {name}: no figure in the run and not pending")
            lines.append((name, about, limit, "", "", "", status))
            continue
        worst, places = worst_of(entries, higher_is_worse)
        met = worst <= row["max"] if higher_is_worse else worst >= row["min"]
        status = "met" if met else "missed"
        if stretch:
            status += " (stretch)"
        lines.append((name, about, limit, f"{number(worst)} {unit}".strip(), place(places, len(entries)),
                      source_of(bench, folder_name(places[0])), status))
    return lines


def results_markdown(lines):
    table = ["| Row | What | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    table += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(table) + "\n"


def results_table(out, configurations, pending_path, notes=None):
    """The results table of one run, worst over corners and samples, in markdown."""
    def source_of(bench, folder):
        return source(Path(out) / "spec" / bench / folder, bench)

    lines = result_rows(limit_rows(*configurations), values(Path(out) / "spec" / "values.csv"),
                        pending_reasons(pending_path), source_of, notes)
    return results_markdown(lines)
