"""Block runs that feed the converter model, and runs of the model"""

from pathlib import Path

import numpy as np

from mossplit import converter

FREQUENCY = 1e3
SIDES = ("p", "n")
PRESET = 0b10_0000_0000
TOP_VOLTS = np.round(np.arange(-0.1, 1.31, 0.1), 3)
SAMPLE_VOLTS = (0.06, 0.33, 0.6, 0.87, 1.14)
SLOPE_V_PER_NS = 2e-3
RAMP_NS = 20.0
TRACK_RISE_NS = 5.0
TRACK_NS = 35.0
SAMPLE_PERIOD_NS = 100.0
HOLD_READ_NS = 15.0
LAG_READ_NS = 2.0
SINE_BINARY = "build/model/sine"
DC_BINARY = "build/model/dc"
SINE_RECORD = 4096
SINE_CYCLES = 2039
RAMP_STEPS_PER_LSB = 32


def include_deck(title, env, body):
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
{body}
.end
"""


def driver_levels(codes, vdd):
    """Driver input sources for a code a side. P takes the trial inverted and N as it is,
    so the P plates follow the trial and the N plates its complement."""
    lines = []
    for side in SIDES:
        for bit in range(10):
            high = bool(codes[side] >> bit & 1) != (side == "p")
            lines.append(f"alter vd{side}{bit} dc = {vdd if high else 0}")
    return lines


def array_deck(env):
    """Front end with its top and mid nodes held: bit, bridge and mid capacitances from a
    1 kHz AC reference, then the top node's capacitance along the differential path."""
    sources = [f"vd{side}{bit} d{side}{bit} 0 0" for side in SIDES for bit in range(10)]
    inputs = {side: " ".join(f"d{side}{bit}" for bit in range(9, -1, -1)) for side in SIDES}
    vdd = env["vdd"]
    steps = ["set num_threads=1"]

    # Take each bit's capacitance as the charge that its plate alone at vref sends into the held
    # node, less the charge with every plate low (the reference's coupling through the drivers).
    steps.append("alter @vref[acmag] = 1")
    for bit in [None] + list(range(10)):
        name = "base" if bit is None else f"b{bit}"
        high = {side: (0 if bit is None else 1 << bit) for side in SIDES}
        # a plate at vref needs its driver input low
        for side in SIDES:
            for other in range(10):
                steps.append(f"alter vd{side}{other} dc = {0 if high[side] >> other & 1 else vdd}")
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for side in SIDES:
            for node in ("top", "mid"):
                steps += [f"let q_{name}_{node}_{side} = imag(i(v{node}_{side}))/(2*pi*{FREQUENCY:g})",
                          f'echo "q_{name}_{node}_{side} = $&q_{name}_{node}_{side}"']
    steps.append("alter @vref[acmag] = 0")

    # bridge and mid node from an AC mid voltage, array at preset
    steps += driver_levels({"p": PRESET, "n": PRESET}, vdd)
    steps += ["alter @vmid_p[acmag] = 1", "alter @vmid_n[acmag] = 1",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for side in SIDES:
        for node in ("top", "mid"):
            steps += [f"let q_midac_{node}_{side} = imag(i(v{node}_{side}))/(2*pi*{FREQUENCY:g})",
                      f'echo "q_midac_{node}_{side} = $&q_midac_{node}_{side}"']
    steps += ["alter @vmid_p[acmag] = 0", "alter @vmid_n[acmag] = 0"]

    # Drive the tops in antiphase about the common mode, as the conversion moves them, so that
    # the preamp pair's coupling between its gates counts along that path.
    steps += ["alter @vtop_p[acmag] = 1", "alter @vtop_n[acmag] = -1"]
    for index, volts in enumerate(TOP_VOLTS):
        steps += [f"alter vtop_p dc = {volts:.3f}", f"alter vtop_n dc = {float(env['vref']) - volts:.3f}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_top_{index}_p = imag(i(vtop_p))/(2*pi*{FREQUENCY:g})",
                  f"let c_top_{index}_n = -imag(i(vtop_n))/(2*pi*{FREQUENCY:g})",
                  f'echo "c_top_{index}_p = $&c_top_{index}_p"',
                  f'echo "c_top_{index}_n = $&c_top_{index}_n"']
    newline = "\n"
    body = f"""vdd avdd 0 {{vdd}}
vpd pd 0 0
vref vref 0 dc {{vref}} ac 0
vtrack track 0 0
vreset reset 0 0
vreset_b reset_b 0 {{vdd}}
vclk_cmp clk_cmp 0 0
vin_held vin_held 0 {{vref/2}}
{newline.join(sources)}

* top and mid nodes held
vtop_p top_p 0 dc {{vref/2}} ac 0
vtop_n top_n 0 dc {{vref/2}} ac 0
vmid_p mid_p 0 dc 0 ac 0
vmid_n mid_n 0 dc {{vref}} ac 0

* front end as in the core, with the core's wire estimate on each top node
xdac_p vref 0 top_p mid_p 0 reset reset_b {inputs['p']} cdac
xdac_n vref 0 top_n mid_n vref reset reset_b {inputs['n']} cdac
xboot_p avdd 0 track vin_held top_p bootstrap
xboot_n avdd 0 track vin_held top_n bootstrap
xpre_p avdd 0 0 avdd vin_held top_p pretrack
xpre_n avdd 0 0 avdd vin_held top_n pretrack
ctop_p top_p 0 8f
ctop_n top_n 0 8f
xbias avdd 0 pd ibias bias
xpreamp avdd 0 pd top_p top_n pre_p pre_n ibias preamp
xlatch avdd 0 clk_cmp pre_p pre_n latch_p latch_n strongarm

.control
{newline.join(steps)}
.endc"""
    return include_deck("front-end charge at the top nodes", env, body)


def array_names():
    names = [f"q_{name}_{node}_{side}" for name in ["base"] + [f"b{bit}" for bit in range(10)]
             for node in ("top", "mid") for side in SIDES]
    names += [f"q_midac_{node}_{side}" for node in ("top", "mid") for side in SIDES]
    names += [f"c_top_{index}_{side}" for index in range(len(TOP_VOLTS)) for side in SIDES]
    return names


def array_figures(values, vref):
    """Capacitances of each side's array and its top node's parasitic charge against voltage."""
    if not np.allclose(vref - TOP_VOLTS[::-1], TOP_VOLTS):
        raise ValueError(f"the top-node voltages are not symmetric about {vref / 2} V")
    figures = {"c_bit": {}, "c_bridge": {}, "c_mid": {}, "top_charge": {}, "c_track": {}}
    for side in SIDES:
        bits = []
        for bit in range(10):
            node = "top" if bit >= 5 else "mid"
            bits.append(abs(values[f"q_b{bit}_{node}_{side}"] - values[f"q_base_{node}_{side}"]))
        bridge = abs(values[f"q_midac_top_{side}"])
        mid_total = abs(values[f"q_midac_mid_{side}"])
        mid = mid_total - bridge - sum(bits[:5])
        top = np.array([abs(values[f"c_top_{index}_{side}"]) for index in range(len(TOP_VOLTS))])
        # N was held at vref less each voltage, so its table runs the other way
        if side == "n":
            top = top[::-1]
        parasitic = top - sum(bits[5:]) - bridge
        if mid < 0 or np.any(parasitic < 0):
            raise RuntimeError(f"side {side}: negative parasitic (mid {mid:.3e} F, top {parasitic.min():.3e} F)")
        # integrate the parasitic capacitance into charge, trapezoids from the first point
        charge = np.concatenate([[0.0], np.cumsum(np.diff(TOP_VOLTS) * (parasitic[1:] + parasitic[:-1]) / 2)])
        figures["c_bit"][side] = bits
        figures["c_bridge"][side] = bridge
        figures["c_mid"][side] = mid
        figures["top_charge"][side] = charge
        figures["c_track"][side] = float(np.interp(0.6, TOP_VOLTS, top))
    return figures


def switch_samples():
    """Level and ramp direction of each sample, in the order that each switch takes them."""
    return [(index, name, level, sign) for index, level in enumerate(SAMPLE_VOLTS)
            for name, sign in (("up", 1), ("down", -1))]


def switch_deck(env, loads):
    """One switch a side, loaded with its top node's capacitance, samples each level twice: on
    a rising and on a falling ramp through the level at the track fall. One device takes every
    level, so that its own mismatch is the same along the table, as in the converter."""
    swing = SLOPE_V_PER_NS * RAMP_NS
    track = ["0 0"]
    inputs = ["0 {:.4f}".format(SAMPLE_VOLTS[0] + swing)]
    measures = []
    for number, (index, name, level, sign) in enumerate(switch_samples()):
        rise = TRACK_RISE_NS + number * SAMPLE_PERIOD_NS
        fall = rise + TRACK_NS
        track += [f"{rise:.2f}n 0", f"{rise + 0.1:.2f}n {{vdd}}", f"{fall - 0.05:.2f}n {{vdd}}", f"{fall + 0.05:.2f}n 0"]
        start, stop = level - sign * swing, level + sign * swing
        inputs += [f"{rise:.2f}n {start:.4f}", f"{fall - RAMP_NS:.2f}n {start:.4f}", f"{fall + RAMP_NS:.2f}n {stop:.4f}"]
        for side in SIDES:
            label = f"{side}_{name}{index}"
            measures += [f"let lag_{label}_v = v(in) - v(out_{side})",
                         f"meas tran lag_{label} find lag_{label}_v at={fall - LAG_READ_NS:.2f}n",
                         f"meas tran held_{label} find v(out_{side}) at={fall + HOLD_READ_NS:.2f}n"]
    stop = TRACK_RISE_NS + len(switch_samples()) * SAMPLE_PERIOD_NS
    switches = []
    for side in SIDES:
        switches += [f"xbuf_{side} track_src 0 0 avdd avdd track_{side} sky130_fd_sc_hd__buf_4",
                     f"ctrack_{side} track_{side} 0 25f",
                     f"xswitch_{side} avdd 0 track_{side} in out_{side} bootstrap",
                     f"cload_{side} out_{side} 0 {loads[side]:.5e}"]
    newline = "\n"
    body = f"""vdd avdd 0 {{vdd}}
vtrack track_src 0 pwl({' '.join(track)})
vin in 0 pwl({' '.join(inputs)})
{newline.join(switches)}
.control
set num_threads=1
save in out_p out_n
tran 0.1n {stop:.1f}n 0 0.5n
{newline.join(measures)}
.endc"""
    return include_deck("sampling switch against its input", env, body)


def switch_names():
    return [f"{kind}_{side}_{name}{index}" for kind in ("lag", "held") for side in SIDES
            for index, name, _, _ in switch_samples()]


def switch_figures(values, loads):
    """Ron, opening instant and pedestal of each side's switch at each input level.

    While the input ramps at slope k, the top node lags by k Ron C. The held value is the input
    at the effective sampling instant plus the pedestal, so the two slopes give both."""
    figures = {"ron": {}, "open_ns": {}, "pedestal": {}}
    for side in SIDES:
        load = loads[side]
        for key in figures:
            figures[key][side] = []
        for index, level in enumerate(SAMPLE_VOLTS):
            up, down = values[f"held_{side}_up{index}"], values[f"held_{side}_down{index}"]
            instant_ns = (up - down) / (2 * SLOPE_V_PER_NS)
            ron = (values[f"lag_{side}_up{index}"] - values[f"lag_{side}_down{index}"]) / (2 * SLOPE_V_PER_NS * 1e9 * load)
            if not 0 < ron < 1e4:
                raise RuntimeError(f"{side} switch at {level} V: Ron of {ron:.1f} ohm is no working switch")
            figures["ron"][side].append(ron)
            figures["open_ns"][side].append(instant_ns + ron * load * 1e9)
            figures["pedestal"][side].append((up + down) / 2 - level)
    return figures


def comparator_deck(env, path):
    """A project deck file run with the corner's header and netlists."""
    lines = (converter_root() / path).read_text().splitlines()
    return include_deck(lines[0], env, "\n".join(line for line in lines[1:] if line.strip() != ".end"))


def converter_root():
    return Path(__file__).resolve().parents[1]


def block_figures(runner, env, noise=True):
    """Every figure of the model from block runs at the corner and seed of this run."""
    _, log = runner.run("array", array_deck(env))
    figures = array_figures(converter.measures(log, array_names()), env["vref"])
    _, log = runner.run("switch", switch_deck(env, figures["c_track"]))
    switch = switch_figures(converter.measures(log, switch_names()), figures["c_track"])
    figures.update(switch)
    _, log = runner.run("offset", comparator_deck(env, "benches/offset.sp"))
    figures["offset"] = converter.measures(log, ["offset_mv"])["offset_mv"] * 1e-3
    if noise:
        _, log = runner.run("noise", comparator_deck(env, "benches/noise.sp"))
        figures["comparator_noise"] = converter.measures(log, ["comparator_uv"])["comparator_uv"] * 1e-6
    else:
        figures["comparator_noise"] = 0.0
    figures["temperature"] = env["temp"] + 273.15
    figures["sampling_noise"] = 1.0 if noise else 0.0
    figures["vref"] = env["vref"]
    return figures


def parameter_file(runner, env, noise=True):
    """Block runs, then the model's parameter file in the run's folder; returns its path."""
    path = Path(env["dir"]) / "model_parameters.txt"
    write_parameters(path, block_figures(runner, env, noise))
    return path


def write_parameters(path, figures):
    """The model's parameter file: a figure a line as name, side, index and value."""
    lines = [f"vref 0 0 {figures['vref']:.6g}"]
    for side_index, side in enumerate(SIDES):
        for bit, value in enumerate(figures["c_bit"][side]):
            lines.append(f"c_bit {side_index} {bit} {value:.6e}")
        lines.append(f"c_bridge {side_index} 0 {figures['c_bridge'][side]:.6e}")
        lines.append(f"c_mid {side_index} 0 {figures['c_mid'][side]:.6e}")
        for index, value in enumerate(figures["top_charge"][side]):
            lines.append(f"top_charge {side_index} {index} {value:.6e}")
    lines.append(f"top_points 0 0 {len(TOP_VOLTS)}")
    lines += [f"top_volts 0 {index} {volts:.4f}" for index, volts in enumerate(TOP_VOLTS)]
    lines.append(f"sample_points 0 0 {len(SAMPLE_VOLTS)}")
    lines += [f"sample_volts 0 {index} {volts:.4f}" for index, volts in enumerate(SAMPLE_VOLTS)]
    for side_index, side in enumerate(SIDES):
        for index in range(len(SAMPLE_VOLTS)):
            lines += [f"open_ns {side_index} {index} {figures['open_ns'][side][index]:.5f}",
                      f"ron {side_index} {index} {figures['ron'][side][index]:.3f}",
                      f"pedestal {side_index} {index} {figures['pedestal'][side][index]:.6e}"]
    for name in ("offset", "comparator_noise", "temperature", "sampling_noise"):
        lines.append(f"{name} 0 0 {figures[name]:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, count):
    """Codes written by a model run; anything but count whole codes in 0 to 1023 is an error."""
    words = Path(path).read_text().split() if Path(path).exists() else []
    if len(words) != count:
        raise RuntimeError(f"{path}: {len(words)} codes, expected {count}")
    if not all(word.isdigit() for word in words):
        raise RuntimeError(f"{path}: a code that is not a number ({next(w for w in words if not w.isdigit())})")
    codes = np.array([int(word) for word in words])
    if codes.max() > 1023:
        raise RuntimeError(f"{path}: code {codes.max()} out of range")
    return codes


def run_binary(binary, folder, arguments):
    """Run a compiled model bench; return its own CPU seconds."""
    program = converter_root() / binary
    if not program.exists():
        raise RuntimeError(f"{binary} is not built; run make model")
    code, cpu = converter.run_program([str(program)] + arguments, folder, Path(folder) / f"{Path(binary).name}.log")
    if code != 0:
        raise RuntimeError(f"{binary} failed in {folder}")
    return cpu


def convert_dc(folder, parameters, inputs, seed):
    """Model codes of differential DC inputs, one a frame."""
    folder = Path(folder)
    np.savetxt(folder / "inputs.txt", np.asarray(inputs), fmt="%.9f")
    (folder / "codes.txt").unlink(missing_ok=True)
    cpu = run_binary(DC_BINARY, folder, [f"+model_params={parameters}", f"+model_seed={seed}",
                                         "+inputs=inputs.txt", "+codes=codes.txt"])
    return read_codes(folder / "codes.txt", len(inputs)), cpu


def convert_sine(folder, parameters, seed, record=SINE_RECORD, cycles=SINE_CYCLES, phase=None):
    """Model codes of a coherent sine at -1 dBFS; the phase at time zero is the testbench's
    own unless given."""
    folder = Path(folder)
    (folder / "sine_codes.txt").unlink(missing_ok=True)
    arguments = [f"+model_params={parameters}", f"+model_seed={seed}", f"+record={record}",
                 f"+cycles={cycles}", "+codes=sine_codes.txt"]
    if phase is not None:
        arguments.append(f"+phase={phase}")
    cpu = run_binary(SINE_BINARY, folder, arguments)
    return read_codes(folder / "sine_codes.txt", record), cpu
