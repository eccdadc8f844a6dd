"""Supply current in power-down and while generating"""

import os
from pathlib import Path

from . import guide, spicerun

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("clock", "dac", "integrator", "loop", "array")
SELECTS = " ".join(f"sel{i}" for i in range(1, 65))
SELECTS_DOWN = " ".join(f"sel{i}" for i in range(64, 0, -1))
PINS = " ".join(f"n_pin{i}" for i in range(13, -1, -1)) + " code_pin3 code_pin2 code_pin1 code_pin0"
COSIM_PINS = "code_pin3 code_pin2 code_pin1 code_pin0 " + " ".join(f"n_pin{i}" for i in range(13, -1, -1))


def sources(windows=guide.EARLY):
    """Pins, references rising with the supply, clock, load and step guide, as in the whole-generator benches."""
    pins = "\n".join(f"Vn{i} n_pin{i} 0 {{{'vdd' if i == 0 else 0}}}" for i in range(14))
    return f"""Vref vref_source 0 pwl(0 0 1u {{0.9 + 0}})
Rref vref_source VREF 100
Va va_source 0 pwl(0 0 1u {{0.35 + 0}})
Rva va_source VA 100
Vb vb_source 0 pwl(0 0 1u {{0.75 + 0}})
Rvb vb_source VB 100
Vclk clk_source 0 pulse(0 {{vdd}} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50
{pins}
Vcode0 code_pin0 0 {{vdd}}
Vcode1 code_pin1 0 {{vdd}}
Vcode2 code_pin2 0 {{vdd}}
Vcode3 code_pin3 0 0
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {{0.55 + 0}}
{guide.source(windows)}"""


def blocks(root):
    """The blocks of soave_stim_core, each on a supply of its own so its current can be read."""
    supplies = "\n".join(f"Vdd_{block} vdd_{block} 0 pwl(0 0 1u {{vdd}})" for block in BLOCKS)
    instances = []
    for line in core_instances(Path(root) / "spice/soave_stim.spice"):
        words = line.split()
        block = words[0][1:].lower()
        if block not in BLOCKS:
            raise SystemExit(f"supply: soave_stim_core holds an instance {words[0]} that is not a block of {BLOCKS}")
        nets = [f"vdd_{block}" if word == "VDD" else "0" if word == "VSS" else word for word in words[1:]]
        instances.append(" ".join([words[0], *nets]))
    if len(instances) != len(BLOCKS):
        raise SystemExit(f"supply: soave_stim_core holds {len(instances)} blocks, expected {len(BLOCKS)}")
    return supplies + "\n" + "\n".join(instances) + "\n"


def core_instances(path):
    """Instance lines of the soave_stim_core subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        text = raw.strip()
        if text.lower().startswith(".subckt soave_stim_core"):
            inside = True
        elif inside and text.lower().startswith(".ends"):
            return [line for line in lines if line[:1] in "Xx"]
        elif inside and text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif inside and text and not text.startswith("*"):
            lines.append(text)
    raise SystemExit(f"supply: {path} holds no complete soave_stim_core subcircuit")


def powerdown_deck(setting, root):
    """Power-down with the sequencer as kit cells behind the logic header."""
    return f"""* SOAVE-STIM supply current in power-down
.include "{setting['SIGNOFF_HEADER']}"
.include "{setting['SIGNOFF_NETLIST']}"
.include "{KIT_CELLS}"
.include "{root}/build/rtl/sequencer_cells.spice"
{sources()}
{blocks(root)}
Vpd PD 0 pwl(0 0 1u {{vdd}})
Xsequencer phi1 phi2 rstb {PINS} {SELECTS_DOWN} park drive trk1 trk2 share codeq3 codeq2 codeq1 codeq0 VDDL 0 sequencer_cells

* Start from zero with uic after a 1 us supply ramp, as the generator benches do.
* Average over 16 to 20 us, since the power-on reset capacitor charges for about
* 10 us and its slow inverter draws a few uA until then.
.control
set num_threads=1
tran 20n 20u 0 100n uic
{measures("16u", "20u")}
meas tran vref_ua avg i(Vref) from=16u to=20u
let vref_na = -vref_ua * 1e9
print vref_na
.endc
.end
"""


def measures(start, stop):
    lines = [f"meas tran {block}_a avg i(Vdd_{block}) from={start} to={stop}" for block in BLOCKS]
    lines.append("let total_a = " + " + ".join(f"{block}_a" for block in BLOCKS))
    lines += [f"let {block}_na = -{block}_a * 1e9" for block in BLOCKS]
    lines.append("let total_ua = -total_a * 1e6")
    lines.append("print " + " ".join(f"{block}_na" for block in BLOCKS) + " total_ua")
    return "\n".join(lines)


def active_deck(setting, root):
    """One period of generation from the end of the wake-up park, sequencer in Icarus."""
    return f"""* SOAVE-STIM supply current while generating
.include "{setting['SIGNOFF_HEADER']}"
.include "{setting['SIGNOFF_NETLIST']}"
{sources(guide.LATE)}
{blocks(root)}
Vpd pd_source 0 pwl(0 0 1u {{vdd}} 12u {{vdd}} 12.002u 0)
Rpd pd_source PD 50

* Sequencer in Icarus, as in soave_stim
Asense [{COSIM_PINS} rstb phi2 phi1] [d{COSIM_PINS.replace(' ', ' d')} drstb dphi2 dphi1] sense
.model sense adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=50p fall_delay=50p
Asequencer [d{COSIM_PINS.replace(' ', ' d')} drstb dphi2 dphi1] [d{SELECTS_DOWN.replace(' ', ' d')} dcodeq3 dcodeq2 dcodeq1 dcodeq0 dshare dtrk2 dtrk1 dpark dspare7 dspare6 dspare5 dspare4 dspare3 dspare2 dspare1 ddrive] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"]
Adrive [d{SELECTS_DOWN.replace(' ', ' d')} dcodeq3 dcodeq2 dcodeq1 dcodeq0 dshare dtrk2 dtrk1 dpark ddrive] [{SELECTS_DOWN} codeq3 codeq2 codeq1 codeq0 share trk2 trk1 park drive] bridge
.model bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} t_rise=150p t_fall=150p

* Start from zero with uic after a 1 us supply ramp, and release power-down
* at 12 us, as the generator benches do. Average over one period that starts
* after the wake-up park, which ends near 64 us.
.control
set num_threads=1
tran 20n 170u 0 100n uic
{measures("70u", "170u")}
.endc
.end
"""


def main():
    setting = spicerun.environment()
    folder = Path(setting["SIGNOFF_DIR"])
    root = Path.cwd()
    print(f"supply: corner {setting['SIGNOFF_CORNER']}")

    # Link the compiled sequencer beside the deck, since ngspice lowers the case of sim_args
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(root / "build/rtl/sequencer.vvp")

    down = spicerun.run("powerdown", powerdown_deck(setting, root), folder)
    for block in BLOCKS:
        print(f"powerdown_{block}_na = {down[f'{block}_na']:.4g}")
    print(f"powerdown_vref_na = {down['vref_na']:.4g}")
    print(f"powerdown_ua = {down['total_ua']:.4g}")

    active = spicerun.run("active", active_deck(setting, root), folder)
    for block in BLOCKS:
        print(f"active_{block}_ua = {active[f'{block}_na'] / 1e3:.4g}")
    print(f"active_ua = {active['total_ua']:.4g}")


if __name__ == "__main__":
    main()
