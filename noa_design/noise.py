"""Noise shares of the macro's blocks"""

import math
import re

from noa_design.measure import bench_file

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
PREFIX = "inoise_total_"

# Instance paths of each block in the noise bench
BLOCKS = {
    "a1": ("xdut.xstage1.xa1.",),
    "a2": ("xdut.xstage1.xa2.",),
    "a3": ("xdut.xdifference.",),
    "buffer": ("xdut.xreference.",),
    "gain_string": ("xdut.xstage1.xgain.",),
    "bias": ("xdut.xbias.",),
    "source": ("rpositive", "rnegative"),
}


def read_totals(path):
    """Read the integrated input noise of each generator, as ngspice prints it."""
    totals = {}
    with open(path, encoding="utf-8") as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not 'name = value': {line.rstrip()!r}")
            value = float(match[2])
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}:{number}: {match[1]} is not a noise voltage")
            totals[match[1]] = value
    if "inoise_total" not in totals:
        raise ValueError(f"{path}: no inoise_total")
    return totals


def device_totals(totals):
    """Keep one figure per device, dropping the parts ngspice lists under it."""
    names = [name for name in totals if name.startswith(PREFIX)]
    kept = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        kept[name[len(PREFIX):]] = totals[name]
    if not kept:
        raise ValueError("no noise generator is listed")
    return kept


def shares(totals):
    """Input-referred noise of each block in volts rms, summed in power."""
    devices = device_totals(totals)
    power = {block: 0.0 for block in BLOCKS}
    power["other"] = 0.0
    for device, value in devices.items():
        block = "other"
        for name, paths in BLOCKS.items():
            if any(path in device for path in paths):
                block = name
                break
        power[block] += value**2
    total = math.sqrt(sum(power.values()))
    if not math.isclose(total, totals["inoise_total"], rel_tol=1e-3):
        raise ValueError(f"device shares add to {total:.4g} V, not inoise_total {totals['inoise_total']:.4g} V")
    return {block: math.sqrt(value) for block, value in power.items()}


def main():
    for prefix, name in (("noise", "noise_totals.txt"), ("noise_high", "noise_totals_high.txt")):
        for block, value in shares(read_totals(bench_file(name, "noise"))).items():
            print(f"{prefix}_{block}_uvrms = {1e6 * value:.4g}")


if __name__ == "__main__":
    main()
