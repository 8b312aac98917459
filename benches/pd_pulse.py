"""Wake-up after a pd pulse of about one clock cycle on transistors"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, frames  # noqa: E402

INPUT_V = 0.5

# pd rises 20 ns before the clock edge of cycle 8 of the second frame and falls a few ns after
# the next edge, at which pd_sync rises, so that pd_a reaches the bias as a pulse of that length
PULSE_EDGE_NS = converter.frame_start_ns(1) + 8 * converter.CLOCK_NS
PD_LEAD_NS = 20.0
RELEASES_NS = [3.5, 5.5]

# run on to the third strobe after the release, which follows 2.1, 4.1 and 6.1 us after it
RUN_AFTER_US = 6.4


def release_ns(delay_ns):
    return PULSE_EDGE_NS + converter.CLOCK_NS + delay_ns


def pulse_deck(env, delay_ns):
    """The converter with one pd pulse that ends delay_ns after pd_sync rises."""
    release = release_ns(delay_ns)
    stop = release + RUN_AFTER_US * 1e3
    rise = PULSE_EDGE_NS - PD_LEAD_NS
    body = (converter.clock_source()
            + converter.pd_source([(0, 0), (rise, 0), (rise + 0.1, 1), (release, 1), (release + 0.1, 0)])
            + converter.inputs_block([INPUT_V], 0.6))
    control = f"""save {' '.join(converter.CODE_OUTPUTS)} pd_a
tran 1n {stop:.1f}n 0 {converter.MAX_STEP_NS:.0f}n
meas tran pd_a_width trig v(pd_a) val={env['vdd'] / 2:.3f} rise=1 targ v(pd_a) val={env['vdd'] / 2:.3f} fall=1
wrdata codes.txt {' '.join(converter.CODE_OUTPUTS)}"""
    return converter.deck("wake-up after a short pd pulse", env["header"], env["netlist"], ROOT, body, control)


def first_good_us(times, codes, reference, release, corner):
    """Time from the release to the first valid code after which every code is within 1 LSB of
    the reference; the run's length after the release if there is none."""
    after = [(at * 1e9 - release, code) for at, code in zip(times, codes) if at * 1e9 > release]
    for at_ns, code in after:
        print(f"pd_pulse {corner}: valid {at_ns / 1e3:.3f} us after the release at {release:.1f} ns, "
              f"code {code} against {reference}", file=sys.stderr)
    if len(after) < 3:
        raise SystemExit(f"pd_pulse: only {len(after)} valid strobes after the release at {release:.1f} ns")
    good = [abs(code - reference) <= 1 for _, code in after]
    for index in range(len(after)):
        if all(good[index:]):
            return after[index][0] / 1e3
    return RUN_AFTER_US


def main():
    env = converter.signoff_environment("pd_pulse")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])

    # one run a release, in parallel
    def run(delay_ns):
        folder, log = runner.run(f"release{delay_ns:.1f}", pulse_deck(env, delay_ns))
        width = converter.measures(log, ["pd_a_width"])["pd_a_width"] * 1e9
        table = frames.read_table(folder / "codes.txt")
        times = frames.strobes(table["time"], table["valid"], env["vdd"] / 2)
        codes = frames.codes_at_strobes(table, env["vdd"] / 2, converter.CLOCK_NS * 1e-9 / 2)
        return width, times, codes

    with ThreadPoolExecutor(max_workers=len(RELEASES_NS)) as pool:
        results = dict(zip(RELEASES_NS, pool.map(run, RELEASES_NS)))

    # take the code before the pulse as the reference, and time the first good code after it
    worst = 0.0
    for delay_ns in RELEASES_NS:
        width, times, codes = results[delay_ns]
        release = release_ns(delay_ns)
        before = [code for at, code in zip(times, codes) if at * 1e9 < PULSE_EDGE_NS]
        if not before:
            raise SystemExit(f"pd_pulse: no valid strobe before the pulse of release {delay_ns} ns")
        print(f"pd_pulse {env['corner']}: pd_a high for {width:.2f} ns", file=sys.stderr)
        worst = max(worst, first_good_us(times, codes, before[-1], release, env["corner"]))

    # report
    print(f"first_valid_us = {worst:.4f}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
