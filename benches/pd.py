"""Power-down current on transistors"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, supplies  # noqa: E402

PD_NS = 1500.0
CLOCK_AFTER_PD = 7
SLEEP_NS = 10000.0
WINDOW_NS = 1000.0


def main():
    env = converter.signoff_environment("pd")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])

    # stop the clock seven cycles after pd rises, as the clk port allows, once the return has run
    last_edge = converter.FIRST_EDGE_NS + converter.CLOCK_NS * (
        (PD_NS - converter.FIRST_EDGE_NS) // converter.CLOCK_NS + CLOCK_AFTER_PD)
    stop = PD_NS + SLEEP_NS
    body = (converter.clock_source(stop_ns=last_edge + 1.0)
            + converter.pd_source([(0, 0), (PD_NS, 0), (PD_NS + 0.1, 1)])
            + converter.inputs_block([0.3], 0.6))
    window = f"from={stop - WINDOW_NS:.1f}n to={stop:.1f}n"
    control = f"""save i(vavdd) i(vref_src) i(vdvdd) i(vdvdd_logic) pd_a track preset mid_reset
tran 1n {stop:.1f}n 0 {converter.MAX_STEP_NS:.0f}n
meas tran i_avdd avg i(vavdd) {window}
meas tran i_vref avg i(vref_src) {window}
meas tran i_dvdd avg i(vdvdd) {window}
meas tran i_logic avg i(vdvdd_logic) {window}
meas tran pd_a_end find v(pd_a) at={stop:.1f}n
meas tran track_end find v(track) at={stop:.1f}n
meas tran preset_end find v(preset) at={stop:.1f}n
meas tran mid_reset_end find v(mid_reset) at={stop:.1f}n"""
    deck = converter.deck("power-down current", env["header"], env["netlist"], ROOT, body, control, logic="cells")
    _, log = runner.run("pd", deck)
    values = converter.measures(log, ["i_avdd", "i_vref", "i_dvdd", "i_logic", "pd_a_end", "track_end",
                                      "preset_end", "mid_reset_end"])
    if values["pd_a_end"] < env["vdd"] / 2:
        raise SystemExit(f"pd: pd_a is low at the end of the sleep ({values['pd_a_end']:.3f} V)")
    parked = (values["track_end"] < env["vdd"] / 2 and values["preset_end"] > env["vdd"] / 2
              and values["mid_reset_end"] > env["vdd"] / 2)
    if not parked:
        raise SystemExit("pd: the controller did not park at the preset before the clock stopped")

    # currents that each supply delivers
    drawn = {name: supplies.drawn_amps(values[f"i_{name}"], name) * 1e6
             for name in ("avdd", "vref", "dvdd", "logic")}
    analog = drawn["avdd"] + drawn["vref"]
    logic = drawn["dvdd"] + drawn["logic"]
    print(f"pd {env['corner']}: avdd {drawn['avdd']:.4f} uA, vref {drawn['vref']:.4f} uA, "
          f"interface {drawn['dvdd']:.4f} uA, controller {drawn['logic']:.4f} uA", file=sys.stderr)
    print(f"analog_ua = {analog:.4f}")
    print(f"logic_ua = {logic:.4f}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
