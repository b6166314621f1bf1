"""Figures of rudbias_dec's stock-flow run, read from the flow's own reports and logs.

    python3 flow/report.py WORK       (WORK: the folder that flow/run.sh was given, e.g. build/flow)

Printed as "name = number":
  setup_slack_ns       worst setup slack after the finish step (extracted parasitics, slow and fast
                       corners, 5 % derate): the least of the slack lines of the section "finish
                       report_checks -path_delay max" and the figure of "finish report_worst_slack"
                       in 6_finish.rpt;
  hold_slack_ns        worst hold slack: the least slack line of "finish report_checks -path_delay min";
  route_violations     detailed routing's violations (the last DRT-0199 count of 5_2_route.log, or the
                       entries of 5_route_drc.rpt if more) plus the nets that the last check_antennas
                       of 5_2_route.log found in violation;
  route_drc_violations, antenna_net_violations, antenna_pin_violations: the parts.
A report, log or section that is missing, or one without the line that it must hold, is an error: the
script then prints no figure and exits non-zero.
"""

import os
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "rudbias_dec"
VARIANT = "base"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")
WORST_MAX = re.compile(r"^\s*worst slack max\s+(-?\d+(?:\.\d+)?)\s*$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\.?")
ANT_NETS = re.compile(r"\[INFO ANT-0002\]\s+Found\s+(\d+)\s+net violations")
ANT_PINS = re.compile(r"\[INFO ANT-0001\]\s+Found\s+(\d+)\s+pin violations")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.I)


class ReportError(Exception):
    """A report, log or section that is missing or lacks what it must hold."""


def paths(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    return {"finish": os.path.join(reports, "6_finish.rpt"),
            "drc": os.path.join(reports, "5_route_drc.rpt"),
            "route_log": os.path.join(logs, "5_2_route.log")}


def sections(text):
    """{title: [lines]} of an OpenROAD flow report: a row of '=', the title, a row of '-', the body."""
    lines = text.splitlines()
    found = {}
    i = 0
    while i < len(lines):
        if re.fullmatch(r"=+", lines[i].strip()) and i + 2 < len(lines) and \
                re.fullmatch(r"-+", lines[i + 2].strip()):
            title = lines[i + 1].strip()
            body = []
            j = i + 3
            while j < len(lines) and not re.fullmatch(r"=+", lines[j].strip()):
                body.append(lines[j])
                j += 1
            if title in found:
                raise ReportError(f"section {title!r} given twice")
            found[title] = body
            i = j
        else:
            i += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section {title!r}")
    return found[title]


def slacks(body, title):
    """Every path slack of a report_checks section; a slack whose sign disagrees with its word fails."""
    values = []
    for line in body:
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            if (match.group(2) == "VIOLATED") != (value < 0):
                raise ReportError(f"{title}: slack {value} marked {match.group(2)}")
            values.append(value)
    if not values:
        raise ReportError(f"{title}: no slack line (no path timed?)")
    return values


def timing(text):
    """(setup slack, hold slack) in ns from 6_finish.rpt's text."""
    found = sections(text)
    setup = slacks(section(found, "finish report_checks -path_delay max"),
                   "finish report_checks -path_delay max")
    worst = [float(m.group(1)) for m in map(WORST_MAX.match, section(found, "finish report_worst_slack")) if m]
    if len(worst) != 1:
        raise ReportError("finish report_worst_slack: no single 'worst slack max' line")
    hold = slacks(section(found, "finish report_checks -path_delay min"),
                  "finish report_checks -path_delay min")
    return min(setup + worst), min(hold)


def routing(log_text, drc_text):
    """(routing DRC violations, antenna nets, antenna pins) from 5_2_route.log and 5_route_drc.rpt."""
    counts = [(m.start(), int(m.group(1))) for m in DRT_COUNT.finditer(log_text)]
    if not counts:
        raise ReportError("5_2_route.log: no DRT-0199 violation count (did detailed routing run?)")
    last_at, drc = counts[-1]
    tail = log_text[last_at:]
    nets = [int(m.group(1)) for m in ANT_NETS.finditer(tail)]
    pins = [int(m.group(1)) for m in ANT_PINS.finditer(tail)]
    if not nets or not pins:
        raise ReportError("5_2_route.log: no antenna check after detailed routing")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    return max(drc, entries), nets[-1], pins[-1]


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK", file=sys.stderr)
        return 2
    try:
        files = paths(argv[1])
        setup, hold = timing(read(files["finish"]))
        drc, ant_nets, ant_pins = routing(read(files["route_log"]), read(files["drc"]))
    except (OSError, ValueError, ReportError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + ant_nets}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_net_violations = {ant_nets}")
    print(f"antenna_pin_violations = {ant_pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
