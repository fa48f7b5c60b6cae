"""BEARD controller flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(metrics_text, drc_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FigureError(f"route metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"route metrics give {key} = {value!r}, not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != value:
        raise FigureError(f"route metrics give {value} violations and the DRC report lists {listed}")
    return value


def one_number(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"expected one {what} line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} is {found[0]}, so no path is constrained")
    return value


def slacks(report_text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    if "== end check_setup" not in report_text:
        raise FigureError("the timing report ends before its constraint check")
    check = report_text.split("== check_setup", 1)[1].split("== end check_setup", 1)[0]
    if check.strip():
        raise FigureError("the constraint check is not clean: " + " ".join(check.split())[:300])
    setup = one_number(report_text, r"^worst slack max (\S+)$", "worst slack max")
    hold = one_number(report_text, r"^worst slack min (\S+)$", "worst slack min")
    return setup, hold


def size(report_text):
    cells = one_number(report_text, r"^cells = (\S+)$", "cells")
    area = one_number(report_text, r"^core_area_um2 = (\S+)$", "core area")
    if cells <= 0 or area <= 0:
        raise FigureError(f"the block is empty ({cells:g} cells, {area:g} um2 core)")
    return int(cells), area


KINDS = ("slew", "capacitance", "fanout")
FINAL_LABELS = {"slew": ("max_slew_violation_count", "max slew violation count"),
                "capacitance": ("max_cap_violation_count", "max cap violation count"),
                "fanout": ("max_fanout_violation_count", "max fanout violation count")}


def one_count(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"expected one {what} line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise FigureError(f"{what} is not a count: {found[0]!r}")
    return int(found[0])


def electrical_violations(report_text):
    """Slew, capacitance and fanout violations counted by OpenSTA in one corner's timing report."""
    if "== end electrical" not in report_text or "== electrical" not in report_text:
        raise FigureError("the timing report lacks its slew, capacitance and fanout check")
    check = report_text.split("== electrical", 1)[1].split("== end electrical", 1)[0]
    counts = {kind: one_count(check, rf"^max_{kind}_violations = (.*)$", f"max_{kind}_violations")
              for kind in KINDS}
    listed = len(re.findall(r"\(VIOLATED\)\s*$", check, flags=re.MULTILINE))
    if (listed > 0) != (sum(counts.values()) > 0):
        raise FigureError(f"the violator list has {listed} entries but the counts are {counts}")
    return counts


def final_violations(report_text):
    """Slew, capacitance and fanout violations in the flow's final report at its own corners."""
    counts = {}
    for kind, (section, label) in FINAL_LABELS.items():
        if not re.search(rf"^finish {section}$", report_text, flags=re.MULTILINE):
            raise FigureError(f"the final report lacks its {section} section")
        counts[kind] = one_count(report_text, rf"^{label} (.*)$", label)
    return counts


def worst_electrical(counts_by_report):
    """Largest total of slew, capacitance and fanout violations over the reports."""
    if not counts_by_report:
        raise FigureError("no report gave slew, capacitance and fanout counts")
    return max(sum(counts.values()) for counts in counts_by_report.values())


def figures(metrics_text, drc_text, slow_text, fast_text):
    lines = [f"route_violations = {route_violations(metrics_text, drc_text)}"]
    for corner, text in (("slow", slow_text), ("fast", fast_text)):
        setup, hold = slacks(text)
        lines.append(f"setup_slack_{corner}_ns = {setup:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {hold:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--metrics", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--drc", required=True, help="DRC report of detailed routing")
    parser.add_argument("--final", required=True, help="the flow's final report")
    parser.add_argument("--slow", required=True, help="timing report at the slow Liberty")
    parser.add_argument("--fast", required=True, help="timing report at the fast Liberty")
    args = parser.parse_args(argv)
    try:
        slow_text, fast_text = read_text(args.slow), read_text(args.fast)
        lines = figures(read_text(args.metrics), read_text(args.drc), slow_text, fast_text)
        cells, area = size(slow_text)
        electrical = {"final": final_violations(read_text(args.final)),
                      "slow": electrical_violations(slow_text), "fast": electrical_violations(fast_text)}
        worst = worst_electrical(electrical)
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures, and fail a block that breaks a slew, capacitance or fanout limit
    print(f"flow: {cells} cells in a core of {area:.0f} um2")
    for name, counts in electrical.items():
        print(f"flow: {name} report, " + ", ".join(f"{counts[kind]} {kind}" for kind in KINDS) + " violations")
    print("\n".join(lines))
    print(f"electrical_violations = {worst}")
    if worst > 0:
        print(f"flow: the routed block breaks {worst} slew, capacitance or fanout limits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
