#!/usr/bin/env python3
"""gm/ID tables of the kit transistors."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"

CORNERS = {
    "tt_1v80_27C": ("tt", 1.80, 27),
    "ss_1v62_m40C": ("ss", 1.62, -40),
    "ss_1v62_125C": ("ss", 1.62, 125),
    "ff_1v98_125C": ("ff", 1.98, 125),
}

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.35, 0.5, 1, 2]),
    "pfet_01v8": (-1, [0.15, 0.35, 0.5, 1, 2]),
    "nfet_01v8_lvt": (+1, [0.15, 0.35, 0.5, 1, 2]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2]),
}

STEP = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg"]


def deck(device, corner):
    process, vdd, temp = CORNERS[corner]
    sign, lengths = DEVICES[device]
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        f"gm/ID sweep of {device} at {corner}",
        f'.lib "{lib}" {process}',
        f".temp {temp}",
        f"vd d 0 {sign * vdd / 2}",
        "vg g 0 0",
    ]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w=1 l={length} nf=1 "
                     "ad=0.29 as=0.29 pd=2.58 ps=2.58")
        vectors += [f"@m.xm{index}.msky130_fd_pr__{device}[{q}]" for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * vdd} {sign * STEP}",
        f"wrdata {device}_{corner}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(device, corner):
    sign, lengths = DEVICES[device]
    data = np.loadtxt(OUT / f"{device}_{corner}.dat")
    rows = []
    for index, length in enumerate(lengths):
        columns = data[:, 1 + 4 * index: 5 + 4 * index]
        ident, gm, gds, cgg = np.abs(columns).T
        # Keep points with real current only
        keep = ident > 1e-12
        vgs = np.abs(data[:, 0])[keep]
        ident, gm, gds, cgg = ident[keep], gm[keep], gds[keep], cgg[keep]
        for row in zip(vgs, ident, gm / ident, gm / gds, gm / (2 * np.pi * cgg), cgg):
            rows.append((length, *row))
    return rows


def run(job):
    device, corner = job
    stem = f"{device}_{corner}"
    (OUT / f"{stem}.sp").write_text(deck(device, corner))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=OUT,
                            capture_output=True, text=True)
    (OUT / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (OUT / f"{stem}.dat").exists():
        return stem, False, f"ngspice failed, see build/sizing/{stem}.log"
    rows = table(device, corner)
    if not rows:
        return stem, False, "no rows"
    path = OUT / f"gmid_{stem}.csv"
    with path.open("w") as csv:
        csv.write("l_um,vgs,id_per_um,gm_id,gm_gds,ft_hz,cgg_f_per_um\n")
        for row in rows:
            csv.write("%g,%.3f,%.5e,%.4f,%.4g,%.4e,%.4e\n" % row)
    return stem, True, f"{len(rows)} rows"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    failures = 0
    # Run two simulations at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        for done, (stem, ok, status) in enumerate(pool.map(run, jobs), 1):
            print(f"[{done}/{len(jobs)}] {stem}: {status}", flush=True)
            failures += not ok
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
