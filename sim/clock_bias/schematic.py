#!/usr/bin/env python3
"""Draw cells/clock_bias.sch from its device table"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TARGET = ROOT / "cells" / "clock_bias.sch"

PORTS = [("CLK", "ipin"), ("PD_IN", "ipin"), ("phi1", "opin"), ("phi2", "opin"), ("rstb", "opin"),
         ("pd", "opin"), ("pdb", "opin"), ("IBIAS", "opin"), ("VDDL", "opin"),
         ("VDD", "iopin"), ("VSS", "iopin")]


def nmos(name, w, l, d, g, s, note, ng=1):
    return ("n", name, w, l, ng, (d, g, s, "VSS"), note)


def pmos(name, w, l, d, g, s, note, ng=1):
    return ("p", name, w, l, ng, (d, g, s, "VDD"), note)


def rppd(name, w, l, plus, minus, note):
    return ("r", name, w, l, 0, (plus, minus), note)


def cmim(name, w, l, plus, minus, note):
    return ("c", name, w, l, 0, (plus, minus), note)


def inverter(prefix, a, y, wn, ln, wp, lp, note_n, note_p):
    return [pmos(prefix + "P", wp, lp, y, a, "VDD", note_p), nmos(prefix + "N", wn, ln, y, a, "VSS", note_n)]


def flop(k, data):
    """Positive-edge D flip-flop with asynchronous clear, transmission-gate master and slave."""
    n = f"sync{k}_"
    p = f"MR{k}"
    return [
        # Master input gate, open while the clock is low
        nmos(p + "1N", "0.15u", "0.13u", data, "clock_n", n + "master", "minimum switch"),
        pmos(p + "1P", "0.15u", "0.13u", n + "master", "clock", data, "minimum switch"),
        # Master NAND with the clear
        pmos(p + "2P", "0.3u", "0.13u", n + "master_n", n + "master", "VDD", "minimum gate"),
        pmos(p + "3P", "0.3u", "0.13u", n + "master_n", "reset_n", "VDD", "minimum gate"),
        nmos(p + "2N", "0.3u", "0.13u", n + "master_n", n + "master", n + "nand", "stacked, twice minimum"),
        nmos(p + "3N", "0.3u", "0.13u", n + "nand", "reset_n", "VSS", "stacked, twice minimum"),
        # Master keeper, closed while the clock is high
        pmos(p + "4P", "0.15u", "0.13u", n + "master_keep", n + "master_n", "VDD", "keeper"),
        nmos(p + "4N", "0.15u", "0.13u", n + "master_keep", n + "master_n", "VSS", "keeper"),
        nmos(p + "5N", "0.15u", "0.13u", n + "master_keep", "clock", n + "master", "minimum switch"),
        pmos(p + "5P", "0.15u", "0.13u", n + "master", "clock_n", n + "master_keep", "minimum switch"),
        # Slave input gate, open while the clock is high
        nmos(p + "6N", "0.15u", "0.13u", n + "master_n", "clock", n + "slave", "minimum switch"),
        pmos(p + "6P", "0.15u", "0.13u", n + "slave", "clock_n", n + "master_n", "minimum switch"),
        # Slave NOR with the clear
        pmos(p + "7P", "0.6u", "0.13u", n + "nor", "reset", "VDD", "stacked, twice minimum"),
        pmos(p + "8P", "0.6u", "0.13u", n + "q", n + "slave", n + "nor", "stacked, twice minimum"),
        nmos(p + "7N", "0.15u", "0.13u", n + "q", n + "slave", "VSS", "minimum gate"),
        nmos(p + "8N", "0.15u", "0.13u", n + "q", "reset", "VSS", "minimum gate"),
        # Slave keeper, closed while the clock is low
        pmos(p + "9P", "0.15u", "0.13u", n + "slave_keep", n + "q", "VDD", "keeper"),
        nmos(p + "9N", "0.15u", "0.13u", n + "slave_keep", n + "q", "VSS", "keeper"),
        nmos(p + "10N", "0.15u", "0.13u", n + "slave_keep", "clock_n", n + "slave", "minimum switch"),
        pmos(p + "10P", "0.15u", "0.13u", n + "slave", "clock", n + "slave_keep", "minimum switch"),
    ]


BLOCKS = [
    ("Power-down buffers: pd and pdb two stages each from PD_IN, matched delay", [
        *inverter("MCA", "PD_IN", "pd_stage", "0.15u", "0.13u", "0.3u", "0.3u",
                  "minimum", "L 0.3u cuts leakage when PD is high"),
        *inverter("MCB", "pd_stage", "pdb_stage", "0.15u", "0.13u", "0.3u", "0.3u",
                  "minimum", "L 0.3u cuts leakage"),
        *inverter("MCD", "pd_stage", "pd", "1u", "0.13u", "2u", "0.3u",
                  "discharges about 1 pF of pd wiring in a few ns",
                  "also sources the array drivers' pull-downs in power-down"),
        *inverter("MCE", "pdb_stage", "pdb", "1u", "0.13u", "2u", "0.3u",
                  "sinks pdb in power-down", "supplies the array drivers' NMOS-gate pull-ups"),
    ]),
    ("Clock gating: clock_low = NOR(CLK, pd), clock_high = NOR(clock_low, pd), both 0 in power-down", [
        pmos("MCF1P", "0.6u", "0.13u", "clock_low_stack", "pd", "VDD", "series pair, twice minimum"),
        pmos("MCF2P", "0.6u", "0.13u", "clock_low", "CLK", "clock_low_stack", "series pair, twice minimum"),
        nmos("MCF1N", "0.15u", "0.13u", "clock_low", "CLK", "VSS", "minimum"),
        nmos("MCF2N", "0.15u", "0.13u", "clock_low", "pd", "VSS", "minimum"),
        pmos("MCG1P", "0.6u", "0.13u", "clock_high_stack", "pd", "VDD", "series pair, twice minimum"),
        pmos("MCG2P", "0.6u", "0.13u", "clock_high", "clock_low", "clock_high_stack", "series pair, twice minimum"),
        nmos("MCG1N", "0.15u", "0.13u", "clock_high", "clock_low", "VSS", "minimum"),
        nmos("MCG2N", "0.15u", "0.13u", "clock_high", "pd", "VSS", "minimum"),
    ]),
    ("Non-overlap: phi1_n = NAND(clock_high, phi2_delayed), phi2_n = NAND(clock_low, phi1_delayed)", [
        pmos("MCH1P", "0.3u", "0.13u", "phi1_n", "clock_high", "VDD", "minimum"),
        pmos("MCH2P", "0.3u", "0.13u", "phi1_n", "phi2_delayed", "VDD", "minimum"),
        nmos("MCH1N", "0.3u", "0.13u", "phi1_n", "clock_high", "phi1_stack", "stacked, twice minimum"),
        nmos("MCH2N", "0.3u", "0.13u", "phi1_stack", "phi2_delayed", "VSS", "stacked, twice minimum"),
        pmos("MCI1P", "0.3u", "0.13u", "phi2_n", "clock_low", "VDD", "minimum"),
        pmos("MCI2P", "0.3u", "0.13u", "phi2_n", "phi1_delayed", "VDD", "minimum"),
        nmos("MCI1N", "0.3u", "0.13u", "phi2_n", "clock_low", "phi2_stack", "stacked, twice minimum"),
        nmos("MCI2N", "0.3u", "0.13u", "phi2_stack", "phi1_delayed", "VSS", "stacked, twice minimum"),
    ]),
    ("Non-overlap delay: RC of 20 ns from rppd and MIM, so the gap follows the passives rather than the transistor corner", [
        rppd("RC1", "0.5e-6", "288e-6", "phi1_n", "phi1_rc", "150 kOhm, large R and small C keep the charging current low"),
        cmim("CC1", "9.25e-6", "9.25e-6", "phi1_rc", "VSS", "130 fF, tau 20 ns"),
        *inverter("MCJ", "phi1_rc", "phi1_slow", "0.15u", "0.5u", "0.15u", "0.5u",
                  "long channel limits crowbar on the slow edge", "long channel limits crowbar"),
        *inverter("MCK", "phi1_slow", "phi1_delayed", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
        rppd("RC2", "0.5e-6", "288e-6", "phi2_n", "phi2_rc", "150 kOhm, large R and small C keep the charging current low"),
        cmim("CC2", "9.25e-6", "9.25e-6", "phi2_rc", "VSS", "130 fF, tau 20 ns"),
        *inverter("MCL", "phi2_rc", "phi2_slow", "0.15u", "0.5u", "0.15u", "0.5u",
                  "long channel limits crowbar on the slow edge", "long channel limits crowbar"),
        *inverter("MCM", "phi2_slow", "phi2_delayed", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
    ]),
    ("Phase drivers into the sequencer's clock inputs", [
        *inverter("MCN", "phi1_n", "phi1", "0.6u", "0.13u", "1.2u", "0.13u",
                  "drives about 200 fF in under 1 ns", "drives about 200 fF in under 1 ns"),
        *inverter("MCO", "phi2_n", "phi2", "0.6u", "0.13u", "1.2u", "0.13u",
                  "drives about 200 fF in under 1 ns", "drives about 200 fF in under 1 ns"),
    ]),
    ("Reset clock from CLK, not gated, so the synchronizer counts the first edges after PD falls", [
        *inverter("MRA", "CLK", "clock_n", "0.15u", "0.5u", "0.15u", "0.5u",
                  "long channel limits crowbar from the 2 ns CLK edges", "long channel limits crowbar"),
        *inverter("MRB", "clock_n", "clock", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
    ]),
    ("Power-on reset: por_cap lags a supply ramp, por stays high until it has charged", [
        pmos("MRCP", "0.15u", "40u", "por_cap", "VSS", "VDD", "weak charge current, about 0.1 uA"),
        cmim("CR1", "25.8e-6", "25.8e-6", "por_cap", "VSS", "1 pF holds por for a few us after the ramp"),
        *inverter("MRD", "por_cap", "por_slow", "0.15u", "1u", "0.15u", "1u",
                  "long channel limits crowbar on the slow edge", "long channel limits crowbar"),
        *inverter("MRE", "por_slow", "por_n", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
        *inverter("MRF", "por_n", "por", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
    ]),
    ("Clear: reset_n = NOR(pd, por), reset its complement", [
        pmos("MRG1P", "0.6u", "0.13u", "reset_stack", "pd", "VDD", "series pair, twice minimum"),
        pmos("MRG2P", "0.6u", "0.13u", "reset_n", "por", "reset_stack", "series pair, twice minimum"),
        nmos("MRG1N", "0.15u", "0.13u", "reset_n", "pd", "VSS", "minimum"),
        nmos("MRG2N", "0.15u", "0.13u", "reset_n", "por", "VSS", "minimum"),
        *inverter("MRH", "reset_n", "reset", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
    ]),
    ("Synchronizer, first flop: D tied high", flop(1, "VDD")),
    ("Synchronizer, second flop", flop(2, "sync1_q")),
    ("Reset output to the sequencer", [
        *inverter("MRI", "sync2_q", "rstb_stage", "0.15u", "0.13u", "0.3u", "0.13u", "minimum", "minimum"),
        *inverter("MRJ", "rstb_stage", "rstb", "0.5u", "0.13u", "1u", "0.13u",
                  "drives the sequencer reset input", "drives the sequencer reset input"),
    ]),
    ("Constant-gm core: 1 uA a branch, MBN2 four units against MBN1, RB1 about 62 kOhm", [
        nmos("MBN1", "4u", "2u", "nbias", "nbias", "VSS", "unit, weak inversion at 1 uA"),
        nmos("MBN2A", "4u", "2u", "pbias", "nbias", "rs_top", "unit 1 of 4"),
        nmos("MBN2B", "4u", "2u", "pbias", "nbias", "rs_top", "unit 2 of 4"),
        nmos("MBN2C", "4u", "2u", "pbias", "nbias", "rs_top", "unit 3 of 4"),
        nmos("MBN2D", "4u", "2u", "pbias", "nbias", "rs_top", "unit 4 of 4"),
        rppd("RB1", "0.5e-6", "120e-6", "rs_top", "rs_bottom", "n Ut ln 4 over R sets 1 uA at tt"),
        nmos("MBN3", "4u", "0.13u", "rs_bottom", "pdb", "VSS", "tail switch, under 1% of RB1; open in power-down"),
        pmos("MBP3", "2u", "2u", "nbias", "pbias", "VDD", "PMOS unit, long for output resistance"),
        pmos("MBP4", "2u", "2u", "pbias", "pbias", "VDD", "PMOS unit, diode"),
    ]),
    ("Bias output: five PMOS units source 5 uA into the integrator's diode", [
        pmos("MBP5A", "2u", "2u", "IBIAS", "pbias", "VDD", "unit 1 of 5"),
        pmos("MBP5B", "2u", "2u", "IBIAS", "pbias", "VDD", "unit 2 of 5"),
        pmos("MBP5C", "2u", "2u", "IBIAS", "pbias", "VDD", "unit 3 of 5"),
        pmos("MBP5D", "2u", "2u", "IBIAS", "pbias", "VDD", "unit 4 of 5"),
        pmos("MBP5E", "2u", "2u", "IBIAS", "pbias", "VDD", "unit 5 of 5"),
    ]),
    ("Bias power-down and start-up", [
        pmos("MBP6", "0.3u", "0.13u", "pbias", "pdb", "VDD", "turns the PMOS units off in power-down"),
        nmos("MBN6", "0.3u", "0.13u", "nbias", "pd", "VSS", "turns the NMOS units off in power-down"),
        pmos("MBP7", "0.15u", "40u", "start", "pd", "VDD", "weak pull-up, about 0.1 uA, off in power-down"),
        nmos("MBN7", "4u", "2u", "start", "nbias", "VSS", "NMOS unit senses the running bias and holds start low"),
        nmos("MBN8", "0.3u", "0.13u", "pbias", "start", "VSS", "kick: pulls pbias down while start is high"),
        nmos("MBN9", "0.15u", "0.13u", "start", "pd", "VSS", "holds start low in power-down"),
    ]),
    ("Logic supply header, off in power-down", [
        pmos("MHP1", "40u", "0.3u", "VDDL", "pd", "VDD",
             "about 100 Ohm at ss_cold; L 0.3u for 20 nA off current at ff_hot", ng=8),
        cmim("CH1", "25.8e-6", "25.8e-6", "VDDL", "VSS", "1 pF holds VDDL through the logic's clock edges"),
    ]),
]


def draw(blocks):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {clock_bias. Drawn by sim/clock_bias/schematic.py from its device table (generated, edit the table)} "
                 "-600 -800 0 0 0.5 0.5 {}")
    label = 0
    for index, (name, kind) in enumerate(PORTS):
        flip = 0 if kind == "ipin" else 1
        lines.append(f"C {{{kind}.sym}} -500 {-600 + 40 * index} 0 {flip} {{name=p{index + 1} lab={name}}}")
    y = -400
    for heading, devices in blocks:
        lines.append(f"T {{{heading}}} -20 {y - 170} 0 0 0.3 0.3 {{}}")
        x = 0
        for kind, name, w, l, ng, nets, note in devices:
            if kind in "np":
                symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
                lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 "
                             f"{{name={name} l={l} w={w} ng={ng} m=1 model={symbol} spiceprefix=X}}")
                d, g, s, b = nets
                top, bottom = (d, s) if kind == "n" else (s, d)
                pins = [(x + 20, y - 30, top, 1), (x - 20, y, g, 0), (x + 20, y + 30, bottom, 1),
                        (x + 20, y, b, 1)]
            elif kind == "r":
                lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                             f"{{name={name} w={w} l={l} model=rppd body=sub! spiceprefix=X b=0 m=1}}")
                pins = [(x, y - 30, nets[0], 1), (x, y + 30, nets[1], 1)]
            else:
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                             f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
                pins = [(x, y - 30, nets[0], 1), (x, y + 30, nets[1], 1)]
            for px, py, net, flip in pins:
                label += 1
                lines.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{label} lab={net}}}")
            lines.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.15 0.15 {{}}")
            x += 320
        y += 420
    return "\n".join(lines) + "\n"


def main():
    TARGET.write_text(draw(BLOCKS))
    count = sum(1 for _, devices in BLOCKS for device in devices if device[0] in "np")
    print(f"schematic: {TARGET.relative_to(ROOT)} with {count} transistors")


if __name__ == "__main__":
    sys.exit(main())
