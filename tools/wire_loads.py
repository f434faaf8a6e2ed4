"""Estimated wire loads"""

import re
import sys
from pathlib import Path

# Estimate
# Take 0.1 fF per um of Metal1 or Metal2 over field, fringe included, and a
# route of 10 um for each device terminal on a net plus a bus as long as the
# widest device that the net reaches along its fingers.
FARAD_PER_UM = 0.1e-15
ROUTE_PER_TERMINAL_UM = 10.0
SUPPLIES = {"VDD", "VSS"}
TITLE = "Estimated wire loads, typed by tools/wire_loads.py"
ORIGIN_X = 3000
ORIGIN_Y = -700
PITCH = 150
ROW = 10


def parse_size(text):
    """Read a SPICE size such as 45u or 68e-6 in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def top_devices(netlist_text, cell):
    """List (nodes, width_um) for each device of the cell's own subcircuit."""
    devices = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == cell:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            return devices
        if words[0].startswith("*") or words[0].upper().startswith("CW"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith("sg13_lv_"):
            nodes = nodes[:3]
        elif model == "rppd":
            nodes = nodes[:2]
        width = parse_size(sizes["w"]) if "w" in sizes else 0.0
        devices.append((nodes, width))
    raise ValueError(f"no subcircuit {cell} in the netlist")


def net_loads(devices):
    """Give each signal net its estimated capacitance in farads."""
    terminals = {}
    widest = {}
    for nodes, width in devices:
        for node in nodes:
            if node in SUPPLIES:
                continue
            terminals[node] = terminals.get(node, 0) + 1
            widest[node] = max(widest.get(node, 0.0), width)
    return {
        net: FARAD_PER_UM * (ROUTE_PER_TERMINAL_UM * count + widest[net])
        for net, count in terminals.items()
    }


def block_origin(schematic_text):
    """Keep the block where an earlier run's title stands, else at the default corner."""
    for line in schematic_text.splitlines():
        if line.startswith("T {" + TITLE + "}"):
            words = line.split("}", 1)[1].split()
            return round(float(words[0])), round(float(words[1])) + 100
    return ORIGIN_X, ORIGIN_Y


def schematic_lines(loads, origin=(ORIGIN_X, ORIGIN_Y)):
    """Type one capacitor a net, marked so that LVS leaves it out."""
    origin_x, origin_y = origin
    lines = [f"T {{{TITLE}}} {origin_x} {origin_y - 100} 0 0 0.3 0.3 {{}}"]
    for index, (net, farads) in enumerate(sorted(loads.items()), start=1):
        x = origin_x + PITCH * ((index - 1) % ROW)
        y = origin_y + 2 * PITCH * ((index - 1) // ROW)
        femto = round(farads * 1e15, 1)
        lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=CW{index} value={femto}f lvs_ignore=open}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 0 {{name=lw{index}a lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 0 {{name=lw{index}b lab=VSS}}")
    return lines


def strip_loads(schematic_text):
    """Drop the wire loads that an earlier run typed."""
    kept = []
    for line in schematic_text.splitlines():
        if TITLE in line or re.search(r"\{name=(CW|lw)\d+", line):
            continue
        kept.append(line)
    return kept


def main(arguments):
    if len(arguments) < 2:
        print("usage: wire_loads.py NETLIST_DIR SCHEMATIC ...", file=sys.stderr)
        return 2
    netlist_dir = Path(arguments[0])
    for schematic in map(Path, arguments[1:]):
        cell = schematic.stem
        netlist = netlist_dir / f"{cell}.spice"
        print(f"wire_loads: {cell} from {netlist}")
        loads = net_loads(top_devices(netlist.read_text(), cell))
        text = schematic.read_text()
        lines = strip_loads(text) + schematic_lines(loads, block_origin(text))
        schematic.write_text("\n".join(lines) + "\n")
        total = sum(loads.values()) * 1e15
        print(f"wire_loads: {cell} has {len(loads)} nets, {total:.0f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
