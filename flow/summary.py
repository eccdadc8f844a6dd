"""Sequencer flow figures"""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
DRC_REPORT = Path("checks") / "drc" / "6_final_sequencer_full.lyrdb"

# Decks that the kit's run script reports as completed after its main deck
DRC_DECKS = ("Antenna", "Density", "Sg13g2_maximal")

# The kit's density and coverage rules, all of its density deck but the slit
# rules (sections 5.6, 5.9, 5.16 to 5.18, 5.22, 5.25 and 9.1 of its rule
# descriptions). They judge the whole chip, over all of it or over 800 um
# windows, after its fill, so the block's count leaves them out. The slit
# rules Slt.i judge wide metal plates and stay in.
LEFT_OUT_RULES = (
    ["AFil.g", "AFil.g1", "AFil.g2", "AFil.g3", "GFil.g", "M1.j", "M1.k"]
    + [f"M{metal}.{rule}" for rule in "jk" for metal in range(2, 6)]
    + [f"M{metal}Fil.{rule}" for rule in "hk" for metal in range(1, 6)]
    + ["TM1.c", "TM1.d", "TM2.c", "TM2.d", "LBE.i"]
)


class FlowError(Exception):
    """A report that is missing, empty or unreadable."""


def read_figures(path, names):
    """Return the named figures of a 'name = number' file."""
    if not path.is_file():
        raise FlowError(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line '{line}' in {path}")
        figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return figures


def route_drc(logs, reports):
    """Return the detailed router's last violation count, checked against its report."""
    metrics_path = logs / "5_2_route.json"
    if not metrics_path.is_file():
        raise FlowError(f"missing {metrics_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int):
        raise FlowError(f"{metrics_path} has no detailedroute__route__drc_errors")

    # Check the count against the router's report
    report_path = reports / "5_route_drc.rpt"
    if not report_path.is_file():
        raise FlowError(f"missing {report_path}")
    listed = sum(line.startswith("violation type:") for line in report_path.read_text().splitlines())
    if listed != count:
        raise FlowError(f"the router counts {count} violations and its report lists {listed}")
    return count


def drc_decks_ran(folder):
    """Require the kit script's log to show every deck completed."""
    logs = sorted(folder.glob("drc_run_*.log"))
    if len(logs) != 1:
        raise FlowError(f"expected one drc_run_*.log in {folder}, found {len(logs)}")
    text = logs[0].read_text()
    if "Running IHP-SG13G2 main checks" not in text:
        raise FlowError(f"{logs[0]} shows no run of the main deck")
    for deck in DRC_DECKS:
        if f"Completed running {deck} checks." not in text:
            raise FlowError(f"{logs[0]} shows no completed run of the {deck.lower()} deck")
    for line in text.splitlines():
        if "exception" in line or "Skipping" in line:
            raise FlowError(f"{logs[0]}: {line.strip()}")


def klayout_drc(path):
    """Return the counted markers by rule, and the markers of the left-out rules."""
    if not path.is_file():
        raise FlowError(f"missing {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a readable report: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError(f"{path} has no rule list or no item list")
    descriptions = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip("'")
        if not name:
            raise FlowError(f"{path} lists a rule without a name")
        descriptions[name] = category.findtext("description") or ""
    if not descriptions:
        raise FlowError(f"{path} lists no rules")

    # Sort each marker to its rule
    counted = {}
    left_out = 0
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"{path} names an unknown rule '{rule}'")
        if rule in LEFT_OUT_RULES:
            left_out += 1
        else:
            counted[rule] = counted.get(rule, 0) + 1
    return counted, descriptions, left_out


def read_work(work):
    """Read every report of a flow run, or raise FlowError."""
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    checks = work / "checks"
    corners = {corner: read_figures(checks / corner / "figures.txt",
                                    ["setup_slack_ns", "hold_slack_ns", "electrical_violations"])
               for corner in CORNERS}
    layout = read_figures(checks / "layout" / "figures.txt",
                          ["antenna_violations", "placement_violations", "unrouted_nets",
                           "checked_nets", "clock_nets"])
    if layout["checked_nets"] < 1 or layout["clock_nets"] < 1:
        raise FlowError("the routed check saw no nets or no clock nets")
    routing = route_drc(logs, reports)
    drc_decks_ran(work / DRC_REPORT.parent)
    drc, descriptions, left_out_markers = klayout_drc(work / DRC_REPORT)
    return corners, layout, routing, drc, descriptions, left_out_markers


def main():
    """Print the parts of the count, then the bench's figures."""
    if len(sys.argv) != 2:
        sys.exit("usage: summary.py FLOW_WORK_DIRECTORY")
    work = Path(sys.argv[1])

    # Read every part before printing any figure
    try:
        corners, layout, routing, drc, descriptions, left_out_markers = read_work(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    # Print the rules that break, then the parts of the count
    for rule, count in sorted(drc.items()):
        print(f"flow: KLayout {rule}, {count} markers: {descriptions[rule]}")
    parts = [
        ("detailed routing DRC", routing),
        (f"KLayout DRC, {sum(rule not in LEFT_OUT_RULES for rule in descriptions)} rules", sum(drc.values())),
        ("antenna nets", int(layout["antenna_violations"])),
        ("placement check", int(layout["placement_violations"])),
        (f"unrouted nets of {int(layout['checked_nets'])}", int(layout["unrouted_nets"])),
    ]
    parts += [(f"slew, capacitance and fanout, {corner}", int(corners[corner]["electrical_violations"]))
              for corner in CORNERS]
    print()
    print(f"{'violations of the routed sequencer':40} {'count':>5}")
    for name, count in parts:
        print(f"{name:40} {count:5d}")
    print(f"KLayout rules left out: {len(LEFT_OUT_RULES)} density and coverage rules of the kit deck, "
          f"judged on the whole chip after its fill ({left_out_markers} markers): {', '.join(LEFT_OUT_RULES)}")
    print()

    # Print each corner's slacks, then the worst of each and the count
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.3f}")
    print(f"setup_slack_ns = {min(corners[corner]['setup_slack_ns'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(corners[corner]['hold_slack_ns'] for corner in CORNERS):.3f}")
    print(f"violations = {sum(count for _, count in parts)}")


if __name__ == "__main__":
    main()
