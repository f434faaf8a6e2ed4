"""Datasheet plots"""

import argparse
import glob
import os
import re
import sys

import numpy

# Read the sample number from a run folder such as typical_sample_3
SAMPLE = re.compile(r"_sample_(\d+)$")

# Columns of each record after its scale, as the decks write them
RESPONSE = ("gain_db", "cmrr_db")
NOISE = ("density_nv",)
WAKE = ("pd", "out", "ref", "clamp", "ready")


def read_record(path, names):
    """Read an ngspice wrdata file, each vector beside its own copy of the scale.

    Returns the scale and a dictionary of the named vectors.
    """
    data = numpy.loadtxt(path, ndmin=2)
    columns = 2 * len(names)
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected at least 3 rows of {columns} columns, got {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not numpy.array_equal(data[:, 2 * index], scale):
            raise ValueError(f"{path}: column {2 * index + 1} is not the same scale as column 1")
    if not numpy.all(numpy.diff(scale) > 0):
        raise ValueError(f"{path}: the scale does not rise")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_response(path):
    """Frequency, differential gain in dB and CMRR in dB of a response run."""
    frequency, vectors = read_record(path, RESPONSE)
    if frequency[0] <= 0:
        raise ValueError(f"{path}: a frequency is not positive")
    return frequency, vectors["gain_db"], vectors["cmrr_db"]


def read_noise_density(path):
    """Frequency and input-referred noise density in nV per root hertz."""
    frequency, vectors = read_record(path, NOISE)
    density = vectors["density_nv"]
    if frequency[0] <= 0 or numpy.any(density <= 0):
        raise ValueError(f"{path}: a frequency or a density is not positive")
    return frequency, density


def read_wake(path):
    """Time and the PD, OUT, REF, CLAMP and READY waveforms of a wake-up record."""
    return read_record(path, WAKE)


def falling_edge(time, level):
    """Time at which a logic waveform first falls through half its high level after it was high."""
    time = numpy.asarray(time, dtype=float)
    level = numpy.asarray(level, dtype=float)
    half = 0.5 * numpy.max(level)
    if half <= 0:
        raise ValueError("the waveform never rises")
    high = numpy.flatnonzero(level > half)
    if high.size == 0:
        raise ValueError("the waveform never rises")
    after = numpy.flatnonzero(level[high[0]:] <= half)
    if after.size == 0:
        raise ValueError("the waveform never falls after it rose")
    stop = high[0] + after[0]
    start = stop - 1
    share = (level[start] - half) / (level[start] - level[stop])
    return float(time[start] + share * (time[stop] - time[start]))


def sample_files(folder, bench, name):
    """Files one bench wrote in each mismatch sample of a run folder, by sample number."""
    files = {}
    for path in glob.glob(os.path.join(folder, "spec", bench, "*", name)):
        match = SAMPLE.search(os.path.basename(os.path.dirname(path)))
        if match:
            files[int(match[1])] = path
    if not files:
        raise FileNotFoundError(f"{folder}: no mismatch sample of {bench} wrote {name}")
    return [files[number] for number in sorted(files)]


def nominal_file(folder, bench, corner, name):
    """File one bench wrote in its nominal run at one corner."""
    path = os.path.join(folder, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    return path


def figure_setup():
    """Import matplotlib without a display."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def save(pyplot, figure, path, commands, bottom=0.08):
    """Name the runs under the plot, one line each, and write it."""
    lines = ["Drawn by noa_design/plots.py (make plots) from:"] + [f"  {command}" for command in commands]
    text = "\n".join(lines)
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    print(f"plots: wrote {path}")


def plot_response(nominal, samples, path, commands):
    """Differential gain and CMRR against frequency."""
    pyplot = figure_setup()
    frequency, gain_db, cmrr_db = read_response(nominal)
    figure, (gain_axis, cmrr_axis) = pyplot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)

    # Draw the differential gain
    gain_axis.semilogx(frequency, gain_db, color="C0")
    gain_axis.set_ylabel("Gain (dB)")
    gain_axis.set_title("Differential gain and CMRR at typical, 27 °C, 1.2 V", fontsize=10)
    gain_axis.grid(True, which="both", alpha=0.3)

    # Draw CMRR of each mismatch sample and of the nominal circuit
    for index, sample in enumerate(samples):
        sample_frequency, _, sample_cmrr = read_response(sample)
        label = f"{len(samples)} mismatch samples" if index == 0 else None
        cmrr_axis.semilogx(sample_frequency, sample_cmrr, color="C1", alpha=0.6, linewidth=1, label=label)
    cmrr_axis.semilogx(frequency, cmrr_db, color="C2", linestyle="--", label="nominal, no mismatch")
    cmrr_axis.set_xlabel("Frequency (Hz)")
    cmrr_axis.set_ylabel("CMRR, input-referred (dB)")
    cmrr_axis.grid(True, which="both", alpha=0.3)
    cmrr_axis.legend(fontsize=8)

    save(pyplot, figure, path, commands)


def plot_noise(record, path, commands):
    """Input-referred noise density against frequency."""
    pyplot = figure_setup()
    frequency, density = read_noise_density(record)
    figure, axis = pyplot.subplots(figsize=(6.4, 4.2))
    axis.loglog(frequency, density, color="C0")
    axis.axvspan(0.5, 150, color="0.85", label="0.5 Hz to 150 Hz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise density (nV/√Hz)")
    axis.set_title("Input-referred noise with 10 kΩ and 11 kΩ sources, typical", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(pyplot, figure, path, commands)


def plot_wake(record, path, commands):
    """OUT, REF, CLAMP and READY against time after PD falls."""
    pyplot = figure_setup()
    time, waves = read_wake(record)
    fall = falling_edge(time, waves["pd"])
    after_us = 1e6 * (time - fall)
    shown = after_us >= -5
    figure, (analog_axis, logic_axis) = pyplot.subplots(
        2, 1, figsize=(6.4, 5.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]}
    )

    # Draw the output and the reference
    analog_axis.plot(after_us[shown], waves["out"][shown], color="C0", label="OUT")
    analog_axis.plot(after_us[shown], waves["ref"][shown], color="C1", label="REF")
    analog_axis.set_ylabel("Voltage (V)")
    analog_axis.set_title("Wake-up with +10 mV input at typical, 27 °C, 1.2 V", fontsize=10)
    analog_axis.grid(True, alpha=0.3)
    analog_axis.legend(fontsize=8)

    # Draw the logic pins
    logic_axis.plot(after_us[shown], waves["pd"][shown], color="0.5", label="PD")
    logic_axis.plot(after_us[shown], waves["clamp"][shown], color="C2", label="CLAMP")
    logic_axis.plot(after_us[shown], waves["ready"][shown], color="C3", label="READY")
    logic_axis.set_xlabel("Time after PD falls (µs)")
    logic_axis.set_ylabel("Voltage (V)")
    logic_axis.grid(True, alpha=0.3)
    logic_axis.legend(fontsize=8, loc="center right")

    save(pyplot, figure, path, commands, bottom=0.07)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m noa_design.plots", description="Draw the datasheet plots")
    parser.add_argument("nominal", help="signoff --out folder of the nominal response, noise_density and wake_record runs")
    parser.add_argument("mismatch", help="signoff --out folder of the response run over mismatch samples")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--nominal-command", required=True, help="command that made the nominal folder")
    parser.add_argument("--mismatch-command", required=True, help="command that made the mismatch folder")
    parser.add_argument("--corner", default="typical")
    options = parser.parse_args(arguments)

    # Gather the records
    print(f"plots: reading {options.nominal} and {options.mismatch}")
    response = nominal_file(options.nominal, "response", options.corner, "response.txt")
    samples = sample_files(options.mismatch, "response", "response.txt")
    noise = nominal_file(options.nominal, "noise_density", options.corner, "noise_density.txt")
    wake = nominal_file(options.nominal, "wake_record", options.corner, "wake_record.txt")

    # Draw each plot
    os.makedirs(options.output, exist_ok=True)
    both = [options.nominal_command, options.mismatch_command]
    plot_response(response, samples, os.path.join(options.output, "plot_response.png"), both)
    plot_noise(noise, os.path.join(options.output, "plot_noise.png"), [options.nominal_command])
    plot_wake(wake, os.path.join(options.output, "plot_wake.png"), [options.nominal_command])


if __name__ == "__main__":
    main(sys.argv[1:])
