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
COSIM_VVP = "build/rtl/sar_ctrl_cosim.vvp"
CELLS_NETLIST = "build/rtl/sar_ctrl_cells.spice"

LOGIC_OUTPUTS = (["pd_a", "track", "track_b", "clk_cmp"]
                 + [f"dp{bit}" for bit in range(9, -1, -1)]
                 + [f"dn{bit}" for bit in range(9, -1, -1)])
CODE_OUTPUTS = frames.CODE_NODES + ["valid"]


def frame_start_ns(index):
    """Start of cycle 0 of a frame, the second clock edge after reset release."""
    return FIRST_EDGE_NS + 3 * CLOCK_NS + index * FRAME_NS


def input_pwl(values, common_mode, sign):
    """One side's input, stepped at the start of each frame's track."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        start = frame_start_ns(index)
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
* reference from the board through its source resistance and decoupling
vref_src vref_board 0 {{vref}}
rref vref_board vref 2
cref vref_board 0 10n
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
xcore vinp vinn vref avdd dvdd 0 pd_a track track_b clk_cmp
+ {' '.join(f'dp{b}' for b in range(9, -1, -1))}
+ {' '.join(f'dn{b}' for b in range(9, -1, -1))} cmp adc_core
"""


def deck(title, header, netlist, root, body, control, logic="cosim", reltol="1e-3"):
    """A converter deck around the core, with the controller as RTL or as cells."""
    controller = logic_block(root) if logic == "cosim" else cells_block(root)
    return f"""{title}
.include {header}
.include {netlist}
{core_block(root)}
{supplies_block()}
{body}
{controller}
.options method=gear reltol={reltol}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def mid_measures(count):
    """Mid-node extremes over each frame's decisions (cycles 5 to 14) and over the whole run."""
    lines = []
    for index in range(count):
        window = f"from={frame_start_ns(index) + 5 * CLOCK_NS}n to={frame_start_ns(index) + 15 * CLOCK_NS}n"
        for side in ("p", "n"):
            lines.append(f"meas tran mid_min_{side}{index} min v(xcore.mid_{side}) {window}")
            lines.append(f"meas tran mid_max_{side}{index} max v(xcore.mid_{side}) {window}")
    after_sample = f"from={frame_start_ns(0) + 5 * CLOCK_NS}n"
    for side in ("p", "n"):
        lines.append(f"meas tran glitch_min_{side} min v(xcore.mid_{side}) {after_sample}")
        lines.append(f"meas tran glitch_max_{side} max v(xcore.mid_{side}) {after_sample}")
    return "\n".join(lines)


def dc_deck(header, netlist, root, inputs, common_mode=0.6):
    """A deck that converts one DC input a frame and writes the codes."""
    stop = frame_start_ns(len(inputs)) + 40.0
    body = clock_source() + pd_source([(0, 0)]) + inputs_block(inputs, common_mode)
    control = f"""save {' '.join(CODE_OUTPUTS)} xcore.mid_p xcore.mid_n
tran 1n {stop:.1f}n
{mid_measures(len(inputs))}
wrdata codes.txt {' '.join(CODE_OUTPUTS)}"""
    return deck("converter DC frames", header, netlist, root, body, control)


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
        self.mid_range = [float("inf"), float("-inf")]
        self.glitch_range = [float("inf"), float("-inf")]
        self.cpu_seconds = 0.0

    def run(self, name, deck):
        """Run one deck; fail on any ngspice error."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True)
        after = os.times()
        self.cpu_seconds += after.children_user - before.children_user
        (folder / "run.log").write_text(result.stdout + result.stderr)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
        return folder, log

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
            self.track_mid(log, len(frames_in))
        table = frames.read_table(folder / "codes.txt")
        codes = frames.codes_at_strobes(table, self.vdd / 2, CLOCK_NS * 1e-9 / 2)
        if len(codes) != len(frames_in):
            raise RuntimeError(f"{folder}: {len(frames_in)} frames but {len(codes)} valid strobes")
        return codes[1:]

    def track_mid(self, log, count):
        """Keep the mid-node extremes of a run: during decisions, and anywhere."""
        names = [f"mid_{kind}_{side}{index}" for index in range(count)
                 for kind in ("min", "max") for side in ("p", "n")]
        glitch = [f"glitch_{kind}_{side}" for kind in ("min", "max") for side in ("p", "n")]
        values = measures(log, names + glitch)
        self.mid_range[0] = min([self.mid_range[0]] + [values[n] for n in names if "_min_" in n])
        self.mid_range[1] = max([self.mid_range[1]] + [values[n] for n in names if "_max_" in n])
        self.glitch_range[0] = min(self.glitch_range[0], values["glitch_min_p"], values["glitch_min_n"])
        self.glitch_range[1] = max(self.glitch_range[1], values["glitch_max_p"], values["glitch_max_n"])


def signoff_environment(bench):
    """The corner's files and values that signoff hands a command bench."""
    names = ("header", "netlist", "dir", "vdd", "vref", "corner")
    missing = [name for name in names if f"SIGNOFF_{name.upper()}" not in os.environ]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run this bench through signoff")
    env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    env["vdd"] = float(env["vdd"])
    env["vref"] = float(env["vref"])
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
