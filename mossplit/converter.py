"""Transistor runs of the whole converter"""

import os
import subprocess
import threading
from pathlib import Path

from mossplit import frames

CLOCK_NS = 125.0
FRAME_NS = 16 * CLOCK_NS
FIRST_EDGE_NS = 62.5
RESET_RELEASE_NS = 250.0
TRACK_RISE_NS = 100.0
TRACK_FALL_NS = 400.0
ATTENUATION_STEP_NS = 500.0
ATTENUATION_SETTLE_NS = 100.0
INPUT_LEAD_NS = 6 * CLOCK_NS
MAX_STEP_NS = 5.0
COSIM_VVP = "build/rtl/sar_ctrl_cosim.vvp"
CELLS_NETLIST = "build/rtl/sar_ctrl_cells.spice"

LOGIC_OUTPUTS = (["pd_a", "track", "track_b", "preset", "preset_b", "mid_reset", "mid_reset_b", "clk_cmp"]
                 + [f"dp{bit}" for bit in range(9, -1, -1)]
                 + [f"dn{bit}" for bit in range(9, -1, -1)])
CODE_OUTPUTS = frames.CODE_NODES + ["valid"]


def frame_start_ns(index):
    """Start of cycle 0 of a frame, the second clock edge after reset release."""
    return FIRST_EDGE_NS + 3 * CLOCK_NS + index * FRAME_NS


def input_pwl(values, common_mode, sign):
    """One side's input, stepped in the middle of the decisions of the frame before each frame,
    while the top nodes are held, so that every input has settled when the return begins."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        start = frame_start_ns(index) - INPUT_LEAD_NS
        points += [(start, values[index - 1]), (start + 10.0, value)]
    return " ".join(f"{t:.3f}n {common_mode + sign * v / 2:.7f}" for t, v in points)


def logic_block(root):
    """d_cosim controller with its bridges, at dvdd level."""
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS + CODE_OUTPUTS)
    analog_logic = " ".join(LOGIC_OUTPUTS)
    digital_logic = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog_code = " ".join(CODE_OUTPUTS)
    digital_code = " ".join(f"d_{name}" for name in CODE_OUTPUTS)
    vvp = Path(root) / COSIM_VVP
    return f"""* controller RTL through d_cosim
ain [clk_pin rst_n_pin pd_pin cmp] [d_clk d_rst_n d_pd d_cmp] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_pd d_cmp] [{digital}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
aout [{digital_logic}] [{analog_logic}] to_pins
aobs [{digital_code}] [{analog_code}] to_pins
.model to_pins dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p
"""


def cells_block(root):
    """The controller as its synthesized kit cells, on a supply of its own."""
    outputs = " ".join(LOGIC_OUTPUTS + CODE_OUTPUTS)
    return f"""* controller as kit cells
.include {Path(root) / CELLS_NETLIST}
vdvdd_logic dvdd_logic 0 {{vdd}}
xlogic clk_pin rst_n_pin pd_pin cmp {outputs} dvdd_logic 0 sar_ctrl
"""


def clock_source(stop_ns=None):
    """8 MHz clock through 50 ohm with 100 ps edges, optionally stopped low."""
    if stop_ns is None:
        wave = f"pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p {CLOCK_NS / 2 - 0.1}n {CLOCK_NS}n)"
    else:
        points = ["0 0"]
        edge = FIRST_EDGE_NS
        while edge < stop_ns:
            points += [f"{edge:.2f}n 0", f"{edge + 0.1:.2f}n {{vdd}}",
                       f"{edge + CLOCK_NS / 2:.2f}n {{vdd}}", f"{edge + CLOCK_NS / 2 + 0.1:.2f}n 0"]
            edge += CLOCK_NS
        wave = f"pwl({' '.join(points)})"
    return f"""vclk clk_src 0 {wave}
rclk clk_src clk_pin 50
cclk clk_pin 0 20f
"""


def supplies_block():
    """Supplies, reference network and reset, as on the board."""
    return f"""* supplies
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd}}
* reference: board source and decoupling, then bond wire and package to the macro
vref_src vref_board 0 {{vref}}
rref vref_board vref_pin 1
cref vref_pin 0 100n
rref_package vref_pin vref_bond 0.2
lref_package vref_bond vref 1n
* reset falls, spans two clock edges and releases between edges
vrst rst_src 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {{vdd}})
rrst rst_src rst_n_pin 50
"""


def pd_source(points):
    """Power-down through 50 ohm; points are (ns, level 0 or 1)."""
    wave = " ".join(f"{t:.2f}n {'{vdd}' if level else 0}" for t, level in points)
    return f"""vpd pd_src 0 pwl({wave})
rpd pd_src pd_pin 50
"""


def inputs_block(inputs, common_mode):
    return f"""* inputs through 100 ohm a side
vinp_src vinp_src 0 pwl({input_pwl(inputs, common_mode, +1)})
rinp vinp_src vinp 100
vinn_src vinn_src 0 pwl({input_pwl(inputs, common_mode, -1)})
rinn vinn_src vinn 100
"""


def core_block(root):
    return f""".include {Path(root) / 'cells/adc_core.spice'}
xcore vinp vinn vref avdd dvdd 0 pd_a track track_b preset preset_b mid_reset mid_reset_b clk_cmp
+ {' '.join(f'dp{b}' for b in range(9, -1, -1))}
+ {' '.join(f'dn{b}' for b in range(9, -1, -1))} cmp adc_core
"""


def deck(title, header, netlist, root, body, control, logic="cosim", reltol="1e-3"):
    """A converter deck around the core, with the controller as RTL, as cells, or (None) left to
    sources in the body."""
    controller = {"cosim": logic_block, "cells": cells_block}[logic](root) if logic else ""
    return f"""{title}
.include {header}
.include {netlist}
{core_block(root)}
{supplies_block()}
{body}
{controller}
.options method=gear reltol={reltol} klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


ARRAY_NODES = {
    "top": ["xcore.top_p", "xcore.top_n"],
    "mid": ["xcore.mid_p", "xcore.mid_n"],
    "plate": [f"xcore.xdac_{side}.b{bit}" for side in ("p", "n") for bit in range(9, -1, -1)],
}
STROBE_WINDOW_NS = 1.0


def window_mask(windows):
    """An ngspice expression that is 1 inside any of the (from, to) windows in ns and 0 elsewhere."""
    return " + ".join(f"(time ge {start:.3f}e-9)*(time lt {stop:.3f}e-9)" for start, stop in windows)


def extreme_lines(node, mask, low, high):
    """ngspice lines that name and echo the lowest and highest voltage of a node where the mask
    vector is 1."""
    return [f"let {low} = vecmin(v({node})*{mask} + 9*(1-{mask}))",
            f"let {high} = vecmax(v({node})*{mask} - 9*(1-{mask}))",
            f'echo "{low} = $&{low}"', f'echo "{high} = $&{high}"']


def array_measures(count):
    """Extremes of every array node over the decisions and over the return to preset and the
    track that follows it, and the largest reference error just before a strobe, for a run of
    count frames."""
    decisions = [(frame_start_ns(k) + 5 * CLOCK_NS, frame_start_ns(k) + 15 * CLOCK_NS) for k in range(count)]
    presets = [(frame_start_ns(k) - CLOCK_NS, frame_start_ns(k) + 5 * CLOCK_NS) for k in range(count)]
    strobes = [(frame_start_ns(k) + c * CLOCK_NS + CLOCK_NS / 2 - STROBE_WINDOW_NS,
                frame_start_ns(k) + c * CLOCK_NS + CLOCK_NS / 2)
               for k in range(count) for c in range(5, 15)]
    lines = [f"let decide = {window_mask(decisions)}",
             f"let preset = {window_mask(presets)}",
             f"let strobe = {window_mask(strobes)}"]
    for group, nodes in ARRAY_NODES.items():
        for index, node in enumerate(nodes):
            name = f"{group}{index}"
            lines += extreme_lines(node, "decide", f"{name}_lo", f"{name}_hi")
            lines += extreme_lines(node, "preset", f"{name}_plo", f"{name}_phi")
    lines += ["let vref_drop = vecmax(abs(v(vref) - v(vref_board))*strobe)",
              'echo "vref_drop = $&vref_drop"']
    return "\n".join(lines)


def span_measures(name, start_ns, stop_ns):
    """Lowest and highest voltage of every array node from start to stop, named after the span."""
    lines = [f"let {name} = {window_mask([(start_ns, stop_ns)])}"]
    for group, nodes in ARRAY_NODES.items():
        for index, node in enumerate(nodes):
            label = f"{name}_{group}{index}"
            lines += extreme_lines(node, name, f"{label}_lo", f"{label}_hi")
    return "\n".join(lines)


def span_extremes(log, name):
    """Lowest and highest value of each array group over a span that span_measures wrote."""
    names = [f"{name}_{group}{index}_{kind}" for group, nodes in ARRAY_NODES.items()
             for index in range(len(nodes)) for kind in ("lo", "hi")]
    values = measures(log, names)
    return {group: (min(values[f"{name}_{group}{index}_lo"] for index in range(len(nodes))),
                    max(values[f"{name}_{group}{index}_hi"] for index in range(len(nodes))))
            for group, nodes in ARRAY_NODES.items()}


def array_saves():
    return " ".join(node for nodes in ARRAY_NODES.values() for node in nodes) + " vref vref_board"


def dc_deck(header, netlist, root, inputs, common_mode=0.6):
    """A deck that converts one DC input a frame and writes the codes."""
    stop = frame_start_ns(len(inputs)) + 40.0
    body = clock_source() + pd_source([(0, 0)]) + inputs_block(inputs, common_mode)
    # Cap the step at 5 ns rather than at the 1 ns print step, for the quiet half-cycles. The
    # edges still set their own steps through the truncation error.
    control = f"""save {' '.join(CODE_OUTPUTS)} {array_saves()}
tran 1n {stop:.1f}n 0 {MAX_STEP_NS:.0f}n
{array_measures(len(inputs))}
wrdata codes.txt {' '.join(CODE_OUTPUTS)}"""
    return deck("converter DC frames", header, netlist, root, body, control)


class Extremes:
    """Lowest and highest value of each array group, over the decisions and over the return to
    preset with the track after it."""

    def __init__(self):
        self.decide = {group: [float("inf"), float("-inf")] for group in ARRAY_NODES}
        self.preset = {group: [float("inf"), float("-inf")] for group in ARRAY_NODES}
        self.vref_error = 0.0

    def update(self, log):
        names = [f"{group}{index}_{kind}" for group, nodes in ARRAY_NODES.items()
                 for index in range(len(nodes)) for kind in ("lo", "hi", "plo", "phi")]
        values = measures(log, names + ["vref_drop"])
        for group, nodes in ARRAY_NODES.items():
            for index in range(len(nodes)):
                name = f"{group}{index}"
                self.decide[group][0] = min(self.decide[group][0], values[f"{name}_lo"])
                self.decide[group][1] = max(self.decide[group][1], values[f"{name}_hi"])
                self.preset[group][0] = min(self.preset[group][0], values[f"{name}_plo"])
                self.preset[group][1] = max(self.preset[group][1], values[f"{name}_phi"])
        self.vref_error = max(self.vref_error, values["vref_drop"])


def attenuation_deck(header, netlist, root):
    """The core with its logic held at preset: the top nodes are sampled at the common mode, then
    the MSB plates of both sides switch, as in the first decision."""
    preset = {f"dp{bit}": (bit != 9) for bit in range(10)} | {f"dn{bit}": (bit == 9) for bit in range(10)}
    sources = []
    for name, high in sorted(preset.items()):
        if name in ("dp9", "dn9"):
            start, stop = ("0", "{vdd}") if name == "dp9" else ("{vdd}", "0")
            sources.append(f"v{name} {name} 0 pwl(0 {start} {ATTENUATION_STEP_NS}n {start} "
                           f"{ATTENUATION_STEP_NS + 0.1}n {stop})")
        else:
            sources.append(f"v{name} {name} 0 {'{vdd}' if high else 0}")
    # Hold track low first, as reset does, so that the boost capacitors charge before the sample.
    # The mid gates close with track.
    in_track = (f"pwl(0 0 {TRACK_RISE_NS}n 0 {TRACK_RISE_NS + 0.1}n {{vdd}} "
                f"{TRACK_FALL_NS}n {{vdd}} {TRACK_FALL_NS + 0.1}n 0)")
    out_of_track = (f"pwl(0 {{vdd}} {TRACK_RISE_NS}n {{vdd}} {TRACK_RISE_NS + 0.1}n 0 "
                    f"{TRACK_FALL_NS}n 0 {TRACK_FALL_NS + 0.1}n {{vdd}})")
    body = f"""* logic held at preset, track from {TRACK_RISE_NS} to {TRACK_FALL_NS} ns
vpd_a pd_a 0 0
vtrack track 0 {in_track}
vtrack_b track_b 0 {out_of_track}
vmid_reset mid_reset 0 {in_track}
vmid_reset_b mid_reset_b 0 {out_of_track}
vpreset preset 0 0
vpreset_b preset_b 0 {{vdd}}
vclk_cmp clk_cmp 0 0
{chr(10).join(sources)}
vinp_src vinp_src 0 0.6
rinp vinp_src vinp 100
vinn_src vinn_src 0 0.6
rinn vinn_src vinn 100
"""
    before = ATTENUATION_STEP_NS - 1.0
    after = ATTENUATION_STEP_NS + ATTENUATION_SETTLE_NS
    control = f"""save xcore.top_p xcore.top_n
tran 1n {after + 1.0:.1f}n
let top_diff = v(xcore.top_p) - v(xcore.top_n)
meas tran top_before find top_diff at={before:.1f}n
meas tran top_after find top_diff at={after:.1f}n"""
    return deck("attenuation of the DAC at the top nodes", header, netlist, root, body, control,
                logic=None, reltol="1e-4")


def run_program(arguments, folder, log_path):
    """Run a program in a folder with its output in a log; return its exit code and the CPU
    seconds of its own process alone."""
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(arguments, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


class Runner:
    """Runs converter decks in one folder, one ngspice a deck."""

    def __init__(self, folder, header, netlist, root, vdd, vref):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.root = root
        self.vdd = vdd
        self.vref = vref
        self.count = 0
        self.frames = 0
        self.lock = threading.Lock()
        self.extremes = Extremes()
        self.cpu_seconds = 0.0
        self.history = []

    def run(self, name, deck):
        """Run one deck; fail on any ngspice error. Only this run's own CPU time is counted."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        code, cpu = run_program(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
        with self.lock:
            self.cpu_seconds += cpu
        log = (folder / "run.log").read_text()
        if code != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed in {folder} (exit {code})")
        return folder, log

    def attenuation(self):
        """Differential top-node step of the MSB over vref: 1 for an ideal array, less with the
        top node's own parasitic."""
        _, log = self.run("attenuation", attenuation_deck(self.header, self.netlist, self.root))
        values = measures(log, ["top_before", "top_after"])
        scale = (values["top_before"] - values["top_after"]) / self.vref
        if not 0.9 < scale < 1.05:
            raise RuntimeError(f"attenuation {scale:.4f} is outside any working array's range")
        return scale

    def convert(self, inputs):
        """Codes of the given differential inputs, after one warm-up frame."""
        frames_in = [inputs[0]] + list(inputs)
        with self.lock:
            self.count += 1
            self.frames += len(frames_in)
            name = f"frames{self.count:02d}"
        folder, log = self.run(name,
                               dc_deck(self.header, self.netlist, self.root, frames_in))
        with self.lock:
            self.extremes.update(log)
        table = frames.read_table(folder / "codes.txt")
        codes = frames.codes_at_strobes(table, self.vdd / 2, CLOCK_NS * 1e-9 / 2)
        if len(codes) != len(frames_in):
            raise RuntimeError(f"{folder}: {len(frames_in)} frames but {len(codes)} valid strobes")
        with self.lock:
            self.history += list(zip(inputs, codes[1:]))
        return codes[1:]


def signoff_environment(bench):
    """The corner's files and values that signoff hands a command bench."""
    names = ("header", "netlist", "dir", "vdd", "vref", "temp", "corner")
    missing = [name for name in names if f"SIGNOFF_{name.upper()}" not in os.environ]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run this bench through signoff")
    env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    env["vdd"] = float(env["vdd"])
    env["vref"] = float(env["vref"])
    env["temp"] = float(env["temp"])
    return env


def measures(log, names):
    """Values of named .meas results in an ngspice log; a missing or failed one is an error."""
    values = {}
    failed = set()
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "meas" and line.rstrip().endswith("failed!"):
            failed.add(words[2])
            continue
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in names:
            values[parts[0]] = float(parts[2])
    missing = [name for name in names if name not in values or name in failed]
    if missing:
        raise RuntimeError(f"measures missing or failed: {', '.join(missing)}")
    return {name: values[name] for name in names}
