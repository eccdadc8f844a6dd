#!/usr/bin/env python3
"""String DAC design benches"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUN = HERE / "run"
sys.path.insert(0, str(HERE.parent))
import corners  # noqa: E402

CORNERS = corners.corners()

CLOCK = 781.25e-9
RELEASE = 1e-6
CODES = [0, 3, 7, 8, 12, 15]


def header(corner, title):
    return f"""{title}
{corners.library_text(corner)}.include ../../../build/netlist/string_dac.spice
.include ../../../build/netlist/dc_loop.spice
.options reltol=1e-4 method=gear

* Supplies, and the reference through its 100 Ohm source
vdd VDD 0 {{vdd}}
vref reference 0 0.9 ac 1
rref reference VREF 100

* Loads: the DC loop on VDACL (tracking, like p = 96 to 0) and the OTA input on VDACQ
vout OUT 0 0.55
vvg VG 0 0.55
vtrk trk 0 {{vdd}}
vshare share 0 0
xloop OUT VG VDACL trk trk share trk trk share share pd pdb VDD 0 dc_loop
xinput VDACQ 0 cap_cmim w=5e-6 l=5e-6 m=1
"""


def code_sources(code, vdd):
    return "\n".join(f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


def static_deck(corner):
    """Operating point of both outputs and the reference current at several codes."""
    vdd = CORNERS[corner]["vdd"]
    lines = []
    for code in CODES:
        lines.append("\n".join(f"alter vcode{bit} {vdd if code >> bit & 1 else 0}" for bit in range(4)))
        lines.append("op")
        lines.append(f"print v(VDACQ) v(VDACL) i(vref)")
    body = "\n".join(lines)
    return f"""{header(corner, f'string_dac levels {corner}')}
{code_sources(0, vdd)}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
xdac VREF code0 code1 code2 code3 VDACQ VDACL pd pdb VDD 0 string_dac
.control
set num_threads=1
{body}
.endc
.end
"""


def wake_deck(corner, code):
    """VDACQ and VDACL from power-down release, with a 1 ns edge on pd."""
    vdd = CORNERS[corner]["vdd"]
    stop = RELEASE + 100 * CLOCK
    return f"""{header(corner, f'string_dac wake-up {corner} code {code}')}
{code_sources(code, vdd)}
vpd pd 0 PWL(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)
vpdb pdb 0 PWL(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})
xdac VREF code0 code1 code2 code3 VDACQ VDACL pd pdb VDD 0 string_dac

* Tie every node to ground through 1 TOhm, since VDACQ and the tree nodes float
* in power-down and the operating point fails at ss_cold without it
.option rshunt=1e12
.save v(VDACQ) v(VDACL)
.tran 10n {stop:.6e}
.control
set num_threads=1
run
meas tran final_q find v(VDACQ) at={stop:.6e}
meas tran final_l find v(VDACL) at={stop:.6e}
let error_q = abs(v(VDACQ) - final_q)
let error_l = abs(v(VDACL) - final_l)
meas tran settle_q_1mv when error_q=1e-3 fall=last
meas tran settle_q_05mv when error_q=0.5e-3 fall=last
meas tran settle_l_1mv when error_l=1e-3 fall=last
meas tran error_q_20 find error_q at={RELEASE + 20 * CLOCK:.6e}
.endc
.end
"""


def noise_deck(corner, code):
    """Output noise of VDACQ, 10 Hz to 100 kHz, with each rppd contribution listed."""
    vdd = CORNERS[corner]["vdd"]
    return f"""{header(corner, f'string_dac noise {corner} code {code}')}
{code_sources(code, vdd)}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
xdac VREF code0 code1 code2 code3 VDACQ VDACL pd pdb VDD 0 string_dac
.control
set num_threads=1
set sqrnoise
noise v(VDACQ) vref dec 20 10 100k 1
setplot noise2
print onoise_total
setplot noise1
let density_10 = sqrt(onoise_spectrum[0])
let density_1k = sqrt(onoise_spectrum[40])
print density_10 density_1k
.endc
.end
"""


def powerdown_deck(corner):
    """Currents from VREF and VDD with pd high and the code inputs floating."""
    return f"""{header(corner, f'string_dac power-down {corner}')}
vfloat float 0 {{vdd / 2}}
rcode0 float code0 10meg
rcode1 float code1 10meg
rcode2 float code2 10meg
rcode3 float code3 10meg
vpd pd 0 {{vdd}}
vpdb pdb 0 0
vsupply VDD dac_supply 0
xdac VREF code0 code1 code2 code3 VDACQ VDACL pd pdb dac_supply 0 string_dac
.tran 10n 20u
.control
set num_threads=1
run
meas tran reference_na avg i(vref) from=10u to=20u
meas tran supply_na avg i(vsupply) from=10u to=20u
meas tran vdacq_pd find v(VDACQ) at=20u
meas tran pd_na avg i(vpd) from=10u to=20u
.endc
.end
"""


def simulate(name, text):
    path = RUN / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True,
                          env=corners.environment())
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout


def values(text):
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M)}


def report_static(corner, text):
    levels = re.findall(r"v\(vdacq\) = ([-+0-9.eE]+)\s+v\(vdacl\) = ([-+0-9.eE]+)\s+i\(vref\) = ([-+0-9.eE]+)", text)
    if len(levels) != len(CODES):
        raise RuntimeError(f"static {corner}: {len(levels)} operating points of {len(CODES)}")
    worst = 0.0
    for code, (vq, vl, current) in zip(CODES, levels):
        ideal = 0.48 + 0.01 * code
        error_q, error_l = (float(vq) - ideal) * 1e3, (float(vl) - ideal) * 1e3
        worst = max(worst, abs(error_q), abs(error_l))
        print(f"  {corner}: code {code:2d}  VDACQ {float(vq):.5f} V ({error_q:+.3f} mV)  "
              f"VDACL {float(vl):.5f} V ({error_l:+.3f} mV)  VREF current {-float(current) * 1e6:.3f} uA")
    print(f"  {corner}: largest tap error {worst:.3f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=corners.SIGNOFF_CORNERS, choices=list(CORNERS))
    parser.add_argument("--bench", nargs="+", default=["static", "wake", "noise", "powerdown"])
    arguments = parser.parse_args()
    RUN.mkdir(exist_ok=True)

    # Copy the kit's start-up file, which loads the compiled device models
    (RUN / ".spiceinit").write_text(corners.spiceinit().read_text())

    jobs = []
    for corner in arguments.corner:
        if "static" in arguments.bench:
            jobs.append(("static", corner, None, static_deck(corner)))
        if "wake" in arguments.bench:
            jobs += [("wake", corner, code, wake_deck(corner, code)) for code in (0, 7, 15)]
        if "noise" in arguments.bench:
            jobs += [("noise", corner, code, noise_deck(corner, code)) for code in (7,)]
        if "powerdown" in arguments.bench and corner == "ff_hot":
            jobs.append(("powerdown", corner, None, powerdown_deck(corner)))
    print(f"dac: {len(jobs)} runs", flush=True)

    def run(job):
        kind, corner, code, text = job
        return simulate(f"{kind}_{corner}" + ("" if code is None else f"_{code}"), text)

    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(run, jobs))

    for (kind, corner, code, _), text in zip(jobs, outputs):
        result = values(text)
        if kind == "static":
            report_static(corner, text)
        elif kind == "wake":
            print(f"  {corner}: code {code:2d} wake-up, VDACQ within 1 mV after "
                  f"{(result['settle_q_1mv'] - RELEASE) / CLOCK:.1f} clocks, within 0.5 mV after "
                  f"{(result['settle_q_05mv'] - RELEASE) / CLOCK:.1f} clocks, "
                  f"{result['error_q_20'] * 1e3:.3f} mV off at 20 clocks; VDACL within 1 mV after "
                  f"{(result['settle_l_1mv'] - RELEASE) / CLOCK:.1f} clocks")
        elif kind == "noise":
            total = math.sqrt(result["onoise_total"])
            print(f"  {corner}: code {code:2d} VDACQ noise 10 Hz to 100 kHz {total * 1e6:.2f} uVrms "
                  f"({2.6 * total * 1e6:.1f} uVrms at OUT with a noise gain of 2.6); density "
                  f"{result['density_10'] * 1e9:.1f} nV/rtHz at 10 Hz, {result['density_1k'] * 1e9:.1f} at 1 kHz")
        elif kind == "powerdown":
            print(f"  {corner}: power-down, {-result['reference_na'] * 1e9:.3f} nA from VREF, "
                  f"{result['supply_na'] * 1e9:.3f} nA from VDD, {-result['pd_na'] * 1e9:.3f} nA from pd, VDACQ at {result['vdacq_pd'] * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
