"""Sequencer flow figures"""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Whole-chip rules: global densities and coverage over 800 um windows
CHIP_RULE = re.compile(r"global\b.*density|chip area", re.IGNORECASE)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_figures(path, names):
    """Return the named figures of a 'name = number' file."""
    if not path.is_file():
        fail(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if not match:
            fail(f"unparsed line '{line}' in {path}")
        figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return figures


def route_drc(logs, reports):
    """Return the detailed router's last violation count, checked against its report."""
    metrics_path = logs / "5_2_route.json"
    if not metrics_path.is_file():
        fail(f"missing {metrics_path}")
    metrics = json.loads(metrics_path.read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail(f"{metrics_path} has no detailedroute__route__drc_errors")

    # Check the count against the router's report
    report_path = reports / "5_route_drc.rpt"
    if not report_path.is_file():
        fail(f"missing {report_path}")
    listed = sum(line.startswith("violation type:") for line in report_path.read_text().splitlines())
    if listed != count:
        fail(f"the router counts {count} violations and its report lists {listed}")
    return count


def klayout_drc(reports):
    """Return the block's rule violations and the whole-chip ones apart."""
    path = reports / "6_drc.lyrdb"
    if not path.is_file():
        fail(f"missing {path}")
    root = ElementTree.parse(path).getroot()
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in root.iter("category")}
    items = root.find("items")
    if not descriptions or items is None:
        fail(f"{path} has no rules or no item list")
    block = chip = 0
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            fail(f"{path} names an unknown rule '{rule}'")
        if CHIP_RULE.search(descriptions[rule]):
            chip += 1
        else:
            block += 1
            print(f"flow: KLayout {rule}: {descriptions[rule]}")
    return block, chip


def main():
    """Print the parts of the count, then the bench's three figures."""
    work = Path(sys.argv[1])
    design = Path("ihp-sg13g2") / "sequencer" / "base"
    logs = work / "logs" / design
    reports = work / "reports" / design
    checks = work / "checks"

    # Read every part
    slow = read_figures(checks / "slow" / "figures.txt", ["setup_slack_ns", "electrical_violations"])
    fast = read_figures(checks / "fast" / "figures.txt", ["hold_slack_ns", "electrical_violations"])
    layout = read_figures(checks / "layout" / "figures.txt",
                          ["antenna_violations", "placement_violations", "unrouted_nets"])
    routing = route_drc(logs, reports)
    drc, chip_rules = klayout_drc(reports)

    # Print the parts of the count
    parts = [
        ("detailed routing DRC", routing),
        ("KLayout DRC, block rules", drc),
        ("antenna nets", int(layout["antenna_violations"])),
        ("placement check", int(layout["placement_violations"])),
        ("unrouted nets", int(layout["unrouted_nets"])),
        ("slew, capacitance and fanout, slow", int(slow["electrical_violations"])),
        ("slew, capacitance and fanout, fast", int(fast["electrical_violations"])),
    ]
    print()
    print(f"{'violations of the routed sequencer':40} {'count':>5}")
    for name, count in parts:
        print(f"{name:40} {count:5d}")
    print(f"Not counted: {chip_rules} whole-chip density and coverage rules, judged on the chip after its fill")
    print()

    # Print the bench's figures last
    print(f"setup_slack_ns = {slow['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {fast['hold_slack_ns']:.3f}")
    print(f"violations = {sum(count for _, count in parts)}")


if __name__ == "__main__":
    main()
