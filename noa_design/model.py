"""Model fit and comparison"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path.cwd()
MODEL_SOURCE = ROOT / "model" / "noa_vitals.va"
MACRO = ROOT / "spice" / "noa_vitals.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Size the imbalance
# Put one short rppd in series with A3's R1P, about 0.5 % of a 39.0 kOhm unit.
# The bench measures both at each corner, so the model gets the exact share.
IMBALANCE_DEVICE = "rppd w=5u l=3.5u b=0"
A3_UNIT_DEVICE = "rppd w=2u l=301.5u b=0"
GAIN_UNIT_DEVICE = "rppd w=4u l=19.5u b=0"

# Count resistor units
# At gain 20, R is twelve gain-string units and Rg eight, R1 one A3 unit and R2 five.
R_UNITS = 12
RG_UNITS = 8
R2_UNITS = 5

# Characterise each op-amp where it works in the macro
# Give the input common mode and output level at VDD = 1.2 V as fractions, so they follow the supply.
INPUT_COMMON_MODE = 0.25
ROLES = ("first", "difference", "buffer")

# Fit the noise between these frequencies
NOISE_BAND_HZ = (1.0, 10e3)


def read_prints(text, names):
    """Values of ngspice 'name = number' lines; every name must be there exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ValueError(f"{match.group(1)} printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return values


def open_loop_terms(differential, common):
    """Open-loop gain and signed common-mode term from the two drives.

    The differential drive moves INP alone by 1 V, so the op-amp sees 1 V of
    difference and 0.5 V of common mode, and the output is A (1 + c/2). The
    common-mode drive moves both inputs by 1 V, and the output is A c. Both
    arguments are the real parts of the output at a frequency far below the
    op-amp's pole, with the output held at its operating point.
    """
    if differential == 0:
        raise ValueError("differential response is zero")
    gain = differential - 0.5 * common
    if gain <= 0:
        raise ValueError(f"open-loop gain {gain:g} is not positive")
    return gain, common / gain


def thevenin(loaded_gain, impedance, load):
    """Unloaded gain and output resistance from the loaded gain and output impedance.

    The op-amp drives its load through its own output resistance, so the
    loaded figures are the Thevenin ones divided down by the load.
    """
    if not 0 < impedance < load:
        raise ValueError(f"output impedance {impedance:g} must lie between 0 and the load {load:g}")
    resistance = 1 / (1 / impedance - 1 / load)
    return loaded_gain * (resistance + load) / load, resistance


def pole_frequency(gain, magnitude, frequency):
    """Single-pole frequency that gives |A| = magnitude at frequency."""
    if not 1 < magnitude < gain:
        raise ValueError(f"|A| = {magnitude:g} at {frequency:g} Hz lies outside 1 to {gain:g}")
    return frequency / math.sqrt((gain / magnitude) ** 2 - 1)


def fit_noise(frequencies, densities):
    """White and flicker parts of an input noise density, S = white + flicker / f.

    Densities are in V/sqrt(Hz); the fit weighs each point by its own size, so
    the flicker region and the floor count alike.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    power = numpy.asarray(densities, dtype=float) ** 2
    if frequencies.shape != power.shape or frequencies.size < 4:
        raise ValueError("noise fit needs at least 4 points")
    if not (numpy.all(numpy.isfinite(power)) and numpy.all(frequencies > 0)):
        raise ValueError("noise record holds a value that is not finite or a frequency at or below 0")
    design = numpy.column_stack([numpy.ones_like(frequencies), 1 / frequencies]) / power[:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(design, numpy.ones_like(power), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError(f"noise fit gave white {white:g} and flicker {flicker:g}")
    return float(white), float(flicker)


def cmrr_db(differential, common):
    """CMRR in dB from the magnitudes of differential and common-mode gain."""
    if differential <= 0 or common <= 0:
        raise ValueError("gains must be positive magnitudes")
    return 20 * math.log10(differential / common)


def read_noise(path):
    """Frequency and input noise density columns of an ngspice wrdata file."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 4 or data.shape[1] < 2:
        raise ValueError(f"{path}: expected at least 4 rows of 2 columns, got {data.shape}")
    return data[:, 0], data[:, 1]


def operating_points(vdd):
    """Input common mode and output level of each op-amp in the macro."""
    reference = vdd / 2
    difference_input = INPUT_COMMON_MODE + (reference - INPUT_COMMON_MODE) / (1 + R2_UNITS)
    return {
        "first": (INPUT_COMMON_MODE, INPUT_COMMON_MODE),
        "difference": (difference_input, reference),
        "buffer": (vdd / 4, reference),
    }


def chain(prefix, start, end, count, device):
    """Series string of identical resistor units from start to end."""
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, count)] + [end]
    return [f"{prefix}{index} {nodes[index]} {nodes[index + 1]} VSS {device}" for index in range(count)]


def opamp_deck(role, header, netlist, vdd):
    """Open-loop deck of one op-amp with its output held at the macro's level."""
    points = operating_points(vdd)
    common, output = points[role]
    difference_input = points["difference"][0]

    # Load each op-amp with the resistors it drives
    a3_string = chain("xr2", "OUT", "LOAD", R2_UNITS, A3_UNIT_DEVICE) + [f"vload LOAD 0 {difference_input}"]
    loads = {
        "first": [f"xr1 OUT LOAD VSS {A3_UNIT_DEVICE}", f"vload LOAD 0 {difference_input}",
                  *chain("xgain", "OUT", "INN", R_UNITS, GAIN_UNIT_DEVICE)],
        "difference": a3_string,
        "buffer": a3_string,
    }[role]

    return "\n".join([
        f"Open-loop op-amp, {role} role",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'supply.inc'}",
        "vss VSS 0 0",
        "",
        "* Bias from the macro's own tree",
        "vpd PD 0 0",
        "xbias IBIAS PD PDI PDB IB IB2 IB3 IB4 VDD VSS noa_bias",
        "",
        "* Drive the inputs",
        f"vcommon COMMON 0 dc {common} ac 0",
        "vdrive INP COMMON dc 0 ac 1",
        "xdut INP INN OUT IB PDI PDB VDD VSS noa_opamp",
        "iprobe VSS OUT dc 0 ac 0",
        "",
        "* Hold the output at its level",
        "* Close the loop at DC only, so that every AC run is open loop.",
        "lservo OUT SHIFT 1e9",
        f"vshift SHIFT INN dc {output - common}",
        "cservo INN COMMON 1",
        "",
        "* Load the output",
        *loads,
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "op",
        "let vos = v(inn) - v(inp)",
        "let vout = v(out)",
        "let iout = i(vload)",
        "print vos vout iout",
        "",
        "* Drive the difference",
        "ac lin 1 1 1",
        "let differential = real(v(out))",
        "print differential",
        "ac lin 1 10k 10k",
        "let magnitude = mag(v(out))",
        "print magnitude",
        "",
        "* Drive the common mode",
        "alter @vdrive[acmag] = 0",
        "alter @vcommon[acmag] = 1",
        "ac lin 1 1 1",
        "let common = real(v(out))",
        "print common",
        "",
        "* Drive the output",
        "alter @vcommon[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac lin 1 1 1",
        "let impedance = real(v(out))",
        "print impedance",
        "",
        "* Refer the noise to the input",
        "alter @iprobe[acmag] = 0",
        "alter @vdrive[acmag] = 1",
        "noise v(out) vdrive dec 10 1 10k",
        "setplot previous",
        f"wrdata {role}_noise.txt inoise_spectrum",
        ".endc",
        "",
        ".end",
        "",
    ])


def resistor_deck(header):
    """Deck that measures one A3 unit, one gain-string unit and the imbalance."""
    return "\n".join([
        "Resistor units",
        "",
        f".include {header}",
        f"vunit UNIT 0 0.1",
        f"xunit UNIT 0 0 {A3_UNIT_DEVICE}",
        f"vgain GAIN 0 0.1",
        f"xgain GAIN 0 0 {GAIN_UNIT_DEVICE}",
        f"vextra EXTRA 0 0.1",
        f"xextra EXTRA 0 0 {IMBALANCE_DEVICE}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let a3_unit = -0.1 / i(vunit)",
        "let gain_unit = -0.1 / i(vgain)",
        "let extra = -0.1 / i(vextra)",
        "print a3_unit gain_unit extra",
        ".endc",
        "",
        ".end",
        "",
    ])


def imbalanced_macro(folder):
    """Copy of the macro with the imbalance in series with A3's R1P."""
    text = MACRO.read_text()
    instance = "xdifference VA VB "
    if text.count(instance) != 1:
        raise ValueError(f"{MACRO}: expected one line starting '{instance}'")
    text = text.replace(instance, "xdifference VAI VB ")
    text = text.replace(".ends noa_vitals", f"* Make R1P larger\nximbalance VA VAI VSS {IMBALANCE_DEVICE}\n.ends noa_vitals")
    for level in ("noa_ref.spice",):
        if f".include {level}" not in text:
            raise ValueError(f"{MACRO}: no '.include {level}'")
        text = text.replace(f".include {level}", f".include {ROOT / 'spice' / level}")
    path = Path(folder) / "noa_vitals_imbalanced.spice"
    path.write_text(text)
    return path


# Drive the macro as the mismatch bench does
CMRR_SOURCES = """* Drive through the electrodes
vcommon COMMON 0 dc 0.25 ac 0
vpositive SOURCEP COMMON dc 0 ac 0.5
vnegative SOURCEN COMMON dc 0 ac 0.5 180
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k
"""

CMRR_CONTROL = """.control
set num_threads=1
option sparse
save out ref
op

* Measure differential gain
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
print differential

* Measure common-mode gain
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
print common
"""


def transistor_deck(header, netlist, macro):
    """50 Hz CMRR of the transistor macro with A3 as drawn."""
    return "\n".join([
        "Transistor macro, one A3 resistor larger",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {macro}",
        f".include {ROOT / 'benches' / 'macro.inc'}",
        f".include {ROOT / 'benches' / 'released.inc'}",
        "",
        CMRR_SOURCES,
        CMRR_CONTROL,
        ".endc",
        "",
        ".end",
        "",
    ])


def model_card(parameters):
    """The model's .model line from its parameters."""
    words = [f"{name}={value:.9g}" for name, value in parameters.items()]
    lines = [".model noa_vitals noa_vitals_model"]
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"


def model_deck(card, vdd, temperature):
    """50 Hz CMRR and in-band noise of the model."""
    return "\n".join([
        "Model, one A3 resistor larger",
        "",
        f".include {card}",
        f".temp {temperature}",
        f"vsupply VDD 0 {vdd}",
        "ndut INP INN OUT REF VDD 0 noa_vitals",
        "cout OUT 0 10p",
        "cref REF 0 10p",
        "",
        CMRR_SOURCES,
        CMRR_CONTROL,
        "* Integrate the noise over the band",
        "* Step 0.5 Hz so that the grid ends on 150 Hz, as the noise bench does.",
        "save all",
        "alter @vpositive[acmag] = 1",
        "alter @vcommon[acmag] = 0",
        "noise v(out, ref) vpositive lin 300 0.5 150 1",
        "let noise_uvrms = 1e6 * inoise_total",
        "print noise_uvrms",
        ".endc",
        "",
        ".end",
        "",
    ])


def run_deck(folder, name, text, names):
    """Run one deck in batch mode and read its printed values."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{deck.name}: ngspice exited {result.returncode}")
    for warning in ("Transient op started", "non-existent", "Error", "error:"):
        if warning in result.stdout + result.stderr:
            raise RuntimeError(f"{deck.name}: log holds '{warning}'")
    return read_prints(result.stdout, names)


def characterise(folder, header, netlist, vdd, resistors):
    """Open-loop terms, offset and noise of the op-amp in each role."""
    unit, gain_unit = resistors["a3_unit"], resistors["gain_unit"]
    loads = {
        "first": 1 / (1 / unit + 1 / (R_UNITS * gain_unit)),
        "difference": R2_UNITS * unit,
        "buffer": R2_UNITS * unit,
    }
    results = {}
    for role in ROLES:
        printed = run_deck(folder, role, opamp_deck(role, header, netlist, vdd),
                           ["vos", "vout", "iout", "differential", "magnitude", "common", "impedance"])
        loaded_gain, cm_inverse = open_loop_terms(printed["differential"], printed["common"])
        gain, resistance = thevenin(loaded_gain, printed["impedance"], loads[role])
        frequencies, densities = read_noise(Path(folder) / f"{role}_noise.txt")
        band = (frequencies >= NOISE_BAND_HZ[0]) & (frequencies <= NOISE_BAND_HZ[1])
        white, flicker = fit_noise(frequencies[band], densities[band])
        pole = pole_frequency(loaded_gain, printed["magnitude"], 10e3)
        results[role] = {
            "gain": gain,
            "fp": pole,
            "gbw": loaded_gain * pole,
            "rout": resistance,
            "iout": printed["iout"],
            "vos": printed["vos"],
            "cm_inverse": cm_inverse,
            "vout": printed["vout"],
            "white": white,
            "flicker": flicker,
        }
    return results


def model_parameters(opamps, resistors, vdd):
    """Parameters of the Verilog-A model from the block runs."""
    points = operating_points(vdd)
    first, difference = opamps["first"], opamps["difference"]
    unit = resistors["a3_unit"]
    return {
        "a12_gain": first["gain"], "a12_fp": first["fp"],
        "a1_vos": first["vos"], "a2_vos": first["vos"],
        "a12_cm_inverse": first["cm_inverse"],
        "a12_vcm0": points["first"][0], "a12_vout0": points["first"][1],
        "a12_white": first["white"], "a12_flicker": first["flicker"],
        "a3_gain": difference["gain"], "a3_fp": difference["fp"], "a3_vos": difference["vos"],
        "a3_cm_inverse": difference["cm_inverse"],
        "a3_vcm0": points["difference"][0], "a3_vout0": points["difference"][1],
        "a3_white": difference["white"], "a3_flicker": difference["flicker"],
        "a12_rout": first["rout"], "a12_iout0": first["iout"],
        "a3_rout": difference["rout"], "a3_iout0": difference["iout"],
        "buffer_vos": opamps["buffer"]["vos"],
        "buffer_rout": opamps["buffer"]["rout"] / (1 + opamps["buffer"]["gain"] / 2),
        "r": R_UNITS * resistors["gain_unit"], "rg": RG_UNITS * resistors["gain_unit"],
        "r1p": unit + resistors["extra"], "r1n": unit,
        "r2p": R2_UNITS * unit, "r2n": R2_UNITS * unit,
    }


def bench():
    """Fit the model at this corner and compare it with the transistors."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: signoff's environment is incomplete ({error})")

    # Compile the model
    osdi = folder / "noa_vitals.osdi"
    print(f"model: compiling {MODEL_SOURCE.name}", file=sys.stderr)
    subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], check=True, capture_output=True)

    # Characterise the blocks
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    resistors = run_deck(folder, "resistors", resistor_deck(header), ["a3_unit", "gain_unit", "extra"])
    opamps = characterise(folder, header, netlist, vdd, resistors)

    # Write the parameters
    parameters = model_parameters(opamps, resistors, vdd)
    card = folder / "noa_vitals_model.spice"
    card.write_text(model_card(parameters))

    # Compare the 50 Hz CMRRs
    macro = imbalanced_macro(folder)
    transistors = run_deck(folder, "transistors", transistor_deck(header, netlist, macro),
                           ["differential", "common"])
    model_folder = folder / "behavioural"
    model_folder.mkdir(exist_ok=True)
    (model_folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    model = run_deck(model_folder, "model", model_deck(card, vdd, temperature),
                     ["differential", "common", "noise_uvrms"])
    cmrr_transistors = cmrr_db(transistors["differential"], transistors["common"])
    cmrr_model = cmrr_db(model["differential"], model["common"])

    # Print the figures
    figures = {
        "imbalance_pct": 100 * resistors["extra"] / resistors["a3_unit"],
        "a12_gain_db": 20 * math.log10(opamps["first"]["gain"]),
        "a3_gain_db": 20 * math.log10(opamps["difference"]["gain"]),
        "a12_gbw_mhz": opamps["first"]["gbw"] / 1e6,
        "a12_rout_kohm": opamps["first"]["rout"] / 1e3,
        "a3_rout_kohm": opamps["difference"]["rout"] / 1e3,
        "a12_cm_ppm": 1e6 * opamps["first"]["cm_inverse"],
        "a3_cm_ppm": 1e6 * opamps["difference"]["cm_inverse"],
        "a12_vos_uv": 1e6 * opamps["first"]["vos"],
        "a3_vos_uv": 1e6 * opamps["difference"]["vos"],
        "buffer_vos_uv": 1e6 * opamps["buffer"]["vos"],
        "a12_white_nv": 1e9 * math.sqrt(opamps["first"]["white"]),
        "a12_corner_hz": opamps["first"]["flicker"] / opamps["first"]["white"],
        "model_gain_vv": model["differential"],
        "model_noise_uvrms": model["noise_uvrms"],
        "cmrr_model_db": cmrr_model,
        "cmrr_transistor_db": cmrr_transistors,
        "cmrr_error_db": abs(cmrr_model - cmrr_transistors),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Order the comparison table
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
TABLE_FIGURES = ("a12_cm_ppm", "a3_cm_ppm", "cmrr_model_db", "cmrr_transistor_db", "cmrr_error_db")

# Shape the long record
# Drive 1 mV at 10 Hz under a 50 Hz common mode from 0.2 V to 0.3 V for 10 s.
RECORD_SECONDS = 10.0
RECORD_STEP = 20e-6
SIGNAL_HZ = 10.0
SIGNAL_V = 1e-3
MAINS_HZ = 50.0
MAINS_V = 0.05
SETTLE_SECONDS = 0.5


def table(folder):
    """Print the fitted terms and both CMRRs at every corner of a model run."""
    print("| Corner | A1, A2 common mode (ppm) | A3 common mode (ppm) | Model CMRR (dB) | Transistor CMRR (dB) | Error (dB) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log}: no model run at {corner}")
        values = read_prints(log.read_text(), TABLE_FIGURES)
        cells = " | ".join(f"{values[name]:.2f}" for name in TABLE_FIGURES)
        print(f"| {corner} | {cells} |")


def tone_amplitudes(time, signal, frequencies):
    """Amplitude of each tone in a record, fitted together with an offset.

    The record is resampled onto an even grid first, because ngspice's
    time steps are uneven.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("record needs equal time and signal arrays of at least 16 points")
    if not (numpy.all(numpy.isfinite(signal)) and numpy.all(numpy.diff(time) > 0)):
        raise ValueError("record holds a value that is not finite or a time that does not rise")
    grid = numpy.linspace(time[0], time[-1], time.size)
    even = numpy.interp(grid, time, signal)
    columns = [numpy.ones_like(grid)]
    for frequency in frequencies:
        columns += [numpy.sin(2 * numpy.pi * frequency * grid), numpy.cos(2 * numpy.pi * frequency * grid)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), even, rcond=None)
    return [float(numpy.hypot(solution[1 + 2 * index], solution[2 + 2 * index])) for index in range(len(frequencies))]


def record_deck(card):
    """Long transient of the model under 50 Hz common mode."""
    return "\n".join([
        "Model, long record under 50 Hz common mode",
        "",
        f".include {card}",
        "vsupply VDD 0 1.2",
        "ndut INP INN OUT REF VDD 0 noa_vitals",
        "cout OUT 0 10p",
        "cref REF 0 10p",
        "",
        "* Drive through the electrodes",
        f"vcommon COMMON 0 dc 0.25 sin(0.25 {MAINS_V} {MAINS_HZ})",
        f"vpositive SOURCEP COMMON dc 0 sin(0 {SIGNAL_V / 2} {SIGNAL_HZ})",
        f"vnegative COMMON SOURCEN dc 0 sin(0 {SIGNAL_V / 2} {SIGNAL_HZ})",
        "rpositive SOURCEP INP 10k",
        "rnegative SOURCEN INN 11k",
        "",
        ".control",
        "set num_threads=1",
        "save out ref",
        f"tran {RECORD_STEP} {RECORD_SECONDS} 0 {RECORD_STEP}",
        "wrdata record.txt v(out, ref)",
        ".endc",
        "",
        ".end",
        "",
    ])


def record(corner_folder):
    """Run the long record through the model fitted at typical, 1.2 V."""
    corner_folder = Path(corner_folder).resolve()
    card = corner_folder / "noa_vitals_model.spice"
    osdi = corner_folder / "noa_vitals.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run the model bench first")
    folder = corner_folder / "record"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    run_deck(folder, "record", record_deck(card), [])

    # Read the gain and the residue
    data = numpy.loadtxt(folder / "record.txt", ndmin=2)
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise ValueError(f"{folder / 'record.txt'}: expected at least 16 rows of 2 columns")
    keep = data[:, 0] >= SETTLE_SECONDS
    signal, mains = tone_amplitudes(data[keep, 0], data[keep, 1], [SIGNAL_HZ, MAINS_HZ])
    gain = signal / SIGNAL_V
    residue = mains / gain
    print(f"record: {RECORD_SECONDS:g} s, {SIGNAL_V * 1e3:g} mV at {SIGNAL_HZ:g} Hz, "
          f"common mode {0.25 - MAINS_V:g} V to {0.25 + MAINS_V:g} V at {MAINS_HZ:g} Hz")
    print(f"record: gain {gain:.4f} V/V")
    print(f"record: 50 Hz residue at the input {residue * 1e6:.3f} uV, "
          f"{20 * math.log10(MAINS_V / residue):.2f} dB below the common mode")


def main(arguments):
    if not arguments:
        bench()
    elif arguments[0] == "table" and len(arguments) == 2:
        table(arguments[1])
    elif arguments[0] == "record" and len(arguments) == 2:
        record(arguments[1])
    else:
        sys.exit("usage: python -m noa_design.model [table RUN | record CORNER_RUN]")


if __name__ == "__main__":
    main(sys.argv[1:])
