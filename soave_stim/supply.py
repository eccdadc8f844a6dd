"""Supply current in power-down and while generating"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spicerun

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("clock", "dac", "integrator", "loop", "array")


def wrapper(setting, deck, libraries=()):
    """A run deck that gives a bench deck the kit header and cells that signoff hands to commands."""
    includes = [setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], *libraries, deck]
    return f"* SOAVE-STIM {Path(deck).stem}\n" + "".join(f'.include "{path}"\n' for path in includes) + ".end\n"


def main():
    setting = spicerun.environment()
    folder = Path(setting["SIGNOFF_DIR"])
    root = Path.cwd()
    print(f"supply: corner {setting['SIGNOFF_CORNER']}")

    # Let the decks find the compiled sequencer
    spicerun.link_root(folder, root)

    # Run the three decks side by side, one thread each. The power-down deck
    # and the sequencer's own deck take the sequencer as kit cells, the
    # generation deck takes it in Icarus.
    decks = {
        "powerdown": wrapper(setting, root / "benches/supply_powerdown.sp", [KIT_CELLS]),
        "active": wrapper(setting, root / "benches/supply_active.sp"),
        "sequencer": wrapper(setting, root / "benches/supply_sequencer.sp", [KIT_CELLS]),
    }
    with ThreadPoolExecutor(len(decks)) as pool:
        futures = {name: pool.submit(spicerun.run, name, deck, folder) for name, deck in decks.items()}
        results = {name: future.result() for name, future in futures.items()}

    # Power-down, by block
    down = results["powerdown"]
    for block in BLOCKS:
        print(f"powerdown_{block}_na = {down[f'{block}_na']:.4g}")
    print(f"powerdown_vref_na = {down['vref_na']:.4g}")
    print(f"powerdown_ua = {down['total_ua']:.4g}")

    # Check that the array walked through the sequencer's averaged clocks
    sequencer = results["sequencer"]
    if abs(sequencer["walked"] - 7) > 0.1:
        raise SystemExit(f"supply: the array walked {sequencer['walked']:.2f} cells in the sequencer's window, expected 7")

    # Generation, the analog blocks and the sequencer's own current
    analog = results["active"]["active_ua"]
    print(f"active_analog_ua = {analog:.4g}")
    print(f"active_sequencer_ua = {sequencer['sequencer_ua']:.4g}")
    print(f"active_ua = {analog + sequencer['sequencer_ua']:.4g}")


if __name__ == "__main__":
    main()
