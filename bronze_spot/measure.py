"""Figures from ngspice waveforms written by the benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give a figure."""


def read_table(path, increasing=True):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A nested sweep's scale restarts at each outer step, so it is read with increasing=False.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if increasing and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """One waveform, by the name that ngspice wrote (v(x) or x)."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"waveform {name} missing")


def value_at(time, wave, when):
    """Linear interpolation, refused outside the record."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, wave))


def logic_level(volts, supply):
    """0 or 1 for a settled logic level; a level between 30 % and 70 % is an error."""
    if volts > 0.7 * supply:
        return 1
    if volts < 0.3 * supply:
        return 0
    raise MeasureError(f"{volts:.3f} V is no logic level on a {supply:.2f} V supply")


def decision(table, when, supply, pixels=8):
    """Winner index (or None), passed pixels and no_object sampled at one time."""
    time = column(table, "time")
    winners = [logic_level(value_at(time, column(table, f"winner{k}"), when), supply) for k in range(pixels)]
    passed = [logic_level(value_at(time, column(table, f"passed{k}"), when), supply) for k in range(pixels)]
    no_object = logic_level(value_at(time, column(table, "no_object"), when), supply)
    high = [k for k, bit in enumerate(winners) if bit]
    if len(high) > 1:
        winner = tuple(high)
    else:
        winner = high[0] if high else None
    return {"winner": winner, "passed": passed, "no_object": no_object}


def row_correct(observed, expected_winner):
    """A row is right when the one-hot winner matches and no_object agrees with it."""
    if expected_winner is None:
        return observed["winner"] is None and observed["no_object"] == 1
    return observed["winner"] == expected_winner and observed["no_object"] == 0


def first_time_stays(time, wave, start, predicate):
    """First time after start from which predicate(wave) holds to the end of the record."""
    if start < time[0] or start > time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    after = time >= start
    good = predicate(wave[after])
    if not good[-1]:
        raise MeasureError("the waveform never settles before the record ends")
    bad = np.nonzero(~good)[0]
    index = 0 if bad.size == 0 else bad[-1] + 1
    return float(time[after][index])


def settle_time(time, wave, start, tolerance=0.05):
    """Time from start until the wave stays within tolerance of its final value."""
    final = wave[-1]
    if final == 0 or not math.isfinite(final):
        raise MeasureError("final value is zero, so no relative band exists")
    band = abs(final) * tolerance
    return first_time_stays(time, wave, start, lambda part: np.abs(part - final) <= band) - start
