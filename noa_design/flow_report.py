"""Sequencer flow figures"""

import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "noa_seq"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
COUNT = re.compile(r"\d+")

# Name each electrical check and the heading OpenSTA gives its violators
CHECKS = {"slew_violations": "max slew", "capacitance_violations": "max capacitance",
          "fanout_violations": "max fanout"}

# Name the kit's cells without a logic function
# The kit has no tap cell, because its rows are cut rather than tapped.
PHYSICAL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8",
                  "sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_antennanp")
INSTANCE = re.compile(r"\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(.*")

# Refuse OpenSTA's infinite slack, which stands for no timed path
LARGEST_SLACK_NS = 1e6


class FlowReportError(Exception):
    pass


def folders(work):
    """The flow's report and log folders under its work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def results_folder(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def read_lines(path):
    try:
        return Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    """Read one of the flow's metrics files."""
    try:
        metrics = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def count_metric(metrics, key, path):
    """A count from a metrics table, refused unless it is a whole number of at least 0."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(drc_path, metrics_path):
    """Detailed-route violations from the DRC report, plus nets that break the antenna rule."""
    lines = read_lines(drc_path)

    # Count each violation's first line, and accept only its source and box lines beside it
    count = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("violation type:"):
            count += 1
        elif not (text == "" or text.startswith("srcs:") or text.startswith("bbox =")):
            raise FlowReportError(f"{drc_path}:{number}: unread line {line!r}")

    # Check the report against the router's own count
    metrics = read_metrics(metrics_path)
    errors = count_metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    if errors != count:
        raise FlowReportError(f"{drc_path} lists {count} violations, but {metrics_path} counts {errors}")
    antenna = count_metric(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    return count + antenna


def corner_fields(path, corner):
    """Every line of one corner's timing report as a key and a value, with its corner and Liberty checked."""
    fields = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if key not in ("corner", "liberty", *SLACKS, *CHECKS) or not value or key in fields:
            raise FlowReportError(f"{path}:{number}: unread line {line!r}")
        fields[key] = value.strip()
    if fields.get("corner") != corner:
        raise FlowReportError(f"{path}: corner is {fields.get('corner')!r}, not {corner!r}")
    if corner not in fields.get("liberty", ""):
        raise FlowReportError(f"{path}: Liberty {fields.get('liberty')!r} is not the {corner} one")
    return fields


def corner_slack(path, corner):
    """The worst of setup and hold slack, in ns, from one corner's timing report."""
    fields = corner_fields(path, corner)
    slacks = []
    for key in SLACKS:
        value = fields.get(key)
        if value is None or not NUMBER.fullmatch(value):
            raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise FlowReportError(f"{path}: {key} is {value}, so no path was timed")
        slacks.append(slack)
    return min(slacks)


def listed_violators(path):
    """The violators that report_check_types lists under each check's heading in a paths report."""
    lines = read_lines(path)
    if not any(line.startswith("Startpoint:") for line in lines):
        raise FlowReportError(f"{path}: no timed path, so this is not a paths report")

    # Skip the path reports above the first heading, and read every line below it
    headings = {heading: key for key, heading in CHECKS.items()}
    counts = dict.fromkeys(CHECKS, 0)
    seen = set()
    section = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text in headings:
            section = headings[text]
            if section in seen:
                raise FlowReportError(f"{path}:{number}: second list of {text}")
            seen.add(section)
        elif section is None:
            continue
        elif text.endswith("(VIOLATED)"):
            counts[section] += 1
        elif not (text == "" or text.startswith("Pin ") or set(text) == {"-"}):
            raise FlowReportError(f"{path}:{number}: unread line {line!r}")
    return counts


def corner_violations(path, paths_path, corner):
    """Slew, capacitance and fanout violations at one corner, checked against the listed violators."""
    fields = corner_fields(path, corner)
    listed = listed_violators(paths_path)
    counts = {}
    for key in CHECKS:
        value = fields.get(key)
        if value is None or not COUNT.fullmatch(value):
            raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
        if int(value) != listed[key]:
            raise FlowReportError(f"{path} counts {value} {key}, but {paths_path} lists {listed[key]}")
        counts[key] = int(value)
    return counts


def placed_cells(path):
    """Every component of a DEF file, counted by cell."""
    lines = read_lines(path)
    starts = [number for number, line in enumerate(lines) if re.fullmatch(r"COMPONENTS \d+ ;", line.strip())]
    ends = [number for number, line in enumerate(lines) if line.strip() == "END COMPONENTS"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FlowReportError(f"{path}: no single COMPONENTS section")
    declared = int(lines[starts[0]].split()[1])
    cells = Counter()
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0] == "-":
            if len(words) < 3:
                raise FlowReportError(f"{path}: unread component line {line!r}")
            cells[words[2]] += 1
    if sum(cells.values()) != declared:
        raise FlowReportError(f"{path} declares {declared} components but lists {sum(cells.values())}")
    return cells


def netlist_cells(path):
    """Every instance of a flat Verilog netlist, counted by cell."""
    cells = Counter()
    for line in read_lines(path):
        found = INSTANCE.fullmatch(line)
        if found and found[1] != "module":
            cells[found[1]] += 1
    if not cells:
        raise FlowReportError(f"{path}: no cell instance")
    return cells


def final_cells(def_path, verilog_path):
    """The final netlist's cells, and the cells without a logic function that only the DEF holds."""
    placed = placed_cells(def_path)
    netlist = netlist_cells(verilog_path)

    # Require every placed cell with a function in the netlist, and no other
    for kind in sorted(set(placed) | set(netlist)):
        if kind in PHYSICAL_CELLS:
            if kind in netlist:
                raise FlowReportError(f"{verilog_path} holds {netlist[kind]} {kind}, which has no logic function")
        elif placed[kind] != netlist[kind]:
            raise FlowReportError(f"{def_path} places {placed[kind]} {kind}, but {verilog_path} holds {netlist[kind]}")
    physical = Counter({kind: count for kind, count in placed.items() if kind in PHYSICAL_CELLS})
    return netlist, physical


def figures(work):
    """The flow's figures, from the reports under its work folder."""
    reports, logs = folders(work)
    results = results_folder(work)

    # Require the finished flow
    final = read_metrics(logs / "6_report.json")
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if not isinstance(final.get(key), (int, float)):
            raise FlowReportError(f"{logs / '6_report.json'}: {key} is {final.get(key)!r}, so the flow did not finish")
    print(f"flow_report: the flow's own worst over both corners is {final['finish__timing__setup__ws']:.4f} ns setup "
          f"and {final['finish__timing__hold__ws']:.4f} ns hold", flush=True)
    own = {key: final.get(f"finish__timing__drv__{key}") for key in ("max_slew", "max_cap", "max_fanout")}
    print(f"flow_report: the flow's own violations over both corners are {own['max_slew']!r} slew, "
          f"{own['max_cap']!r} capacitance and {own['max_fanout']!r} fanout", flush=True)

    # Count the final netlist's cells
    netlist, physical = final_cells(results / "6_final.def", results / "6_final.v")
    print(f"flow_report: 6_final.v holds {sum(netlist.values())} cells of {len(netlist)} kinds; 6_final.def adds "
          f"{sum(physical.values())} cells without a logic function "
          f"({', '.join(f'{count} {kind}' for kind, count in sorted(physical.items())) or 'none'})", flush=True)

    # Read the route and each corner
    result = {"route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")}
    print(f"flow_report: read {reports / '5_route_drc.rpt'}", flush=True)
    for corner in CORNERS:
        report = reports / f"6_sta_{corner}.rpt"
        result[f"slack_{corner}_ns"] = corner_slack(report, corner)
        for key, count in corner_violations(report, reports / f"6_sta_{corner}_paths.rpt", corner).items():
            result[f"{key}_{corner}"] = count
        print(f"flow_report: read {report} and its paths report", flush=True)
    return result


def main(argv):
    work = argv[1] if len(argv) > 1 else "build/flow"
    try:
        result = figures(work)
    except FlowReportError as error:
        print(f"flow_report: cannot read the flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    for corner in CORNERS:
        for key in CHECKS:
            print(f"{key}_{corner} = {result[f'{key}_{corner}']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
