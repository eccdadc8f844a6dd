#!/usr/bin/env python3
"""Design bench corners"""

# The sign-off corners come from the locked limits and the crossings from the
# design-run configuration, so that every design bench runs the corners that
# signoff runs. The kit is found through PDK_ROOT, as the kit's .spiceinit does.

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "signoff/soave_stim.limits.toml", ROOT / "sim/design.toml"]
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot"]
KIT_NAME = "ihp-sg13g2"


def kit():
    """Return the kit folder under PDK_ROOT, or stop."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("corners: PDK_ROOT is not set, so the kit cannot be found")
    folder = Path(root) / KIT_NAME
    if not (folder / "libs.tech/ngspice/.spiceinit").is_file():
        sys.exit(f"corners: no {KIT_NAME} kit with an ngspice set-up under {root}")
    return folder


def models():
    """Return the folder of the kit's ngspice model libraries."""
    return kit() / "libs.tech/ngspice/models"


def spiceinit():
    """Return the kit's .spiceinit, which loads the PSP models and sets the source path."""
    return kit() / "libs.tech/ngspice/.spiceinit"


def environment():
    """Return the environment for an ngspice run that reads the kit's .spiceinit."""
    return dict(os.environ, PDK_ROOT=str(kit().parent), PDK=KIT_NAME)


def corners():
    """Return every corner by name, with its process, passives, temperature and supply."""
    table = {}
    for source in SOURCES:
        with open(source, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
        for entry in entries:
            table[entry["name"]] = {
                "process": entry["process"],
                "res": entry.get("res", "typ"),
                "cap": entry.get("cap", "typ"),
                "temp": entry["temp"],
                "vdd": entry["vdd"],
            }
    missing = [name for name in SIGNOFF_CORNERS if name not in table]
    if missing:
        sys.exit(f"corners: {', '.join(missing)} missing from {SOURCES[0].name}")
    return table


def library_text(name, mismatch=False):
    """Return the model, temperature and supply lines of one corner."""
    table = corners()
    if name not in table:
        sys.exit(f"corners: unknown corner '{name}' (known: {', '.join(table)})")
    corner = table[name]
    tail = "_mismatch" if mismatch else ""
    folder = models()
    return "\n".join([
        f"* Corner {name}, written by sim/corners.py",
        f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}{tail}",
        f".lib {folder}/cornerCAP.lib cap_{corner['cap']}{tail}",
        f".lib {folder}/cornerRES.lib res_{corner['res']}{tail}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


# Print one corner's include for the shell runner
if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sim/corners.py CORNER")
    sys.stdout.write(library_text(sys.argv[1]))
