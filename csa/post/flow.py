import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

from csa.measure import MeasurementError
from csa.post import report

# the flow's CORNERS
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# flow/corner_slack.tcl writes four decimals, the metrics six
AGREEMENT_NS = 1e-3

DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")


def read_metrics(path):
    try:
        with open(path) as file:
            metrics = json.load(file)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path}: the metrics are not a JSON object")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise MeasurementError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, a finite number is expected")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, a count is expected")
    return int(value)


def corner_slacks(path):
    """{(corner, check): slack in ns} from lines 'CORNER CHECK SLACK', every corner and check once."""
    slacks = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
                raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not 'CORNER CHECK SLACK'")
            try:
                slack = float(fields[2])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: slack '{fields[2]}' is not a number") from None
            if not math.isfinite(slack):
                raise MeasurementError(f"{path}:{number}: slack is {fields[2]}")
            key = (fields[0], fields[1])
            if key in slacks:
                raise MeasurementError(f"{path}:{number}: {fields[1]} at the {fields[0]} corner is given twice")
            slacks[key] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check, flow_worst, path):
    """Worst slack of a check over the corners, which must agree with the flow's own worst."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    worst = slacks[(corner, check)]
    if abs(worst - flow_worst) > AGREEMENT_NS:
        raise MeasurementError(f"{path}: worst {check} slack {worst} ns at {corner} differs from the flow's {flow_worst} ns")
    return worst


def drc_items(path):
    """Violations in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError(f"{path}: not a KLayout report database with an item list")
    return len(items.findall("item"))


def flow_figures(logs, reports):
    final_path = os.path.join(logs, "6_report.json")
    route_path = os.path.join(logs, "5_2_route.json")
    slack_path = os.path.join(reports, "6_corner_slack.rpt")
    drc_path = os.path.join(reports, "6_drc.lyrdb")

    final = read_metrics(final_path)
    route = read_metrics(route_path)
    slacks = corner_slacks(slack_path)

    setup = worst_slack(slacks, "setup", metric(final, "finish__timing__setup__ws", final_path), slack_path)
    hold = worst_slack(slacks, "hold", metric(final, "finish__timing__hold__ws", final_path), slack_path)

    route_errors = count(route, "detailedroute__route__drc_errors", route_path)
    antenna_nets = count(route, "detailedroute__antenna__violating__nets", route_path)
    klayout_errors = drc_items(drc_path)
    drv = sum(count(final, key, final_path) for key in DRV_KEYS)
    violations = route_errors + antenna_nets + klayout_errors + drv

    return [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("violations", violations),
            ("route_drc_errors", route_errors), ("antenna_nets", antenna_nets), ("klayout_drc_errors", klayout_errors),
            ("drv", drv)]


def main(arguments):
    if len(arguments) != 2:
        print("flow: takes the flow's logs folder and its reports folder", file=sys.stderr)
        return 2
    try:
        lines = report.format_figures(flow_figures(*arguments))
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
