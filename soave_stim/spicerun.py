"""ngspice runs of the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|Timestep too small|simulation\(s\) aborted|Unable to open")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    """The bench's folder, header and cell netlist that signoff hands to a command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{', '.join(missing)} not set: run this as a signoff command bench")
    return {name: os.environ[name] for name in names}


def run(name, body, folder):
    """Write and run one deck, and return the values that it printed."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(body)
    print(f"ngspice: running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode or errors:
        sys.exit(f"ngspice failed on {deck.name} (exit {done.returncode}); see {log}")
    return values(done.stdout)


def values(text):
    """Every value that a run printed as name = number, by its name in lower case."""
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}


def link_root(folder, root):
    """Link the project's root into a run folder as $root.

    spice/soave_stim.spice names the compiled sequencer as
    $ROOT/build/rtl/sequencer.vvp, which signoff substitutes in the decks
    that it runs itself. ngspice reads the path literally and in lower case,
    relative to the run folder, so a command's decks find it through this link.
    """
    link = Path(folder) / "$root"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(root).resolve())


def printed(path, name):
    """The one value that a run or script printed as name = value in its log."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path} is missing")
    found = [value for key, value in VALUE.findall(path.read_text()) if key == name]
    if len(found) != 1:
        sys.exit(f"{path} holds {len(found)} values of {name}, expected one")
    return float(found[0])
