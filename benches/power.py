"""Power at 500 kS/s on transistors"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, supplies  # noqa: E402

WARM_UP_FRAMES = 1
MEASURED_FRAMES = 2
INPUTS_V = [-0.7, 0.3, -0.7]


def main():
    env = converter.signoff_environment("power")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])

    # Measure two frames after a warm-up frame, with the analog awake from the start. The first
    # frame after reset charges the array from its initial state, which is no frame of a burst.
    start = converter.frame_start_ns(WARM_UP_FRAMES)
    stop = converter.frame_start_ns(WARM_UP_FRAMES + MEASURED_FRAMES)
    body = converter.clock_source() + converter.pd_source([(0, 0)]) + converter.inputs_block(INPUTS_V, 0.6)
    window = f"from={start:.1f}n to={stop:.1f}n"
    control = f"""save i(vavdd) i(vref_src) i(vdvdd) i(vdvdd_logic) valid
tran 1n {stop + 10:.1f}n 0 {converter.MAX_STEP_NS:.0f}n
meas tran i_avdd avg i(vavdd) {window}
meas tran i_vref avg i(vref_src) {window}
meas tran i_dvdd avg i(vdvdd) {window}
meas tran i_logic avg i(vdvdd_logic) {window}
meas tran first_valid when v(valid)={env['vdd'] / 2} rise=1"""
    deck = converter.deck("power at 500 kS/s", env["header"], env["netlist"], ROOT, body, control, logic="cells")
    _, log = runner.run("power", deck)
    values = converter.measures(log, ["i_avdd", "i_vref", "i_dvdd", "i_logic", "first_valid"])

    # power that each supply delivers
    watts = supplies.power_watts(
        {"avdd": values["i_avdd"], "dvdd": values["i_dvdd"], "logic": values["i_logic"], "vref": values["i_vref"]},
        {"avdd": env["vdd"], "dvdd": env["vdd"], "logic": env["vdd"], "vref": env["vref"]})
    avdd = watts["avdd"] * 1e6
    dvdd = (watts["dvdd"] + watts["logic"]) * 1e6
    vref = watts["vref"] * 1e6
    print(f"power {env['corner']}: avdd {avdd:.2f} uW, dvdd {dvdd:.2f} uW, vref {vref:.2f} uW", file=sys.stderr)
    print(f"avdd_uw = {avdd:.3f}")
    print(f"dvdd_uw = {dvdd:.3f}")
    print(f"vref_uw = {vref:.3f}")
    print(f"total_uw = {avdd + dvdd + vref:.3f}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
