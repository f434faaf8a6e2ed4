"""Sequencer flow figures"""

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "noa_seq"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
NUMBER = re.compile(r"-?\d+(\.\d+)?")

# Refuse OpenSTA's infinite slack, which stands for no timed path
LARGEST_SLACK_NS = 1e6


class FlowReportError(Exception):
    pass


def folders(work):
    """The flow's report and log folders under its work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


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
    try:
        lines = Path(drc_path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise FlowReportError(f"cannot read {drc_path}: {error.strerror}") from None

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


def corner_slack(path, corner):
    """The worst of setup and hold slack, in ns, from one corner's timing report."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None

    # Read every line as a key and a value
    fields = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if key not in ("corner", "liberty", *SLACKS) or not value or key in fields:
            raise FlowReportError(f"{path}:{number}: unread line {line!r}")
        fields[key] = value.strip()

    # Check the corner and its Liberty
    if fields.get("corner") != corner:
        raise FlowReportError(f"{path}: corner is {fields.get('corner')!r}, not {corner!r}")
    if corner not in fields.get("liberty", ""):
        raise FlowReportError(f"{path}: Liberty {fields.get('liberty')!r} is not the {corner} one")

    # Take the worst slack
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


def figures(work):
    """The flow's three figures, from the reports under its work folder."""
    reports, logs = folders(work)

    # Require the finished flow
    final = read_metrics(logs / "6_report.json")
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if not isinstance(final.get(key), (int, float)):
            raise FlowReportError(f"{logs / '6_report.json'}: {key} is {final.get(key)!r}, so the flow did not finish")
    print(f"flow_report: the flow's own worst over both corners is {final['finish__timing__setup__ws']:.4f} ns setup "
          f"and {final['finish__timing__hold__ws']:.4f} ns hold", flush=True)

    # Read the route and each corner
    result = {"route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")}
    print(f"flow_report: read {reports / '5_route_drc.rpt'}", flush=True)
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(reports / f"6_sta_{corner}.rpt", corner)
        print(f"flow_report: read {reports / f'6_sta_{corner}.rpt'}", flush=True)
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
