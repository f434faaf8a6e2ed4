"""Mismatch run summary"""

import csv
import os
import re
import sys
import tomllib

from noa_design.runs import fell_back, figure, read_figures, run_logs

BENCH = "mismatch"

# Read the sample number from a run folder such as slow_cold_sample_17
SAMPLE = re.compile(r"_sample_(\d+)$")


def mismatch_rows(limits_path):
    """Rows of a limits file that take the mismatch bench over samples."""
    with open(limits_path, "rb") as file:
        limits = tomllib.load(file)
    rows = []
    for row in limits.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        if bench == BENCH and "samples" in row:
            rows.append(dict(row, figure_name=name))
    if not rows:
        raise ValueError(f"{limits_path}: no mismatch row with samples")
    return rows


def within(value, row):
    """Whether one value lies within a row's bounds."""
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def read_samples(folder, names):
    """Each sample's figures and its fallback, by sample number."""
    samples = {}
    for where, path in run_logs(folder, BENCH).items():
        match = SAMPLE.search(where)
        if not match:
            raise ValueError(f"{path}: the run folder names no sample")
        print(f"mc: reading {path}", file=sys.stderr)
        figures = read_figures(path)
        values = {name: figure(figures, name, path) for name in names}
        samples[int(match[1])] = {"figures": values, "fell_back": fell_back(path)}
    return samples


def check_values(folder, rows, count):
    """Check that signoff's values.csv holds a value of each row for every run read, or one statistic."""
    path = os.path.join(folder, "spec", "values.csv")
    with open(path, encoding="utf-8", newline="") as file:
        table = list(csv.DictReader(file))
    if not table or "row" not in table[0]:
        raise ValueError(f"{path}: no 'row' column")
    for row in rows:
        found = sum(1 for entry in table if entry["row"] == row["name"])
        expected = 1 if "statistic" in row else count
        if found != expected:
            raise ValueError(f"{path}: {found} values of {row['name']} for {count} runs")


def row_yield(samples, row):
    """Share of samples that meet a row: the mean of a 0/1 figure, else the share within bounds."""
    values = [sample["figures"][row["figure_name"]] for sample in samples.values()]
    if row.get("statistic") == "mean":
        if any(value not in (0.0, 1.0) for value in values):
            raise ValueError(f"{row['name']}: {row['figure_name']} is not a 0/1 figure")
        return sum(values) / len(values)
    return sum(within(value, row) for value in values) / len(values)


def lowest(samples, name):
    """Sample with the lowest value of a figure."""
    return min(samples.items(), key=lambda item: item[1]["figures"][name])


def highest(samples, name):
    """Sample with the highest value of a figure."""
    return max(samples.items(), key=lambda item: item[1]["figures"][name])


def bound_text(row):
    """A row's bound in words."""
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def summarise(folder, limits_path):
    """Lines of the summary: each row's yield, the worst runs and the fallbacks."""
    rows = mismatch_rows(limits_path)
    names = sorted({row["figure_name"] for row in rows} | {"cmrr_db", "vos_in_mv"})
    samples = read_samples(folder, names)
    count = len(samples)
    check_values(folder, rows, count)
    lines = [f"mc: {count} runs in {folder}"]

    # Give each row's yield
    for row in rows:
        share = row_yield(samples, row)
        if row.get("statistic") == "mean":
            need = f"mean of {row['figure_name']} {bound_text(row)}"
        else:
            need = f"{row['figure_name']} {bound_text(row)} in every run"
        lines.append(f"mc: {row['name']}: yield {100 * share:.1f} % of {count} runs ({need})")

    # Name the worst runs
    for label, (where, sample) in (
        ("lowest CMRR", lowest(samples, "cmrr_db")),
        ("largest offset", highest(samples, "vos_in_mv")),
    ):
        values = sample["figures"]
        lines.append(
            f"mc: {label}: sample {where}, CMRR {values['cmrr_db']:.2f} dB, "
            f"input offset {values['vos_in_mv']:.3f} mV"
        )

    # Count fallbacks
    fallbacks = sorted(where for where, sample in samples.items() if sample["fell_back"])
    listed = f" (samples {', '.join(str(where) for where in fallbacks)})" if fallbacks else ""
    lines.append(f"mc: {len(fallbacks)} of {count} runs fell back to the transient operating point{listed}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python -m noa_design.mc OUT_FOLDER LIMITS_TOML")
    for line in summarise(*arguments):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
