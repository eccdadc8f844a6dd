"""Tests of the macro's xschem symbol and testbench"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "cells" / "soave_stim.sym"
TESTBENCH = ROOT / "cells" / "soave_stim_tb.sch"
TOP = ROOT / "spice" / "soave_stim.spice"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def subcircuit_ports():
    match = re.search(r"^\.subckt soave_stim (.*)$", TOP.read_text(), re.M | re.I)
    assert match, f"{TOP} has no .subckt soave_stim"
    return match[1].split()


def symbol_pins():
    return re.findall(r"^B 5 [^{]*\{name=(\S+) dir=", SYMBOL.read_text(), re.M)


def test_symbol_pins_follow_the_subcircuit():
    ports = subcircuit_ports()
    print(f"macro: {len(ports)} ports of soave_stim against the symbol's pins")
    assert symbol_pins() == ports


def test_testbench_netlists_with_every_pin(tmp_path):
    print("macro: netlisting the testbench with xschem")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(ROOT / "cells"))
    command = ["xschem", "--rcfile", str(XSCHEMRC), "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "-o", str(tmp_path), "-N", "soave_stim_tb.spice", str(TESTBENCH)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment)
    netlist = tmp_path / "soave_stim_tb.spice"
    assert done.returncode == 0 and netlist.exists(), done.stderr
    text = netlist.read_text()
    assert "IS MISSING" not in text

    # Check that each pin lands on the net of its own name
    instance = re.search(r"^x1 (.*) soave_stim$", text, re.M)
    assert instance, "no instance x1 of soave_stim in the netlist"
    expected = ["GND" if port == "VSS" else port for port in subcircuit_ports()]
    assert instance[1].split() == expected

    # Check that the macro's definition reads the project's own netlists
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    print(f"macro: {len(includes)} includes")
    assert str(TOP) in includes
    for path in includes:
        assert Path(path).is_file(), f"{path} is missing; run make all first"
