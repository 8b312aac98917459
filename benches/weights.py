"""Bit weights, INL and DNL of the capacitor arrays"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, weights  # noqa: E402

FREQUENCY = 1e3
SIDES = ("p", "n")


def deck(env):
    vdd = env["vdd"]
    drivers = []
    for side in SIDES:
        for bit in range(9, -1, -1):
            drivers += [f"vd{side}{bit} d{side}{bit}_src 0 {vdd}", f"rd{side}{bit} d{side}{bit}_src d{side}{bit} 100"]
    inputs = {side: " ".join(f"d{side}{bit}" for bit in range(9, -1, -1)) for side in SIDES}

    # Take each weight as the charge that one plate at vref sends into a top node held at the
    # common mode, less the charge with every plate low, which is the coupling of the vref source
    # through the off devices' wells and would not be there with vref at DC.
    steps = []
    for bit in [None] + list(range(10)):
        for side in SIDES:
            for other in range(10):
                steps.append(f"alter vd{side}{other} dc = {0 if other == bit else vdd}")
        name = "base" if bit is None else f"b{bit}"
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for side in SIDES:
            steps.append(f"let q_{name}_{side} = imag(i(vtop_{side}))/(2*pi*{FREQUENCY:g})")
            steps.append(f'echo "q_{name}_{side} = $&q_{name}_{side}"')
    return f"""cdac weights at the top node
.include {env['header']}
.include {env['netlist']}
vref vref 0 dc {env['vref']} ac 1
vreset reset_src 0 0
rreset reset_src reset 100
vreset_b reset_b_src 0 {vdd}
rreset_b reset_b_src reset_b 100
vtop_p top_p 0 {env['vref'] / 2}
vtop_n top_n 0 {env['vref'] / 2}
{chr(10).join(drivers)}
xdac_p vref 0 top_p mid_p 0 reset reset_b {inputs['p']} cdac
xdac_n vref 0 top_n mid_n vref reset reset_b {inputs['n']} cdac
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def main():
    env = converter.signoff_environment("weights")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])
    _, log = runner.run("weights", deck(env))
    names = [f"q_{name}_{side}" for name in ["base"] + [f"b{bit}" for bit in range(10)] for side in SIDES]
    charges = converter.measures(log, names)

    # weights of bits 0 to 9, each side and the differential pair
    side_weights = {side: np.array([abs(charges[f"q_b{bit}_{side}"] - charges[f"q_base_{side}"])
                                    for bit in range(10)]) for side in SIDES}
    pair = side_weights["p"] + side_weights["n"]
    inl, dnl = weights.endpoint_linearity(pair)
    lsb = pair.sum() / 1023
    for bit in range(9, -1, -1):
        print(f"weights {env['corner']}: b{bit} {pair[bit] / lsb:9.4f} LSB "
              f"(p {side_weights['p'][bit] * 1e15:8.3f} fF, n {side_weights['n'][bit] * 1e15:8.3f} fF)", file=sys.stderr)
        print(f"w{bit}_lsb = {pair[bit] / lsb:.5f}")
    print(f"inl_lsb = {np.abs(inl).max():.4f}")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"worst_inl_code = {int(np.abs(inl).argmax())}")
    print(f"worst_dnl_code = {int(np.abs(dnl).argmax()) + 1}")
    print(f"unit_ff = {side_weights['p'][5] * 1e15:.3f}")
    spread = np.sqrt(np.mean([weights.unit_sigma(side_weights[side]) ** 2 for side in SIDES]))
    print(f"unit_sigma_pct = {100 * spread:.4f}")
    print(f"cpu_s = {runner.cpu_seconds:.2f}")


if __name__ == "__main__":
    main()
