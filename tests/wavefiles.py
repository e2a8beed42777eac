"""Wave files as the benches write them, and the figures that a script prints."""

import subprocess
import sys

import numpy as np


def write_table(path, names, data):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_columns(path, columns):
    names = list(columns)
    return write_table(path, names, np.column_stack([columns[name] for name in names]))


def run_script(script, *args):
    """Exit code and the 'name = number' lines that the script printed."""
    out = subprocess.run([sys.executable, script, *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in out.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return out.returncode, figures
