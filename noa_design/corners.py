"""Corner sweep table"""

import os
import re
import sys
import tomllib

from noa_design.runs import fell_back, read_figures, run_logs

# Read the condition from the first line of signoff's deck, as "* run at ss, 1.08 V, 85 C, ..."
CONDITION = re.compile(r"^\*\s*run at\s+(\w+),\s*([-\d.]+)\s*V,\s*([-\d.]+)\s*C")


def read_config(path):
    """A signoff configuration with its included files merged into lists."""
    with open(path, "rb") as file:
        config = tomllib.load(file)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    for name in included:
        other = read_config(name)
        for key in ("bench", "spec"):
            config[key] = config.get(key, []) + other.get(key, [])
    return config


def corner_benches(config):
    """Deck benches that hold at every corner.

    A bench is left out when each of its rows takes mismatch samples, or each
    is stated at the typical corner alone.
    """
    rows = {}
    for row in config.get("spec", []):
        rows.setdefault(row["figure"].partition(".")[0], []).append(row)
    benches = []
    for bench in config.get("bench", []):
        if "deck" not in bench:
            continue
        own = rows.get(bench["name"], [])
        if own and all("samples" in row for row in own):
            continue
        if own and all(row.get("corners") == ["typical"] for row in own):
            continue
        benches.append(bench["name"])
    if not benches:
        raise ValueError("no per-corner bench in the configuration")
    return benches


def condition(run_folder):
    """Process, supply and temperature of a run, from its deck."""
    deck = os.path.join(run_folder, "run.sp")
    with open(deck, encoding="utf-8") as file:
        match = CONDITION.match(file.readline())
    if not match:
        raise ValueError(f"{deck}: no '* run at PROCESS, VDD V, TEMP C' line")
    process, vdd, temp = match.groups()
    return process, float(vdd), float(temp)


def bench_runs(folder, bench):
    """Each run of a bench with its condition, its figures and its post script's, and its fallback, sorted by condition."""
    runs = []
    for path in run_logs(folder, bench).values():
        figures = read_figures(path)

        # Add the figures of a bench's post script
        post = os.path.join(os.path.dirname(path), "post.log")
        if os.path.exists(post):
            figures.update(read_figures(post))

        runs.append(
            {
                "condition": condition(os.path.dirname(path)),
                "figures": figures,
                "fell_back": fell_back(path),
            }
        )
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs.sort(key=lambda run: (order.get(run["condition"][0], 3),) + run["condition"])
    return runs


def table(bench, runs):
    """Lines of one bench's table, a figure a line and a condition a column."""
    labels = [f"{p} {v:g}V {t:g}C" for p, v, t in (run["condition"] for run in runs)]
    names = []
    for run in runs:
        names += [name for name in run["figures"] if name not in names]
    width = max([len(name) for name in names] + [len(bench)])
    column = max(len(label) for label in labels)
    lines = [f"{bench:<{width}}  " + "  ".join(f"{label:>{column}}" for label in labels)]
    for name in names:
        cells = []
        for run in runs:
            value = run["figures"].get(name)
            cells.append(f"{'none' if value is None else f'{value:.5g}':>{column}}")
        lines.append(f"{name:<{width}}  " + "  ".join(cells))
    return lines


def report(folder, benches):
    """Tables of every bench, the count of runs with no figure and of fallbacks."""
    lines = []
    empty = []
    fallbacks = []
    count = 0
    for bench in benches:
        runs = bench_runs(folder, bench)
        count += len(runs)
        lines += table(bench, runs) + [""]
        for run in runs:
            where = f"{bench} {' '.join(str(part) for part in run['condition'])}"
            if not run["figures"]:
                empty.append(where)
            if run["fell_back"]:
                fallbacks.append(where)
    lines.append(f"corners: {len(fallbacks)} of {count} runs fell back to the transient operating point")
    lines += [f"corners: fell back: {where}" for where in fallbacks]
    lines.append(f"corners: {len(empty)} of {count} runs printed no figure")
    lines += [f"corners: no figure: {where}" for where in empty]
    return lines, empty


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "benches":
        print(" ".join(corner_benches(read_config(arguments[1]))))
        return
    if len(arguments) >= 3 and arguments[0] == "table":
        lines, empty = report(arguments[1], arguments[2:])
        for line in lines:
            print(line)
        if empty:
            sys.exit(f"corners: {len(empty)} runs printed no figure")
        return
    sys.exit("usage: python -m noa_design.corners benches CONFIG | table OUT_FOLDER BENCH...")


if __name__ == "__main__":
    main(sys.argv[1:])
