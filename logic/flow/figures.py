"""Sequencer flow figures"""

import json
import os
import re
import sys

DESIGN = "kiskadee_screen"
AGREEMENT_NS = 0.006


class FlowError(Exception):
    """A report or a figure the flow should have written is missing or unreadable."""


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as report:
        return report.read()


def section(text, title):
    """Body of one '==== / title / ----' section of an OpenROAD final report."""
    match = re.search(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"no section '{title}'")
    return match.group(1)


def drc_count(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def antenna_count(log):
    """Nets with antenna violations, from the last antenna check in the routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


def rule_counts(finish):
    """Slew, capacitance and fanout violations from the final report."""
    counts = {}
    for name, title in (("slew", "max_slew_violation_count"), ("capacitance", "max_cap_violation_count"),
                        ("fanout", "max_fanout_violation_count")):
        body = section(finish, f"finish {title}")
        match = re.search(r"violation count (\d+)", body)
        if not match:
            raise FlowError(f"no count in section '{title}'")
        counts[name] = int(match.group(1))
    return counts


def path_slacks(body):
    """Slack of each path printed in a report_checks section."""
    return [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", body, re.MULTILINE)]


def slacks(finish):
    """Worst setup and hold slack over every corner in the final session, in ns."""
    setup_body = section(finish, "finish report_worst_slack")
    match = re.search(r"^worst slack max (-?\d+\.\d+)", setup_body, re.MULTILINE)
    if not match:
        raise FlowError("no worst setup slack in the final report")
    setup = float(match.group(1))
    hold_paths = path_slacks(section(finish, "finish report_checks -path_delay min"))
    if not hold_paths:
        raise FlowError("no hold path in the final report")
    return setup, min(hold_paths)


def corners(finish):
    """Corners named by the final report's worst paths."""
    return set(re.findall(r"^Corner: (\w+)", finish, re.MULTILINE))


def figures(work):
    """Figures of one flow run under its work folder."""
    reports = os.path.join(work, "reports", "sky130hd", DESIGN, "base")
    logs = os.path.join(work, "logs", "sky130hd", DESIGN, "base")
    finish = read(os.path.join(reports, "6_finish.rpt"))
    drc = drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
    antennas = antenna_count(read(os.path.join(logs, "5_2_route.log")))
    rules = rule_counts(finish)
    setup, hold = slacks(finish)
    named = corners(finish)
    if not {"slow", "fast"} <= named:
        raise FlowError(f"final report names corners {sorted(named)}, not slow and fast")

    # take the metrics file's finer slacks, which must round to the report's
    try:
        metrics = json.loads(read(os.path.join(logs, "6_report.json")))
        metric_setup = float(metrics["finish__timing__setup__ws"])
        metric_hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error}")
    if abs(metric_setup - setup) > AGREEMENT_NS or abs(metric_hold - hold) > AGREEMENT_NS:
        raise FlowError(f"report slacks {setup} and {hold} ns disagree with metrics {metric_setup} and {metric_hold} ns")

    return {"drc": drc, "antennas": antennas, **rules, "setup": metric_setup, "hold": metric_hold}


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    print(f"flow figures: reading {arguments[0]}")
    try:
        found = figures(arguments[0])
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"flow figures: routing DRC {found['drc']}, antenna nets {found['antennas']}, slew {found['slew']}, "
          f"capacitance {found['capacitance']}, fanout {found['fanout']}")
    print(f"violations = {found['drc'] + found['antennas'] + found['slew'] + found['capacitance'] + found['fanout']}")
    print(f"setup_slack_ns = {found['setup']:.4f}")
    print(f"hold_slack_ns = {found['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
