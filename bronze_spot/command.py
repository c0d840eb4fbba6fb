"""ngspice runs of the command benches, which write their own decks."""

import os
import re
import subprocess
from pathlib import Path

from bronze_spot.measure import MeasureError

FAILURES = re.compile(r"^\s*error\b|aborted|transient op started|timestep too small|no such|"
                      r"unknown subckt|could not find", re.I)


def ngspice(folder, name, text):
    """Run one deck in batch and return its log; a non-zero exit or a failure in the log is an error."""
    deck_path = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    failures = [line.strip() for line in (log + "\n" + result.stdout).splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        raise MeasureError(f"{deck_path}: ngspice exit {result.returncode}; " + "; ".join(failures[:3]))
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run the bench through signoff")
    return value
