"""Codes of a few DC inputs on transistors"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter  # noqa: E402

INPUTS_MV = [-1100.0, -300.0, 0.0, 1100.0]


def main():
    env = converter.signoff_environment("codes")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])
    codes = runner.convert([v / 1e3 for v in INPUTS_MV])
    lsb_mv = 2e3 * env["vref"] / 1024
    for value, code in zip(INPUTS_MV, codes):
        print(f"codes {env['corner']}: {value:+8.1f} mV -> {code:4d} (ideal {int(value / lsb_mv + 512)})", file=sys.stderr)
    for index, code in enumerate(codes):
        print(f"code{index} = {code}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
