"""Records in the bench's wrdata form, and figures read back from printed lines."""

import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import numpy as np


def write_table(folder, name, table):
    names = list(table)
    rows = np.column_stack([table[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def run_printed(module, folder, name, table, supply):
    """Write the record as name in folder, run the figure script's run() on it and return what it printed."""
    write_table(folder, name, table)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        module.run(folder, supply)
    return output.getvalue()


class FigureScriptTest(unittest.TestCase):
    """A figure script run on a record written into a fresh folder for each test."""
    module = None  # the figure script, with run(folder, supply)
    record = None  # the record's file name
    supply = None  # vddd of the record, V

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def printed(self, table):
        return run_printed(self.module, self.folder.name, self.record, table, self.supply)

    def run_figures(self, table):
        return figures(self.printed(table))
