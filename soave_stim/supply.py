"""Supply current in power-down and while generating"""

import os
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

    # Power-down, sequencer as kit cells
    deck = wrapper(setting, root / "benches/supply_powerdown.sp", [KIT_CELLS])
    down = spicerun.run("powerdown", deck, folder)
    for block in BLOCKS:
        print(f"powerdown_{block}_na = {down[f'{block}_na']:.4g}")
    print(f"powerdown_vref_na = {down['vref_na']:.4g}")
    print(f"powerdown_ua = {down['total_ua']:.4g}")

    # Generation, sequencer in Icarus
    active = spicerun.run("active", wrapper(setting, root / "benches/supply_active.sp"), folder)
    print(f"active_ua = {active['active_ua']:.4g}")


if __name__ == "__main__":
    main()
