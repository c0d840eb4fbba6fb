"""Edges and final states of logic waveforms, and their comparison between two runs."""

import argparse
import sys

import numpy as np

from bronze_spot.measure import MeasureError, column, logic_level, read_table


def crossings(time, wave, threshold):
    """Times at which the wave crosses the threshold, with +1 for a rise and -1 for a fall."""
    above = wave > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
        found.append((float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)), 1 if above[index] else -1))
    return found


def summary(table, names, supply):
    """Every named signal's edges at half the supply and its settled final level."""
    time = column(table, "time")
    result = {}
    for name in names:
        wave = column(table, name)
        result[name] = {"edges": crossings(time, wave, supply / 2),
                        "final": logic_level(float(wave[-1]), supply)}
    return result


def compare(first, second, tolerance):
    """Differences between two summaries, and the largest edge skew in seconds."""
    differences, skew = [], 0.0
    for name in first:
        if name not in second:
            differences.append(f"{name}: missing in the second run")
            continue
        a, b = first[name], second[name]
        if a["final"] != b["final"]:
            differences.append(f"{name}: final {a['final']} against {b['final']}")
        directions_a = [direction for _, direction in a["edges"]]
        directions_b = [direction for _, direction in b["edges"]]
        if directions_a != directions_b:
            differences.append(f"{name}: {len(a['edges'])} edges against {len(b['edges'])}")
            continue
        for (ta, _), (tb, _) in zip(a["edges"], b["edges"]):
            skew = max(skew, abs(ta - tb))
            if abs(ta - tb) > tolerance:
                differences.append(f"{name}: edge at {ta * 1e6:.6f} us against {tb * 1e6:.6f} us")
    return differences, skew


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", help="wrdata record of the reference run")
    parser.add_argument("second", help="wrdata record of the run to compare")
    parser.add_argument("--supply", type=float, required=True, help="logic supply in volts")
    parser.add_argument("--tolerance", type=float, required=True, help="largest edge skew allowed, in seconds")
    parser.add_argument("--signals", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        first = summary(read_table(arguments.first), arguments.signals, arguments.supply)
        second = summary(read_table(arguments.second), arguments.signals, arguments.supply)
    except MeasureError as error:
        print(f"logic_edges: {error}", file=sys.stderr)
        return 1
    differences, skew = compare(first, second, arguments.tolerance)
    for name in arguments.signals:
        times = " ".join(f"{'R' if d > 0 else 'F'}{t * 1e6:.6f}" for t, d in second[name]["edges"])
        print(f"{name}: final {second[name]['final']}, edges (us) {times or 'none'}")
    for line in differences:
        print(f"DIFFERS {line}")
    print(f"mismatches = {len(differences)}")
    print(f"worst_skew_ps = {skew * 1e12:.1f}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
