"""Macro area estimate"""

import json
import re
import sys
from pathlib import Path

# Read the hand-written levels and the leaf netlists
LEVELS = ("spice/noa_vitals.spice", "spice/noa_ref.spice")
LEAVES = "build/xschem/*.spice"
TOP = "noa_vitals"
CORE = "noa_diffamp"
MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
PASSIVES = ("rppd", "cap_cmim")


def read_size(text, power=1):
    """A SPICE length such as 45u or 68e-6 in um, or with power 2 an area such as 2.4p or 2.4e-12 in um2.

    Scale a bare number as metres to that power, so that a bare area is not read as a length.
    """
    match = re.fullmatch(r"([-+0-9.eE]+)([up]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    value = float(match.group(1))
    return {"u": value, "p": value, "": value * 1e6 ** power if abs(value) < 1 else value}[match.group(2)]


def read_subcircuits(texts):
    """Map each subcircuit to its device and instance lines, from several netlist texts."""
    subcircuits = {}
    for text in texts:
        found = {}
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                found[current].append(words)

        # Accept a leaf that xschem writes again into its parent's netlist
        for name, lines in found.items():
            if name in subcircuits and subcircuits[name] != lines:
                raise ValueError(f"subcircuit {name} defined twice, differently")
            subcircuits[name] = lines
    return subcircuits


def device_area(words):
    """Drawn area of one kit device: gate and diffusions, resistor body or capacitor plate."""
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    model = next(word for word in reversed(words) if "=" not in word)
    if model in MOS:
        width, length = read_size(parameters["w"]), read_size(parameters["l"])
        return width * length + read_size(parameters["as"], 2) + read_size(parameters["ad"], 2)
    if model in PASSIVES:
        return read_size(parameters["w"]) * read_size(parameters["l"])
    raise ValueError(f"no area for model {model}")


def block_area(subcircuits, name):
    """Device area of a block with every level below it."""
    if name not in subcircuits:
        raise ValueError(f"subcircuit {name} is missing")
    total = 0.0
    for words in subcircuits[name]:
        model = next(word for word in reversed(words) if "=" not in word)
        if model in subcircuits:
            total += block_area(subcircuits, model)
        elif model in MOS or model in PASSIVES:
            total += device_area(words)
        else:
            raise ValueError(f"{name}: {words[0]} has an unknown model {model}")
    return total


def estimate(root, core_area):
    """Device areas of the core and the macro, and the macro at the core's fill."""
    root = Path(root)
    paths = [root / level for level in LEVELS] + sorted(root.glob(LEAVES))
    subcircuits = read_subcircuits(path.read_text() for path in paths)
    core = block_area(subcircuits, CORE)
    macro = block_area(subcircuits, TOP)
    fill = core / core_area
    return core, macro, fill, macro / fill


def drawn_core_area(report):
    """The drawn core's area from signoff's report of its configuration."""
    figures = json.loads(Path(report).read_text()).get("figures", {})
    name = f"{CORE}.area_um2"
    if name not in figures:
        raise ValueError(f"{report}: no figure {name}")
    return float(figures[name])


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python -m noa_design.area build/signoff/noa_diffamp/report.json")
    print(f"area: reading {arguments[0]} and the macro's netlists")
    core_area = drawn_core_area(arguments[0])
    core, macro, fill, whole = estimate(".", core_area)
    print(f"area: core devices {core:,.0f} um2 in {core_area:,.0f} um2 drawn, fill {100 * fill:.1f} %")
    print(f"area: macro devices {macro:,.0f} um2, at the core's fill {whole:,.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
