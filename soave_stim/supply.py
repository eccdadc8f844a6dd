"""Supply current in power-down and while generating"""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spicerun

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("clock", "dac", "integrator", "loop", "array")
LIMITS = "signoff/soave_stim.limits.toml"

# Start of the sequencer deck's averaged clocks
WINDOW_START_US = 6.25


def row_corners(root, name):
    """The corners at which the specification judges a row."""
    with open(root / LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == name]
    if len(rows) != 1 or "corners" not in rows[0]:
        raise SystemExit(f"supply: {LIMITS} has no single row {name} with its corners")
    return rows[0]["corners"]


def wrapper(setting, deck, libraries=()):
    """A run deck that gives a bench deck the kit header and cells that signoff hands to commands."""
    includes = [setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], *libraries, deck]
    return f"* SOAVE-STIM {Path(deck).stem}\n" + "".join(f'.include "{path}"\n' for path in includes) + ".end\n"


def prepare(what):
    """The run's setting, its folder and the project's root, with the root linked for the decks."""
    setting = spicerun.environment()
    folder = Path(setting["SIGNOFF_DIR"])
    root = Path.cwd()
    print(f"supply: {what} at corner {setting['SIGNOFF_CORNER']}")

    # Let the decks find the compiled sequencer
    spicerun.link_root(folder, root)
    return setting, folder, root


def main():
    setting, folder, root = prepare("supply currents")

    # Run the decks side by side, one thread each. The generation decks are
    # long and run only where the active row is judged. The power-down deck
    # and the sequencer's own deck take the sequencer as kit cells, the
    # generation deck takes it in Icarus.
    decks = {"powerdown": wrapper(setting, root / "benches/supply_powerdown.sp", [KIT_CELLS])}
    if setting["SIGNOFF_CORNER"] in row_corners(root, "supply_active"):
        decks["active"] = wrapper(setting, root / "benches/supply_active.sp")
        decks["sequencer"] = wrapper(setting, root / "benches/supply_sequencer.sp", [KIT_CELLS])
    print(f"supply: running {', '.join(decks)}")
    with ThreadPoolExecutor(len(decks)) as pool:
        futures = {name: pool.submit(spicerun.run, name, deck, folder) for name, deck in decks.items()}
        results = {name: future.result() for name, future in futures.items()}

    # Power-down, by block
    down = results["powerdown"]
    for block in BLOCKS:
        print(f"powerdown_{block}_na = {down[f'{block}_na']:.4g}")
    print(f"powerdown_vref_na = {down['vref_na']:.4g}")
    print(f"powerdown_ua = {down['total_ua']:.4g}")

    # Generation, the analog blocks and the sequencer's own current, once the
    # sequencer has loaded CODE from the pins before its averaged clocks
    if "active" in results:
        sequencer = results["sequencer"]
        if not 0 < sequencer["code_loaded_us"] < WINDOW_START_US:
            raise SystemExit(f"supply: the sequencer loaded CODE at {sequencer['code_loaded_us']:.3f} us, "
                             f"not before its averaged clocks at {WINDOW_START_US} us")
        analog = results["active"]["active_ua"]
        print(f"active_analog_ua = {analog:.4g}")
        print(f"active_sequencer_ua = {sequencer['sequencer_ua']:.4g}")
        print(f"active_ua = {analog + sequencer['sequencer_ua']:.4g}")


def walk():
    """The sequencer's current while the array walks in the wake-up park, a design run."""
    setting, folder, root = prepare("sequencer walk")
    deck = wrapper(setting, root / "sim/supply/sequencer_walk.sp", [KIT_CELLS])
    result = spicerun.run("sequencer_walk", deck, folder)
    if abs(result["walked"] - 7) > 0.1:
        raise SystemExit(f"supply: the array walked {result['walked']:.2f} cells in the averaged clocks, expected 7")
    print(f"walk_sequencer_ua = {result['sequencer_ua']:.4g}")


if __name__ == "__main__":
    walk() if sys.argv[1:] == ["walk"] else main()
