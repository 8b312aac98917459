#!/usr/bin/env python3
"""Settling of the bottom-plate drivers against width and load"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"

CORNER = ("ss", 1.62, 125)
VREF = 1.2
UNIT_UM = 12
LOADS = [1, 2, 4, 8, 16]
DEVICES = {
    "pfet_01v8_lvt": [0.75, 1.5, 3, 6, 12, 18, 36],
    "nfet_01v8": [0.42, 0.5, 0.9, 1.8, 2.7, 5.4],
}
LENGTH = {"pfet_01v8_lvt": 0.35, "nfet_01v8": 0.15}
EDGE_NS = 5.0
STOP_NS = 80.0
# 0.1 LSB of a 2.4 V differential range, against the 1.2 V plate swing
SETTLED = 0.1 * 2.4 / 1024 / VREF


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck():
    process, vdd, temp = CORNER
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"driver settling at {process} {vdd} V {temp} C", f'.lib "{lib}" {process}', f".temp {temp}",
             f"vref vref 0 {VREF}", f"vdd vdd 0 {vdd}",
             f"vup up_src 0 pwl(0 {vdd} {EDGE_NS}n {vdd} {EDGE_NS + 0.1}n 0)", "rup up_src up 100",
             f"vdown down_src 0 pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + 0.1}n {vdd})", "rdown down_src down 100"]
    names = []
    for device, widths in DEVICES.items():
        for width in widths:
            for units in LOADS:
                name = f"{device}_{width:g}_{units}".replace(".", "p")
                plate = f"plate_{name}"
                if device.startswith("pfet"):
                    # the PMOS lifts a plate that the NMOS of its own driver held low
                    lines.append(f"xd_{name} {plate} up vref vref sky130_fd_pr__{device} w={width:g} l={LENGTH[device]} {junctions(width)}")
                    lines.append(f"xh_{name} {plate} up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}")
                else:
                    lines.append(f"xd_{name} {plate} down 0 0 sky130_fd_pr__{device} w={width:g} l={LENGTH[device]} {junctions(width)}")
                    lines.append(f"xh_{name} {plate} down vref vref sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 {junctions(0.75)}")
                lines.append(f"xc_{name} {plate} 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM} l={UNIT_UM * units}")
                names.append((device, width, units, plate))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(plate for *_, plate in names),
              f"tran 0.05n {STOP_NS}n",
              "wrdata drivers.dat " + " ".join(plate for *_, plate in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def settle_ns(time, wave):
    final = wave[-1]
    outside = np.flatnonzero(np.abs(wave - final) > SETTLED * VREF)
    if outside.size == 0 or outside[-1] + 1 >= len(time):
        raise ValueError("the plate never settles inside the run")
    return (time[outside[-1] + 1] - EDGE_NS * 1e-9) * 1e9


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    text, names = deck()
    (OUT / "drivers.sp").write_text(text)
    print(f"drivers: {len(names)} driver and load pairs at {CORNER}", flush=True)
    result = subprocess.run(["ngspice", "-b", "drivers.sp"], cwd=OUT, capture_output=True, text=True)
    (OUT / "drivers.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (OUT / "drivers.dat").exists():
        sys.exit("drivers: ngspice failed, see build/sizing/drivers.log")
    data = np.loadtxt(OUT / "drivers.dat", skiprows=1)
    time = data[:, 0]
    path = OUT / "driver_settling_ss_1v62_125C.csv"
    with path.open("w") as table:
        table.write("device,w_um,units,settle_ns\n")
        for column, (device, width, units, _) in enumerate(names, start=1):
            table.write(f"{device},{width:g},{units},{settle_ns(time, data[:, column]):.2f}\n")
    print(f"drivers: table in {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
