"""Codes of a few DC inputs on transistors"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter  # noqa: E402

INPUTS_MV = [-1100.0, -300.0, 0.0, 1100.0]


def main():
    env = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "dir", "vdd", "vref", "corner")}
    if None in env.values():
        sys.exit("codes: run this bench through signoff")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, float(env["vdd"]), float(env["vref"]))
    codes = runner.convert([v / 1e3 for v in INPUTS_MV])
    lsb_mv = 2e3 * float(env["vref"]) / 1024
    for value, code in zip(INPUTS_MV, codes):
        print(f"codes {env['corner']}: {value:+8.1f} mV -> {code:4d} (ideal {int(value / lsb_mv + 512)})", file=sys.stderr)
    for index, code in enumerate(codes):
        print(f"code{index} = {code}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
