"""Figures of the sequencer's OpenROAD flow, read from the flow's reports after routing.

    python3 -m python.flow_report LOGS REPORTS

LOGS and REPORTS are the flow's folders logs/sky130hd/wake_seq/base and
reports/sky130hd/wake_seq/base. The figures come from:

- REPORTS/6_finish_corners.rpt, written in the final report step by flow/corners.tcl after the
  stock 6_finish.rpt: for each corner, the lines "corner NAME setup" and "corner NAME hold",
  each followed by OpenSTA's slack table (a "Group Slack" header, a dashed line, then one
  "GROUP SLACK" row a path group, setup and recovery under setup, hold and removal under
  hold), and the last line "unrouted nets N".
- LOGS/6_report.json, the final step's metrics: finish__timing__setup__ws and
  finish__timing__hold__ws, the worst slacks over all corners, which must equal the worst of
  the corners above.
- REPORTS/5_route_drc.rpt, the detailed router's DRC report after its last iteration: three
  lines a violation ("violation type: ...", "<tab>srcs: ...", "<tab>bbox = ..."), empty when
  clean; and LOGS/5_2_route.json, the routing step's metrics: detailedroute__route__drc_errors
  must equal that count, and detailedroute__antenna__violating__nets is the antenna count after
  the router's last antenna repair.

It prints setup_slack_ns and hold_slack_ns (the worst corner's) and violations (DRC
violations, antenna-violating nets and unrouted nets added together), which signoff reads as
flow.setup_slack_ns, flow.hold_slack_ns and flow.violations. A missing file, a
line it cannot read, a missing corner or metric, or a disagreement between two reports prints
no figure and exits 1.
"""

import argparse
import json
import math
import pathlib
import re
import sys

CHECKS = ("setup", "hold")
TABLE_HEADER = re.compile(r"^Group\s+Slack$")
TABLE_RULE = re.compile(r"^-+$")
SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
UNROUTED = re.compile(r"^unrouted nets (\d+)$")
# Rounding of the slack tables (4 digits) against the metrics' full figures.
AGREEMENT_NS = 1e-4


class ReportError(ValueError):
    """A report that is missing, garbled or at odds with another."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_corners(path):
    """{corner: {"setup": {group: slack}, "hold": {group: slack}}} and the unrouted nets."""
    lines = pathlib.Path(path).read_text().splitlines()
    corners, unrouted = {}, None
    table, state = None, None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if unrouted is not None and line:
            raise ReportError(f"{where}: {raw!r} after the unrouted count")
        section = SECTION.match(line)
        count = UNROUTED.match(line)
        if section:
            corner, check = section.groups()
            groups = corners.setdefault(corner, {})
            if check in groups:
                raise ReportError(f"{where}: a second {check} section for corner {corner}")
            table, state = groups.setdefault(check, {}), "header"
        elif count:
            unrouted = int(count.group(1))
        elif not line:
            if state in ("header", "rule") or (state == "rows" and not table):
                raise ReportError(f"{where}: a slack table ends before its rows")
            state = None
        elif state == "header" and TABLE_HEADER.match(line):
            state = "rule"
        elif state == "rule" and TABLE_RULE.match(line):
            state = "rows"
        elif state == "rows":
            fields = line.split()
            if len(fields) != 2:
                raise ReportError(f"{where}: {raw!r} is not a row of group and slack")
            group, text = fields
            if group in table:
                raise ReportError(f"{where}: group {group} twice in one table")
            table[group] = _number(text, where)
        else:
            raise ReportError(f"{where}: cannot read {raw!r}")

    if unrouted is None:
        raise ReportError(f"{path} has no line 'unrouted nets N'")
    for corner, groups in corners.items():
        for check in CHECKS:
            if not groups.get(check):
                raise ReportError(f"{path}: corner {corner} has no {check} slack")
    return corners, unrouted


def worst(slacks):
    """The corner of the least slack, and that slack."""
    if not slacks:
        raise ReportError("no corner to judge")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def worst_slacks(corners, check, expected):
    """The least slack of each expected corner over its path groups, for setup or hold."""
    missing = [name for name in expected if name not in corners]
    extra = [name for name in corners if name not in expected]
    if missing or extra:
        raise ReportError(f"corners {sorted(corners)} in the report, {list(expected)} expected")
    return {name: min(corners[name][check].values()) for name in expected}


def read_metrics(path, keys):
    """The named metrics of a step's JSON, each a finite number."""
    with open(path) as stream:
        try:
            metrics = json.load(stream)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path} has no metric {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: {key} is {value!r}, not a finite number")
        values[key] = value
    return values


def count_drc(path):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    lines = pathlib.Path(path).read_text().splitlines()
    count, expect = 0, "type"
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        if expect == "type" and raw.startswith("violation type: "):
            count, expect = count + 1, "srcs"
        elif expect == "srcs" and raw.startswith("\tsrcs: "):
            expect = "bbox"
        elif expect == "bbox" and re.match(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$", raw):
            expect = "type"
        else:
            raise ReportError(f"{where}: cannot read {raw!r}")
    if expect != "type":
        raise ReportError(f"{path} ends inside a violation")
    return count


def figures(logs, reports, expected=("slow", "fast")):
    """The three figures and the words that say where each came from."""
    logs, reports = pathlib.Path(logs), pathlib.Path(reports)
    corners, unrouted = read_corners(reports / "6_finish_corners.rpt")
    final = read_metrics(logs / "6_report.json",
                         ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    result, words = {}, []
    for check in CHECKS:
        corner, slack = worst(worst_slacks(corners, check, expected))
        overall = final[f"finish__timing__{check}__ws"]
        if abs(overall - slack) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {slack} at {corner} in the corner report, "
                              f"{overall} in the final metrics")
        result[f"flow.{check}_slack_ns"] = slack
        words.append(f"{check} {slack:.4f} ns at {corner}")

    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                                   "detailedroute__antenna__violating__nets"])
    drc = count_drc(reports / "5_route_drc.rpt")
    if drc != route["detailedroute__route__drc_errors"]:
        raise ReportError(f"{drc} violations in 5_route_drc.rpt, "
                          f"{route['detailedroute__route__drc_errors']} in the routing metrics")
    antennas = int(route["detailedroute__antenna__violating__nets"])
    if antennas < 0 or antennas != route["detailedroute__antenna__violating__nets"]:
        raise ReportError(f"antenna count {route['detailedroute__antenna__violating__nets']!r}")
    result["flow.violations"] = drc + antennas + unrouted
    words.append(f"{drc} DRC, {antennas} antenna nets, {unrouted} unrouted nets")
    return result, words


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", type=pathlib.Path)
    parser.add_argument("reports", type=pathlib.Path)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    options = parser.parse_args(arguments)
    try:
        result, words = figures(options.logs, options.reports, options.corners)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("flow: " + "; ".join(words))
    # signoff names each figure after its bench: these are flow.setup_slack_ns and so on.
    print(f"setup_slack_ns = {result['flow.setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['flow.hold_slack_ns']:.4f}")
    print(f"violations = {result['flow.violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
