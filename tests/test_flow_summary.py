"""Tests of the flow summary's parsing"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ROOT / "flow" / "summary.py"
CASES = Path(__file__).parent / "cases" / "flow_summary"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_case(tmp_path, overlay=None, remove=None):
    """Run the summary on the base reports with a case laid over them."""
    work = tmp_path / "flow"
    shutil.copytree(CASES / "base", work)
    if overlay:
        shutil.copytree(CASES / overlay, work, dirs_exist_ok=True)
    if remove:
        (work / remove).unlink()
    done = subprocess.run([sys.executable, str(SUMMARY), str(work)], capture_output=True, text=True)
    figures = dict(FIGURE.findall(done.stdout))
    return done, figures


def test_setup_worse_at_the_fast_corner(tmp_path):
    print("flow: setup 1.75 ns slow and 0.62 ns fast, hold 0.31 ns slow and 0.47 ns fast")
    done, figures = run_case(tmp_path, "setup_worse_fast")
    assert done.returncode == 0, done.stderr
    assert figures["setup_slack_slow_ns"] == "1.750"
    assert figures["setup_slack_fast_ns"] == "0.620"
    assert figures["hold_slack_slow_ns"] == "0.310"
    assert figures["hold_slack_fast_ns"] == "0.470"
    assert figures["setup_slack_ns"] == "0.620"
    assert figures["hold_slack_ns"] == "0.310"
    assert figures["violations"] == "0"


def test_setup_worse_at_the_slow_corner(tmp_path):
    print("flow: setup -0.25 ns slow and 1.5 ns fast, hold 0.38 ns slow and 0.09 ns fast, 3 electrical violations")
    done, figures = run_case(tmp_path, "setup_worse_slow")
    assert done.returncode == 0, done.stderr
    assert figures["setup_slack_ns"] == "-0.250"
    assert figures["hold_slack_ns"] == "0.090"
    assert figures["violations"] == "3"


def test_density_rules_are_left_out_and_named(tmp_path):
    print("flow: one AFil.g marker, left out, and two M2.b markers, counted")
    done, figures = run_case(tmp_path, "drc_marker")
    assert done.returncode == 0, done.stderr
    assert figures["violations"] == "2"
    assert "flow: KLayout M2.b, 2 markers" in done.stdout
    left_out = re.search(r"KLayout rules left out: (\d+) density and coverage rules.*\((\d+) markers\): (.*)", done.stdout)
    assert left_out, done.stdout
    assert int(left_out[1]) == len(left_out[3].split(", "))
    assert left_out[2] == "1"
    assert "AFil.g" in left_out[3].split(", ")
    assert "Slt.i_M1" not in left_out[3]


@pytest.mark.parametrize("remove", [
    "checks/fast/figures.txt",
    "checks/slow/figures.txt",
    "checks/layout/figures.txt",
    "checks/drc/6_final_sequencer_full.lyrdb",
    "checks/drc/drc_run_case.log",
    "logs/ihp-sg13g2/sequencer/base/5_2_route.json",
    "reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt",
])
def test_missing_report_fails(tmp_path, remove):
    print(f"flow: without {remove}")
    done, figures = run_case(tmp_path, remove=remove)
    assert done.returncode != 0
    assert figures == {}
    assert "missing" in done.stderr or "expected one" in done.stderr


@pytest.mark.parametrize("case", ["garbled_figures", "empty_layout", "no_clock_nets", "route_mismatch",
                                  "drc_truncated", "drc_deck_missing"])
def test_garbled_report_fails(tmp_path, case):
    print(f"flow: case {case}")
    done, figures = run_case(tmp_path, case)
    assert done.returncode != 0
    assert figures == {}
    assert done.stderr.startswith("flow: ")
