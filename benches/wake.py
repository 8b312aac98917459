"""Wake-up from power-down on transistors"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, frames  # noqa: E402

RELEASE_NS = 1000.0
INPUT_V = 0.5

# Enter power-down again in cycle 8 of the fourth frame, so that it aborts a conversion,
# change the input in the sleep and release once more. Each release falls between clock edges.
ENTRY_NS = 8200.0
SLEEP_INPUT_NS = 9500.0
SECOND_INPUT_V = -0.5
SECOND_RELEASE_NS = 11000.0
FRAMES_AFTER = 3
TRACK_FALL_NS = 812.5
FIRST_VALID_NS = 2062.5

# nodes kept for the datasheet's wake-up plot
WAVES = ["pd_pin", "track", "xcore.ibias", "xcore.top_p", "xcore.top_n", "valid"]

# the boost capacitors start where a long sleep could leave them
LONG_SLEEP = ["xcore.xboot_p.top", "xcore.xboot_p.bottom", "xcore.xboot_n.top", "xcore.xboot_n.bottom"]


def input_source(name, sign):
    """One side of the input through 100 ohm, stepped in the second sleep."""
    before = 0.6 + sign * INPUT_V / 2
    after = 0.6 + sign * SECOND_INPUT_V / 2
    return (f"v{name}_src {name}_src 0 pwl(0 {before:.4f} {SLEEP_INPUT_NS}n {before:.4f} "
            f"{SLEEP_INPUT_NS + 10}n {after:.4f})\nr{name} {name}_src {name} 100\n")


def checked_codes(times, codes, since_ns, until_ns, corner):
    """Codes strobed between two times, each within 1 LSB of the last of them; None if not."""
    picked = [(at, code) for at, code in zip(times, codes) if since_ns < at * 1e9 < until_ns]
    if len(picked) < 3:
        raise SystemExit(f"wake: only {len(picked)} valid strobes after the release at {since_ns:.0f} ns")
    settled = picked[-1][1]
    for at, code in picked:
        print(f"wake {corner}: valid at {at * 1e6 - since_ns / 1e3:.3f} us after the release at "
              f"{since_ns / 1e3:.1f} us, code {code}", file=sys.stderr)
    wrong = [code for _, code in picked if abs(code - settled) > 1]
    if wrong:
        print(f"wake {corner}: codes {wrong} are more than 1 LSB from the settled {settled}", file=sys.stderr)
        return None
    return picked


def main():
    env = converter.signoff_environment("wake")
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])
    stop = SECOND_RELEASE_NS + 250.0 + FRAMES_AFTER * converter.FRAME_NS
    pd = [(0, 1), (RELEASE_NS, 1), (RELEASE_NS + 0.1, 0), (ENTRY_NS, 0), (ENTRY_NS + 0.1, 1),
          (SECOND_RELEASE_NS, 1), (SECOND_RELEASE_NS + 0.1, 0)]
    body = (converter.clock_source() + converter.pd_source(pd)
            + input_source("vinp", +1) + input_source("vinn", -1)
            + ".ic " + " ".join(f"v({node})=0" for node in LONG_SLEEP) + "\n")

    # extremes from the entry to the first sample after the release, and to its valid code
    sampled = SECOND_RELEASE_NS + TRACK_FALL_NS
    delivered = SECOND_RELEASE_NS + FIRST_VALID_NS
    nodes = [node for group in converter.ARRAY_NODES.values() for node in group]
    control = f"""save {' '.join(converter.CODE_OUTPUTS)} {' '.join(WAVES)} {' '.join(nodes)}
tran 1n {stop:.1f}n 0 {converter.MAX_STEP_NS:.0f}n
{converter.span_measures("sleep", ENTRY_NS, sampled)}
{converter.span_measures("rewake", ENTRY_NS, delivered)}
wrdata codes.txt {' '.join(converter.CODE_OUTPUTS)}
wrdata waves.txt {' '.join(WAVES)}"""
    deck = converter.deck("wake-up from power-down", env["header"], env["netlist"], ROOT, body, control)
    folder, log = runner.run("wake", deck)

    # time and check every valid code against the settled one of its release
    table = frames.read_table(folder / "codes.txt")
    times = frames.strobes(table["time"], table["valid"], env["vdd"] / 2)
    codes = frames.codes_at_strobes(table, env["vdd"] / 2, converter.CLOCK_NS * 1e-9 / 2)
    first = checked_codes(times, codes, RELEASE_NS, ENTRY_NS, env["corner"])
    second = checked_codes(times, codes, SECOND_RELEASE_NS, stop, env["corner"])
    if first is None or second is None:
        print("wrong_codes = 1")
        return
    if abs(second[0][0] * 1e9 - SECOND_RELEASE_NS - FIRST_VALID_NS) > 5.0:
        raise SystemExit(f"wake: the first code after the second release came at {second[0][0] * 1e6:.3f} us")
    sleep = converter.span_extremes(log, "sleep")
    rewake = converter.span_extremes(log, "rewake")

    # report
    print(f"first_valid_us = {(first[0][0] * 1e9 - RELEASE_NS) / 1e3:.4f}")
    print(f"sleep_plate_min_v = {sleep['plate'][0]:.4f}")
    print(f"sleep_plate_max_v = {sleep['plate'][1]:.4f}")
    print(f"sleep_top_min_v = {rewake['top'][0]:.4f}")
    print(f"sleep_top_max_v = {rewake['top'][1]:.4f}")
    print(f"sleep_mid_min_v = {rewake['mid'][0]:.4f}")
    print(f"sleep_mid_max_v = {rewake['mid'][1]:.4f}")
    print(f"cpu_s = {runner.cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
