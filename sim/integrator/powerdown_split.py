#!/usr/bin/env python3
"""Current into OUT in power-down, split by device"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import corners  # noqa: E402

# Nodes that sit at OUT in power-down, per cell
CLUSTER = {"integrator": {"OUT", "MID", "CFB", "CCB"}, "dc_loop": {"OUT", "tail1", "tail2"}}
INSTANCE = {"integrator": "xcore.xintegrator", "dc_loop": "xcore.xloop"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 2, "cap_cmim": 2, "cparasitic": 2}
PARTS = ["ids", "igs", "igd", "igb", "igidl", "igisl", "ijsbot", "ijsgat", "ijssti", "ijdbot", "ijdgat", "ijdsti"]


def probe_cells(text):
    """Put a 0 V source on every terminal that meets a node at OUT."""
    lines, probes, devices = [], [], []
    cell = None
    for line in text.splitlines():
        head = line.split()
        if head and head[0] == ".subckt":
            cell = head[1] if head[1] in CLUSTER else None
        elif head and head[0] == ".ends":
            cell = None
        elif cell and head and head[0].upper().startswith("X"):
            model = next((word for word in head[1:] if word in TERMINALS), None)
            count = TERMINALS.get(model, 0)
            hits = [k for k in range(count) if head[1 + k] in CLUSTER[cell]]
            if hits:
                for k in hits:
                    node = f"probe_{head[0]}_{k}"
                    lines.append(f"Vprobe_{head[0]}_{k} {head[1 + k]} {node} 0")
                    probes.append((cell, head[0], k, head[1 + k]))
                    head[1 + k] = node
                devices.append((cell, head[0], model))
                line = " ".join(head)
        lines.append(line)
    return "\n".join(lines) + "\n", probes, devices


def control_text(probes, devices, level):
    """Print each probe current and each device's current parts in pA."""
    out = [f"alterparam out_level={level}", "reset", "op", f"echo level {level}"]
    out.append("echo meter $&i(Vmeter)")
    for cell, name, k, node in probes:
        out.append(f"echo probe {cell} {name} {k} {node} $&v.{INSTANCE[cell]}.vprobe_{name.lower()}_{k}#branch")
    for cell, name, model in devices:
        if model.startswith("sg13_lv"):
            path = f"@n.{INSTANCE[cell]}.{name.lower()}.n{model}"
            out.append(f"echo part {cell} {name} " + " ".join(f"{part} $&{path}[{part}]" for part in PARTS))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff powerdown_output run (run.sp, cells.spice)")
    arguments = parser.parse_args()

    # Write the probed copy beside the run
    folder = arguments.run / "split"
    folder.mkdir(exist_ok=True)
    shutil.copy(corners.spiceinit(), folder / ".spiceinit")
    cells, probes, devices = probe_cells((arguments.run / "cells.spice").read_text())
    (folder / "cells.spice").write_text(cells)
    for item in arguments.run.iterdir():
        if item.name.startswith("cosim") and not (folder / item.name).exists():
            (folder / item.name).symlink_to(item.resolve())
    deck = (arguments.run / "run.sp").read_text()
    control = ["set num_threads=1"] + control_text(probes, devices, 0.28) + control_text(probes, devices, 0.83)
    deck = re.sub(r"\.control\n.*?\.endc", ".control\n" + "\n".join(control) + "\n.endc", deck, flags=re.S)
    (folder / "run.sp").write_text(deck)
    print(f"powerdown_split: {len(probes)} probes on {len(devices)} devices, running ngspice", flush=True)

    # Run and sum the probes by device
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=corners.environment())
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"powerdown_split: ngspice failed, see {folder / 'run.log'}")
    level, table = None, {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["level"]:
            level = words[1]
        elif words[:1] == ["meter"]:
            print(f"\nOUT at {level} V: meter {float(words[1]) * 1e12:.1f} pA into OUT")
        elif words[:1] == ["probe"]:
            key = (level, words[2])
            table.setdefault(key, []).append((words[4], int(words[3]), float(words[5])))
        elif words[:1] == ["part"]:
            parts = dict(zip(words[3::2], (float(value) for value in words[4::2])))
            print(f"  {words[2]:10s} " + " ".join(f"{name}={value * 1e12:.1f}" for name, value in parts.items()
                                                  if abs(value) > 1e-12))
    # Current that leaves the OUT nodes through each device, largest first
    for wanted in ("0.28", "0.83"):
        rows = [(name, sum(current for _, _, current in terms), terms) for (lvl, name), terms in table.items()
                if lvl == wanted]
        rows.sort(key=lambda row: -abs(row[1]))
        total = sum(row[1] for row in rows)
        print(f"\nOUT at {wanted} V: {total * 1e12:.1f} pA leaves the OUT nodes through the devices")
        for name, current, terms in rows:
            if abs(current) > 1e-12:
                detail = " ".join(f"{node}:{k}={value * 1e12:.1f}" for node, k, value in terms)
                print(f"  {name:12s} {current * 1e12:8.1f} pA   {detail}")


if __name__ == "__main__":
    main()
