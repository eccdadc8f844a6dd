#!/usr/bin/env python3
"""DC loop one-period bench"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import corners  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUN = HERE / "run"
CORNERS = corners.corners()

# Clock and sequencer positions (p = 0 crest, p = 64 trough)
PERIOD = 781.25e-9
START = 90
TRACK, CREST, TROUGH, SHARE, DUMP = 96, 128, 192, 193, 194
STOP = START + 128 + 8
AMPLITUDE = 0.2
VMID = 0.55

# Switch groups that an ideal switch can stand in for, one at a time
GROUPS = {
    "track": ["MTRACK1", "MTRACK2"],
    "bottom": ["MBOTTOM1", "MBOTTOM2"],
    "rest": ["MREST1", "MREST2"],
    "share": ["MSHARE1", "MSHARE2"],
    "ct": ["MCT"],
}
GROUPS["all"] = [device for group in GROUPS.values() for device in group]


def step_time(p):
    return (p - START) * PERIOD


def array_pwl(error):
    """Array drive through an 8 pF stand-in, with a 10 ns step edge.

    The operating point holds OUT at VG, so the first 20 ns move the source from
    AMPLITUDE + error to the level of the start step, which leaves the output
    mean at VG + error.
    """
    def level(p):
        k = p % 128
        k = k if k <= 64 else 128 - k
        return AMPLITUDE * (1 - math.cos(math.pi * k / 64))
    points = [(0.0, AMPLITUDE + error), (10e-9, AMPLITUDE + error), (30e-9, level(START))]
    for p in range(START + 1, STOP + 1):
        t = step_time(p)
        points += [(t, level(p - 1)), (t + 10e-9, level(p))]
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def strobe_pwl(edges, late=False):
    """Logic strobe that changes 5 ns after CLK falls in the step, with 1 ns edges.

    A late strobe is the sequencer's copy on phi1, which changes 5 ns after CLK
    rises at the start of the next step, half a clock later.
    """
    points, state = [(0.0, 0)], 0
    for p in edges:
        t = step_time(p + 1) + 5e-9 if late else step_time(p) + PERIOD / 2 + 5e-9
        points += [(t, state), (t + 1e-9, 1 - state)]
        state = 1 - state
    return " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)


def variant_netlist(group, vdd):
    """Copy of the cell netlist with one switch group replaced by ideal switches."""
    text = (ROOT / "build/netlist/dc_loop.spice").read_text()
    if group is None:
        return text
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0][1:] if words and words[0].startswith("X") else ""
        if any(name == f"{device}N" for device in GROUPS[group]):
            drain, gate, source = words[1:4]
            line = f"S{name} {drain} {source} {gate} VSS ideal"
        elif any(name == f"{device}P" for device in GROUPS[group]):
            continue
        lines.append(line)
    lines.insert(1, f".model ideal sw vt={vdd / 2} vh=0.05 ron=1k roff=1e13")
    return "\n".join(lines) + "\n"


def deck(corner, error, group, vmid=VMID):
    setting = CORNERS[corner]
    arr = array_pwl(error)
    tag = "" if vmid == VMID else f"_{vmid * 1e3:.0f}"
    name = f"{corner}{tag}_{'base' if group is None else group}_{error * 1e3:+.0f}mV"
    netlist = RUN / f"dc_loop_{corner}{tag}_{group or 'base'}.spice"
    netlist.write_text(variant_netlist(group, setting["vdd"]))
    times = {
        "before": step_time(SHARE) + PERIOD / 4,
        "during": step_time(DUMP + 1) + PERIOD / 4,
        "after": step_time(DUMP + 2) + PERIOD / 4,
        "start": step_time(START + 2) + PERIOD / 4,
        "end": step_time(START + 2 + 128) + PERIOD / 4,
        "crest": step_time(CREST) + PERIOD / 2 + 5e-9,
        "trough": step_time(TROUGH) + PERIOD / 2 + 5e-9,
    }
    measures = "\n".join(
        f"meas tran r_{key} find v(residual) at={t:.6e}" for key, t in times.items())
    measures += "\n" + "\n".join(
        f"meas tran {node}_{key} find v({path}) at={times[key]:.6e}"
        for node, path in [("x", "xloop.transfer"), ("vg", "vg"), ("vl", "vdacl")]
        for key in ("before", "during", "after"))
    measures += "\n" + "\n".join(
        f"meas tran {node}_{key} find v({path}) at={times[key] - 2e-9:.6e}"
        for node, path, key in [("top1", "xloop.top1", "crest"), ("top2", "xloop.top2", "trough"),
                                ("vl", "vdacl", "crest"), ("vl", "vdacl", "trough")])
    order = [("bottom_open", "trk1", "fall"), ("track_open", "trk1_late", "fall"),
             ("ct_open", "xloop.ct_on", "fall"), ("share_close", "xloop.share_on", "rise"),
             ("share_open", "xloop.share_on", "fall"), ("rest_open", "xloop.rest_on", "fall"),
             ("ct_close", "xloop.ct_on", "rise")]
    measures += "\n" + "\n".join(
        f"meas tran t_{key} when v({node})={setting['vdd'] / 2} {edge}=last" for key, node, edge in order)
    text = f"""dc_loop one period {name}
{corners.library_text(corner)}.global sub!
.include {netlist.name}
.options reltol=1e-4 method=gear gmin=1e-14

* Supplies and the DAC tap seen through the string and the tree
vdd VDD 0 {{vdd}}
vsub sub! 0 0
vdacq VDACQ 0 {vmid}
vtap tap 0 {vmid}
rtap tap VDACL 45k
xdecouple VDACL 0 cap_cmim w=81.6e-6 l=81.6e-6 m=1

* Ideal integrator (design bench only): CF and the array stand-in are kit MIM
eota OUT 0 VDACQ VG 1e5
sstart OUT VG start 0 closed
vstart start 0 PWL(0 1 5n 1 6n 0)
.model closed sw vt=0.5 vh=0.1 ron=1 roff=1e15
xcf1 VG OUT cap_cmim w=36.46e-6 l=36.46e-6 m=1
xcf2 VG OUT cap_cmim w=36.46e-6 l=36.46e-6 m=1
xcf3 VG OUT cap_cmim w=36.46e-6 l=36.46e-6 m=1
xcf4 VG OUT cap_cmim w=36.46e-6 l=36.46e-6 m=1
xin1 ARR VG cap_cmim w=36.46e-6 l=36.46e-6 m=1
xin2 ARR VG cap_cmim w=36.46e-6 l=36.46e-6 m=1
xin3 ARR VG cap_cmim w=36.46e-6 l=36.46e-6 m=1
xin4 ARR VG cap_cmim w=36.46e-6 l=36.46e-6 m=1
varr ARR 0 PWL({arr})
rload OUT load 10k
vload load 0 {vmid}
cload OUT 0 100p
bresidual residual 0 V=V(OUT)-2*V(VG)+V(ARR)

* Sequencer strobes
vtrk1 trk1 0 PWL({strobe_pwl([TRACK, CREST])})
vtrk2 trk2 0 PWL({strobe_pwl([TRACK, TROUGH])})
vshare share 0 PWL({strobe_pwl([SHARE, DUMP])})
vtrk1_late trk1_late 0 PWL({strobe_pwl([TRACK, CREST], late=True)})
vtrk2_late trk2_late 0 PWL({strobe_pwl([TRACK, TROUGH], late=True)})
vshare_late share_late 0 PWL({strobe_pwl([SHARE, DUMP], late=True)})
vshare_done share_done 0 PWL({strobe_pwl([SHARE + 1, DUMP + 1])})
xloop OUT VG VDACL trk1 trk2 share trk1_late trk2_late share_late share_done 0 VDD VDD 0 dc_loop

.save v(residual) v(OUT) v(VG) v(vdacl) v(xloop.transfer) v(xloop.top1) v(xloop.top2) v(trk1)
+ v(trk1_late) v(xloop.ct_on) v(xloop.share_on) v(xloop.rest_on)
.tran 1n {step_time(STOP):.6e} 0 5n

.control
set num_threads=1
run
{measures}
.endc
.end
"""
    path = RUN / f"period_{name}.sp"
    path.write_text(text)
    return path


def simulate(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True,
                          env=corners.environment())
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M))
    if "r_end" not in values:
        raise RuntimeError(f"{path.name}: no result\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=corners.SIGNOFF_CORNERS, choices=list(CORNERS))
    parser.add_argument("--groups", action="store_true", help="attribute the injected charge to each switch group")
    parser.add_argument("--vmid", type=float, default=VMID, help="DAC level VDACQ = VDACL in volts")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    RUN.mkdir(exist_ok=True)
    cf = 8e-12

    # Load the kit's device models, which ngspice reads from the run folder's start-up file
    shutil.copy(corners.spiceinit(), RUN / ".spiceinit")

    for corner in arguments.corner:
        cases = [(0.01, None), (-0.01, None), (0.0, None)]
        if arguments.groups:
            cases += [(0.0, group) for group in GROUPS]
        print(f"period: {corner}, {len(cases)} runs", flush=True)
        paths = [deck(corner, error, group, arguments.vmid) for error, group in cases]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(simulate, paths))
        step = {case: result["r_end"] - result["r_start"] for case, result in zip(cases, results)}

        # Loop gain and sign from the two mean errors
        alpha = -(step[(0.01, None)] - step[(-0.01, None)]) / 0.02
        charge = -cf * step[(0.0, None)]
        print(f"  {corner}: OUT step for mean - VG = +10 mV: {step[(0.01, None)] * 1e3:+.3f} mV, "
              f"-10 mV: {step[(-0.01, None)] * 1e3:+.3f} mV")
        print(f"  {corner}: alpha = {alpha:.4f} (removes alpha (mean - VG) each period when positive)")
        print(f"  {corner}: charge into VG per period at mean = VG: {charge * 1e15:+.3f} fC, "
              f"settled mean shift {-charge / (alpha * cf) * 1e3:+.3f} mV")
        base = results[2]
        print(f"  {corner}: VDACL side opens {(base['t_track_open'] - base['t_bottom_open']) * 1e9:.2f} ns "
              f"before the OUT side; CT leaves VG {(base['t_share_close'] - base['t_ct_open']) * 1e9:.2f} ns "
              f"before the share, the top plates leave {(base['t_rest_open'] - base['t_share_open']) * 1e9:.2f} ns "
              f"before the bottom plates and {(base['t_ct_close'] - base['t_share_open']) * 1e9:.2f} ns before the dump")
        print(f"  {corner}: the share lasts {(base['t_share_open'] - base['t_share_close']) * 1e9:.2f} ns, "
              f"CT is off VG for {(base['t_ct_close'] - base['t_ct_open']) * 1e9:.2f} ns")
        print(f"  {corner}: share opening step {(base['r_during'] - base['r_before']) * 1e3:+.4f} mV, "
              f"dump step {(base['r_after'] - base['r_during']) * 1e3:+.4f} mV, "
              f"transfer - VG before dump {(base['x_during'] - base['vg_during']) * 1e3:+.4f} mV")
        if arguments.groups:
            for (error, group), result in zip(cases[3:], results[3:]):
                own = charge - (-cf * (result["r_end"] - result["r_start"]))
                print(f"  {corner}: {group:7s} switches inject {own * 1e15:+.3f} fC into VG per period, "
                      f"mean shift {-own / (alpha * cf) * 1e3:+.3f} mV")


if __name__ == "__main__":
    main()
