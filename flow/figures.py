#!/usr/bin/env python3
# Sequencer flow figures

import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "khaviq_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def corner_slack(path):
    """Worst slack of each check over the corners, in ns."""
    found = {}
    for line in read(path).splitlines():
        match = re.fullmatch(rf"(\w+) (\w+): worst slack (max|min) ({NUMBER})", line.strip())
        if match:
            corner, check, _, value = match.groups()
            found[corner, check] = float(value)
    if not all(map(math.isfinite, found.values())):
        raise FlowError(f"{path}: slack is not a number")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return {check: min(found[corner, check] for corner in CORNERS) for check in CHECKS}


def route_violations(drc_report, route_metrics):
    """Detailed-routing DRC violations plus antenna-violating nets."""
    listed = sum(1 for line in read(drc_report).splitlines() if line.startswith("violation type"))
    try:
        metrics = json.loads(read(route_metrics))
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{route_metrics}: unreadable routing metrics ({error})") from error
    if drc < 0 or antenna < 0:
        raise FlowError(f"{route_metrics}: the router did not count its violations")
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations but the router counted {drc}")
    return drc + antenna


def nominal_voltage(liberty):
    match = re.search(rf"\bnom_voltage\s*:\s*({NUMBER})\s*;", read(liberty))
    if not match:
        raise FlowError(f"{liberty}: no nom_voltage")
    return float(match.group(1))


def corner_power(path):
    """{corner: (internal, switching, leakage, total) in W, supply in V} from report_power."""
    found = {}
    corner = None
    for line in read(path).splitlines():
        header = re.fullmatch(r"corner (\w+) liberty (\S+)", line.strip())
        if header:
            corner, liberty = header.groups()
            liberty = Path(liberty)
            if not liberty.is_absolute():
                liberty = path.parent / liberty
            found[corner] = {"supply": nominal_voltage(liberty)}
            continue
        fields = line.split()
        if corner and fields[:1] == ["Total"] and "power" not in found[corner]:
            try:
                values = [float(field) for field in fields[1:5]]
            except ValueError as error:
                raise FlowError(f"{path}: unreadable Total line for {corner}") from error
            if len(values) != 4 or not all(map(math.isfinite, values)) or values[3] <= 0.0:
                raise FlowError(f"{path}: unreadable Total line for {corner}")
            found[corner]["power"] = values
    for name in ("typical", "leakage"):
        if "power" not in found.get(name, {}):
            raise FlowError(f"{path}: no power at the {name} corner")
    return found


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    slack = corner_slack(reports / "6_corner_slack.rpt")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    power = corner_power(reports / "7_power.rpt")
    typical, leakage = power["typical"], power["leakage"]
    return {
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "violations": violations,
        "seq_active_ua": typical["power"][3] / typical["supply"] * 1e6,
        "seq_leakage_na": leakage["power"][2] / leakage["supply"] * 1e9,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[1]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
