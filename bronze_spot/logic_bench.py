"""Figures of the logic testbench, the worse of its views."""

import re
import sys

from bronze_spot.measure import MeasureError

FIGURES = ("failures", "reset_unknowns")
LINE = re.compile(r"^(failures|reset_unknowns) = (\d+)$")
END = re.compile(r"^\d+ cases passed, \d+ missed$")


def read_log(path):
    """Figures of one testbench log; a log that did not finish or lacks a figure is refused."""
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = LINE.match(line)
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    if not any(END.match(line) for line in lines):
        raise MeasureError(f"{path}: the testbench did not reach its summary")
    return found


def worst(paths):
    if not paths:
        raise MeasureError("no testbench log given")
    logs = [read_log(path) for path in paths]
    return {name: max(log[name] for log in logs) for name in FIGURES}


def main(paths):
    try:
        figures = worst(paths)
    except MeasureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
