"""Converter model fed by block runs: spectrum near Nyquist and ramp linearity"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mossplit import converter, linearity, model, ramp, spectrum  # noqa: E402

RAMP_OVERRANGE_LSB = 8


def main():
    env = converter.signoff_environment("model")
    folder = Path(env["dir"])
    # A run without mismatch has no seed, and its noise takes seed 1.
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    runner = converter.Runner(folder, env["header"], env["netlist"], ROOT, env["vdd"], env["vref"])

    # block runs
    print(f"model {env['corner']}: block runs", file=sys.stderr)
    figures = model.block_figures(runner, env)
    parameters = folder / "model_parameters.txt"
    model.write_parameters(parameters, figures)

    # sine near Nyquist
    print(f"model {env['corner']}: {model.SINE_RECORD}-point sine", file=sys.stderr)
    codes, sine_cpu = model.convert_sine(folder, parameters, seed)
    sndr, sfdr = spectrum.figures(codes, model.SINE_CYCLES)

    # fine ramp over the whole range
    lsb = linearity.lsb_volts(env["vref"])
    step = lsb / model.RAMP_STEPS_PER_LSB
    start = -env["vref"] - RAMP_OVERRANGE_LSB * lsb
    inputs = start + step * np.arange(int(2 * (env["vref"] + RAMP_OVERRANGE_LSB * lsb) / step))
    print(f"model {env['corner']}: ramp of {len(inputs)} points", file=sys.stderr)
    ramp_codes, ramp_cpu = model.convert_dc(folder, parameters, inputs, seed)
    inl, dnl = ramp.endpoint_linearity(ramp.transitions(ramp_codes, start, step))
    lost = ramp.unreached_codes(ramp_codes, inputs, -env["vref"], env["vref"])
    print(f"model {env['corner']}: codes that no input inside +-{env['vref']} V reaches: "
          f"{lost.tolist()}", file=sys.stderr)

    # report
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"inl_lsb = {np.abs(inl).max():.4f}")
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"lost_codes = {len(lost)}")
    print(f"offset_mv = {figures['offset'] * 1e3:.3f}")
    print(f"comparator_noise_uv = {figures['comparator_noise'] * 1e6:.1f}")
    print(f"ron_max_ohm = {max(max(values) for values in figures['ron'].values()):.1f}")
    spread = max(max(values) - min(values) for values in figures["open_ns"].values())
    print(f"open_spread_ns = {spread:.3f}")
    print(f"mid_parasitic_units = {figures['c_mid']['p'] / figures['c_bit']['p'][0]:.4f}")
    print(f"cpu_s = {runner.cpu_seconds + sine_cpu + ramp_cpu:.1f}")


if __name__ == "__main__":
    main()
