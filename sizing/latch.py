#!/usr/bin/env python3
"""StrongARM regeneration time against cross-coupled device width."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing" / "latch"

CORNER = "ss_1v62_125C"
PROCESS, VDD, TEMP = "ss", 1.62, 125
WIDTHS = [0.42, 0.7, 1, 1.5, 2, 3]
INPUTS = [60e-6, 6e-3]
PERIOD = 125e-9

# Same devices as cells/strongarm.spice, with the cross-coupled width as a parameter
LATCH = """\
.subckt latch avdd vss clk_cmp inp inn outp outn wc=1
xckp clkb clk_cmp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn clkb clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail ts clkb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp dia inp ts avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dib inn ts avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcda dia vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcdb dib vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcpa xa xb dia avdd sky130_fd_pr__pfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xcpb xb xa dib avdd sky130_fd_pr__pfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xcna xa xb vss vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xcnb xb xa vss vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrda dia clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdb dib clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixan xab xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixap xab xa avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xixbn xbb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixbp xbb xb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoutp1 outp xbb outpm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoutp2 outpm outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoutp1 outp xbb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoutp2 outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoutn1 outn xab outnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoutn2 outnm outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoutn1 outn xab avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoutn2 outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
"""


def deck():
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    half = PERIOD / 2
    lines = [
        f"latch regeneration at {CORNER}",
        f'.lib "{lib}" {PROCESS}',
        f".temp {TEMP}",
        ".options reltol=1e-6",
        LATCH,
        f"vdd avdd 0 {VDD}",
        f"vck ck 0 pulse(0 {VDD} {half} 100p 100p {half - 100e-12} {PERIOD} 2)",
        "rck ck clk 100",
    ]
    measures = []
    for index, amplitude in enumerate(INPUTS):
        # Set the latch low with a 10 mV trial, then decide the small one high
        lines.append(f"vip{index} ip{index} 0 pwl(0 0.445 130n 0.445 140n {0.45 + amplitude / 2})")
        lines.append(f"vin{index} in{index} 0 pwl(0 0.455 130n 0.455 140n {0.45 - amplitude / 2})")
        lines.append(f"rip{index} ip{index} inp{index} 100")
        lines.append(f"rin{index} in{index} inn{index} 100")
        for column, width in enumerate(WIDTHS):
            name = f"{index}_{column}"
            lines.append(f"x{name} avdd 0 clk inp{index} inn{index} op{name} on{name} latch wc={width}")
            lines.append(f"cop{name} op{name} 0 5f")
            lines.append(f"con{name} on{name} 0 5f")
            measures.append(f"meas tran d{name} trig v(clk) val={VDD / 2} rise=2 "
                            f"targ v(op{name}) val={VDD / 2} rise=1 td=180n")
    lines += [".control", "set num_threads=1", "tran 10p 260n"]
    lines += measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    # Select the kit's model bins as signoff does
    (OUT / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (OUT / "latch.sp").write_text(deck())
    print(f"latch: simulating {len(WIDTHS)} widths at {CORNER}", flush=True)
    result = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=OUT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUT / "latch.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"latch: ngspice failed with code {result.returncode}, see build/sizing/latch/latch.log")

    # Read each delay, and fail on any that is missing
    delays = {}
    for match in re.finditer(r"^d(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        delays[int(match[1]), int(match[2])] = float(match[3])
    missing = [(i, c) for i in range(len(INPUTS)) for c in range(len(WIDTHS)) if (i, c) not in delays]
    if missing:
        sys.exit(f"latch: {len(missing)} delays not measured, see build/sizing/latch/latch.log")

    # Regeneration constant from two input amplitudes, delay = t0 + tau ln(v1 / vin)
    path = OUT.parent / f"latch_{CORNER}.csv"
    ratio = INPUTS[1] / INPUTS[0]
    with path.open("w") as csv:
        csv.write("w_cross_um,delay_60uv_ns,delay_6mv_ns,tau_ps\n")
        for column, width in enumerate(WIDTHS):
            small, large = delays[0, column], delays[1, column]
            tau = (small - large) / math.log(ratio)
            csv.write(f"{width:g},{small * 1e9:.3f},{large * 1e9:.3f},{tau * 1e12:.1f}\n")
            print(f"latch: w = {width:g} um, {small * 1e9:.3f} ns at 60 uV, tau {tau * 1e12:.1f} ps",
                  flush=True)
    print(f"latch: wrote build/sizing/{path.name}")


if __name__ == "__main__":
    main()
