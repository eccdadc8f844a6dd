#!/usr/bin/env python3
"""Integrator design benches"""

import argparse
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import corners  # noqa: E402

HERE = Path(__file__).resolve().parent
NETLIST = HERE.parents[1] / "build/netlist/integrator.spice"
CORNERS = corners.corners()
BENCHES = ["gain", "quiescent", "noise", "park_release", "offset", "wake", "clamp", "boost_release", "code_park"]
ROOT = HERE.parents[1]
SIGNOFF_DECKS = {"loop": ROOT / "benches/loop.sp"}
CORE_DECKS = {"powerdown_output": ROOT / "benches/powerdown_output.sp", "drift": ROOT / "benches/drift.sp"}
CORE_NETLISTS = [ROOT / f"build/netlist/{cell}.spice" for cell in ("array_switch", "integrator", "dc_loop", "string_dac", "clock_bias")] + [ROOT / "spice/sine_array.spice"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)=.*)?$")
FAILURE = re.compile(r"(?i)\b(error|failed|no convergence|timestep too small)\b")


def setup_text(corner, mismatch):
    """Return the corner lines and the block benches' options."""
    return corners.library_text(corner, mismatch) + ".options reltol=1e-4 method=gear\n"


def run_deck(bench, corner, seed=None):
    """Run one deck in its own folder and return its printed figures."""
    folder = HERE / "run" / (f"{bench}_{corner}" if seed is None else f"{bench}_{corner}_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    (folder / "setup.spice").write_text(setup_text(corner, seed is not None))
    if bench in SIGNOFF_DECKS:
        # give the sign-off deck the models and the netlist that signoff would supply
        title, _, body = SIGNOFF_DECKS[bench].read_text().partition("\n")
        (folder / f"{bench}.sp").write_text(f"{title}\n.include setup.spice\n.include {NETLIST}\n{body}")
    elif bench in CORE_DECKS:
        # give a whole-core deck every block netlist, and its includes from benches/
        title, _, body = CORE_DECKS[bench].read_text().partition("\n")
        includes = "\n".join(f".include {path}" for path in CORE_NETLISTS)
        body = body.replace(".include ../", f".include {ROOT}/")
        (folder / f"{bench}.sp").write_text(f"{title}\n.include setup.spice\n{includes}\n{body}")
    else:
        shutil.copy(HERE / f"{bench}.sp", folder / f"{bench}.sp")

    command = ["ngspice", "-b", f"{bench}.sp"]
    if seed is not None:
        command[1:1] = ["-D", f"rndseed={seed}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=corners.environment())
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)

    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and "." not in match[1]:
            figures[match[1]] = float(match[2])
    problems = [line for line in log.splitlines()
                if FAILURE.search(line) and not re.search(r"(?i)^warning: .*stepping failed", line.strip())]
    if done.returncode or not figures or problems:
        raise RuntimeError(f"{bench} at {corner}: ngspice failed ({(problems or ['no figures'])[0].strip()})")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES, choices=BENCHES + list(SIGNOFF_DECKS) + list(CORE_DECKS))
    parser.add_argument("--corners", nargs="+", default=corners.SIGNOFF_CORNERS, choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=40, help="mismatch samples of the offset bench")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args()
    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: run make {NETLIST.relative_to(HERE.parents[1])} first")

    # queue every run
    jobs = []
    for bench in arguments.benches:
        for corner in arguments.corners:
            if bench == "offset":
                jobs += [(bench, corner, seed) for seed in range(1, arguments.seeds + 1)]
            else:
                jobs.append((bench, corner, None))

    # run two at a time
    results = {}
    failures = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(run_deck, *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
                if job[2] is None:
                    print(f"done {job[0]} at {job[1]}", flush=True)
            except RuntimeError as error:
                failures += 1
                print(f"FAIL {error}", flush=True)

    # report per bench
    for bench in arguments.benches:
        print(f"\n{bench}")
        for corner in arguments.corners:
            if bench == "offset":
                values = [results[job]["offset_mv"] for job in results if job[:2] == (bench, corner)]
                if len(values) > 1:
                    print(f"  {corner:8s} samples = {len(values)}  mean_mv = {statistics.mean(values):.3f}"
                          f"  sigma_mv = {statistics.stdev(values):.3f}  worst_mv = {max(values, key=abs):.3f}")
                continue
            figures = results.get((bench, corner, None))
            if figures:
                print(f"  {corner:8s} " + "  ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    if failures:
        sys.exit(f"\n{failures} run(s) failed")


if __name__ == "__main__":
    main()
