"""DC transfer of the whole converter on transistors"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, linearity, model  # noqa: E402

TEST_CODES = 15
POINT_RUNS = 3
PROBES_PER_END = 4
BRACKET_LSB = 3


def main():
    env = converter.signoff_environment("dc")
    vref = env["vref"]
    lsb = linearity.lsb_volts(vref)
    runner = converter.Runner(env["dir"], env["header"], env["netlist"], ROOT, env["vdd"], vref)

    # find both end transitions to 1/8 LSB, one search a process
    # The top-node parasitic attenuates the DAC but not the input, so the transitions sit inside
    # their ideal places by the corner's own attenuation, which a short run of the core gives.
    # That places them within a quarter LSB, so two rounds of four probes in 3 LSB reach 1/8 LSB.
    scale = runner.attenuation()
    print(f"dc {env['corner']}: attenuation {scale:.5f}", file=sys.stderr)
    first, last = linearity.ideal_transitions(vref)
    brackets = {
        1: (first * scale - BRACKET_LSB * lsb / 2, first * scale + BRACKET_LSB * lsb / 2),
        linearity.LAST_CODE: (last * scale - BRACKET_LSB * lsb / 2, last * scale + BRACKET_LSB * lsb / 2),
    }
    print(f"dc {env['corner']}: searching the end transitions", file=sys.stderr)
    crossovers = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {target: pool.submit(linearity.search_transitions, runner.convert,
                                    {target: bracket}, lsb / 8, PROBES_PER_END, crossovers=crossovers)
                for target, bracket in brackets.items()}
        found = {target: job.result()[target] for target, job in jobs.items()}
    line = linearity.EndpointLine(found[1], found[linearity.LAST_CODE], vref)
    print(f"dc {env['corner']}: transitions at {line.first:.6f} and {line.last:.6f} V", file=sys.stderr)

    # convert two inputs around each test code's centre
    codes = linearity.spread_codes(TEST_CODES)
    placed = linearity.placed_inputs(line, codes)
    parts = [placed[k::POINT_RUNS] for k in range(POINT_RUNS)]
    with ThreadPoolExecutor(max_workers=POINT_RUNS) as pool:
        results = list(pool.map(lambda part: runner.convert([v for _, v in part]), parts))
    outputs = [None] * len(placed)
    for k, part_codes in enumerate(results):
        outputs[k::POINT_RUNS] = part_codes
    for (code, value), out in zip(placed, outputs):
        print(f"dc {env['corner']}: {value * 1e3:+10.4f} mV -> {out:4d} (centre {code})", file=sys.stderr)

    # Run the model, fed by this corner's block runs, on every input that the transistors
    # converted. The transient has no device noise, so the model's noise is off too.
    print(f"dc {env['corner']}: model on {len(runner.history)} inputs", file=sys.stderr)
    parameters = model.parameter_file(runner, env, noise=False)
    values = [value for value, _ in runner.history]
    model_codes, model_cpu = model.convert_dc(env["dir"], parameters, values, seed=1)
    differences = [abs(int(ours) - code) for ours, (_, code) in zip(model_codes, runner.history)]
    with open(Path(env["dir"]) / "dc_points.txt", "w") as points:
        points.write(f"# first and last transitions {line.first:.7f} {line.last:.7f} V\n")
        points.write("# input_v transistor_code model_code\n")
        for value, ours, (_, code) in zip(values, model_codes, runner.history):
            points.write(f"{value:.7f} {code} {ours}\n")
    worst = max(range(len(differences)), key=differences.__getitem__)
    print(f"dc {env['corner']}: model differs most at {values[worst] * 1e3:+.4f} mV "
          f"({model_codes[worst]} against {runner.history[worst][1]})", file=sys.stderr)

    # report
    print(f"inl_lsb = {linearity.inl_figure(placed, outputs)}")
    print(f"model_error_lsb = {max(differences)}")
    print(f"offset_lsb = {line.offset_lsb():.4f}")
    print(f"gain_error_lsb = {line.gain_error_lsb():.4f}")
    extremes = runner.extremes
    print(f"top_min_v = {extremes.decide['top'][0]:.4f}")
    print(f"top_max_v = {extremes.decide['top'][1]:.4f}")
    print(f"mid_min_v = {extremes.decide['mid'][0]:.4f}")
    print(f"mid_max_v = {extremes.decide['mid'][1]:.4f}")
    print(f"plate_min_v = {extremes.decide['plate'][0]:.4f}")
    print(f"plate_max_v = {extremes.decide['plate'][1]:.4f}")
    print(f"preset_min_v = {extremes.preset['plate'][0]:.4f}")
    print(f"preset_max_v = {extremes.preset['plate'][1]:.4f}")
    print(f"preset_top_min_v = {extremes.preset['top'][0]:.4f}")
    print(f"preset_top_max_v = {extremes.preset['top'][1]:.4f}")
    print(f"preset_mid_min_v = {extremes.preset['mid'][0]:.4f}")
    print(f"preset_mid_max_v = {extremes.preset['mid'][1]:.4f}")
    print(f"vref_error_lsb = {extremes.vref_error / lsb:.4f}")
    print(f"attenuation = {scale:.5f}")
    print(f"crossover_lsb = {max(crossovers.values(), default=0.0) / lsb:.4f}")
    print(f"frames = {runner.frames}")
    print(f"cpu_s = {runner.cpu_seconds + model_cpu:.1f}")


if __name__ == "__main__":
    main()
