"""Kit-cell netlist from Yosys Verilog to SPICE"""

import re
import sys
from pathlib import Path

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "dvdd", "VPWR": "dvdd"}
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


def cell_ports(library):
    """Port order of every subcircuit in the kit's SPICE file."""
    ports = {}
    for line in Path(library).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def net_name(text):
    """SPICE name of a Verilog net or bit."""
    text = text.strip().lstrip("\\")
    match = re.fullmatch(r"(\w+)\s*\[(\d+)\]", text)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if text in ("1'b0", "1'h0"):
        raise ValueError("constant 0 left in the netlist; map it to a tie cell")
    if text in ("1'b1", "1'h1"):
        raise ValueError("constant 1 left in the netlist; map it to a tie cell")
    return re.sub(r"[^\w]", "_", text)


def module_ports(verilog):
    """Module name and its ports in the order of the module header, buses bit by bit."""
    header = re.search(r"module\s+(\w+)\s*\((.*?)\);", verilog, re.S)
    if not header:
        raise ValueError("no module header")
    widths = {}
    for match in re.finditer(r"^\s*(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", verilog, re.M):
        _, high, low, name = match.groups()
        if high is None:
            widths[name] = [name]
        else:
            step = -1 if int(high) >= int(low) else 1
            widths[name] = [f"{name}{bit}" for bit in range(int(high), int(low) + step, step)]
    names = []
    for port in (word.strip() for word in header.group(2).split(",")):
        if port not in widths:
            raise ValueError(f"port {port} of the header has no input or output declaration")
        names += widths[port]
    return header.group(1), names


def convert(verilog, ports):
    module, port_names = module_ports(verilog)
    lines = [f"* {module} as kit cells, written by scripts/cells_to_spice.py from the Yosys netlist",
             f".subckt {module} {' '.join(port_names)} dvdd vss"]
    count = 0
    for cell, name, body in INSTANCE.findall(verilog):
        if cell not in ports:
            raise ValueError(f"{cell} is not in the kit's SPICE")
        pins = {pin: net_name(net) for pin, net in PIN.findall(body)}
        pins.update(POWER)
        missing = [pin for pin in ports[cell] if pin not in pins]
        if missing:
            raise ValueError(f"{name}: pins {missing} of {cell} are not connected")
        lines.append(f"x{net_name(name)} {' '.join(pins[pin] for pin in ports[cell])} {cell}")
        count += 1
    if count == 0:
        raise ValueError("no kit cells in the netlist")
    lines.append(f".ends {module}")
    for assign in re.finditer(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", verilog, re.M):
        raise ValueError(f"assign {assign.group(1)} = {assign.group(2)} has no cell; buffer it")
    return "\n".join(lines) + "\n", count


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: cells_to_spice.py NETLIST.v KIT.spice OUT.spice")
    text, count = convert(Path(sys.argv[1]).read_text(), cell_ports(sys.argv[2]))
    Path(sys.argv[3]).write_text(text)
    print(f"cells_to_spice: {count} cells to {sys.argv[3]}")


if __name__ == "__main__":
    main()
