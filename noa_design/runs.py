"""Signoff run folders"""

import glob
import math
import os
import re

# Mark a run whose operating point failed and became a transient one
FALLBACK = "Transient op started"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_logs(folder, bench):
    """Run logs of one bench under a signoff --out folder, by run folder name.

    A plain run sits in spec/BENCH/WHERE/run.log, a mismatch sample in
    spec/BENCH/WHERE/SAMPLE/run.log.
    """
    bench_folder = os.path.join(folder, "spec", bench)
    paths = glob.glob(os.path.join(bench_folder, "**", "run.log"), recursive=True)
    if not paths:
        raise FileNotFoundError(f"{bench_folder}: no run.log")
    logs = {}
    for path in sorted(paths):
        logs[os.path.relpath(os.path.dirname(path), bench_folder)] = path
    return logs


def read_figures(path):
    """Figures a run printed as 'name = number', the last value of each name."""
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as file:
        for line in file:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures[match[1]] = value
    return figures


def fell_back(path):
    """Whether a run's operating point fell back to ngspice's transient one."""
    with open(path, encoding="utf-8", errors="replace") as file:
        return any(FALLBACK in line for line in file)


def figure(figures, name, path):
    """One finite figure of a run, or an error that names the run."""
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value
