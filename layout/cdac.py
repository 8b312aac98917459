"""DAC array layout"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

# driver sizes as in the schematic: bit, PMOS (w, l, copies), NMOS (w, l)
# The copies of a PMOS are drawn as fingers of one device. LVS merges them with the schematic's
# repeated instances, and the extracted netlist keeps one device for each finger.
DRIVERS = {
    9: ((6, 0.35, 2), (1.8, 0.15)),
    8: ((6, 0.35, 1), (0.9, 0.15)),
    7: ((3, 0.35, 1), (0.5, 0.15)),
    6: ((1.5, 0.35, 1), (0.42, 0.3)),
    5: ((0.75, 0.35, 1), (0.42, 0.6)),
    4: ((6, 0.35, 6), (5.4, 0.15)),
    3: ((6, 0.35, 3), (2.7, 0.15)),
    2: ((9, 0.35, 1), (1.35, 0.15)),
    1: ((4.5, 0.35, 1), (0.68, 0.15)),
    0: ((2.25, 0.35, 1), (0.42, 0.15)),
}
RESET_GATE = (0.42, 0.15)

# Unit positions of one half, top row first: the digit is the bit within the half
# (4 holds 16 units), and '.' is a dummy.
HALF = [
    "44433444",
    "4321.234",
    "43201234",
    "44433444",
]

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "cdac.gds"

PITCH = 14.0
CAP = 12.0
PLATE = 0.14
TAB = 0.6
COLUMNS = 8
ROWS = 8

ARRAY_Y = 46.0

# The bridge's met3 plate is top, so it stands outside the ring: beside a unit of the array it
# would couple straight to that unit's bit line.
BRIDGE_AT = (COLUMNS + 1, 3)

NWELL, LI, MCON, MET1, VIA1 = (64, 20), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

top = gdstk.Cell("cdac")


def x_of(column):
    return (column + 1) * PITCH


def y_of(row):
    return ARRAY_Y + (row + 1) * PITCH


def array_grid():
    """Net of every array position: core rows 0-3 LSB, 4-7 MSB, a dummy ring around"""
    grid = {}
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            grid[column, row] = "vss"
    for half, offset in ((0, 0), (4, 5)):
        for line, text in enumerate(HALF):
            for column, mark in enumerate(text):
                if mark != ".":
                    grid[column, half + 3 - line] = f"b{offset + int(mark)}"
    grid[BRIDGE_AT] = "bridge"
    return grid


def driver_column(bit):
    """Column above a bit's driver group: d9 under the ring's left column, d0 under its right"""
    return 8 - bit


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    (cell or top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    number, kind = LABEL[layer]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via_row(layer, x0, x1, y, size=0.2, space=0.2, cell=None):
    count = int((x1 - x0 + space) // (size + space))
    start = (x0 + x1 - count * size - (count - 1) * space) / 2
    for n in range(count):
        x = start + n * (size + space)
        box(layer, x, y - size / 2, x + size, y + size / 2, cell)


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def device_name(kind, w, l, fingers=1):
    return f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")


# generate the transistors with the kit's Magic procs
def generate_devices():
    wanted = {}
    for bit, ((pw, pl, copies), (nw, nl)) in DRIVERS.items():
        wanted[device_name("plvt", pw, pl, copies)] = ("sky130_fd_pr__pfet_01v8_lvt", pw, pl, copies, "topc 0 botc 1")
        wanted[device_name("nfet", nw, nl)] = ("sky130_fd_pr__nfet_01v8", nw, nl, 1, "topc 1 botc 0")
    w, l = RESET_GATE
    wanted["reset_n"] = ("sky130_fd_pr__nfet_01v8", w, l, 1, "topc 0 botc 1")
    wanted["reset_p"] = ("sky130_fd_pr__pfet_01v8", w, l, 1, "topc 1 botc 0")

    script = ["proc make_device {name kind params} {",
              "    load $name", "    box 0 0 0 0",
              "    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]", "}"]
    for name, (kind, w, l, fingers, contacts) in wanted.items():
        script.append(f"make_device {name} {kind} {{w {w:g} l {l:g} nf {fingers} {contacts}}}")
    script += ["load devices", "box 0 0 0 0"]
    script += [f"getcell {name}" for name in wanted]
    script += ["gds write devices.gds", "quit -noprompt"]
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "devices.tcl").write_text("\n".join(script) + "\n")
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    print("cdac: generating", len(wanted), "devices in Magic", flush=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "devices.tcl"],
                         cwd=BUILD, capture_output=True, text=True, timeout=600)
    (BUILD / "devices.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (BUILD / "devices.gds").exists():
        sys.exit("cdac: Magic failed, see build/layout/devices.log")
    library = gdstk.read_gds(str(BUILD / "devices.gds"))
    cells = {cell.name: cell for cell in library.cells}

    # drop the boundary that Magic draws in each device, which would repeat in the flattened cell
    for cell in cells.values():
        cell.filter([(235, 4)])
    missing = set(wanted) - set(cells)
    if missing:
        sys.exit(f"cdac: Magic drew no {sorted(missing)}")
    return cells


class Device:
    """A generated transistor: its strips, gate pads and guard ring, placed at (x, y)"""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, snap(x), snap(y)
        top.add(gdstk.Reference(cell, (self.x, self.y)))
        move = lambda b: (self.x + b[0], self.y + b[1], self.x + b[2], self.y + b[3])
        pads, strips, ring = self.shapes(cell)
        self.pads, self.strips, self.ring = [move(b) for b in pads], [move(b) for b in strips], move(ring)

    @staticmethod
    def shapes(cell):
        """Gate pads and source and drain strips in met1, left to right, and the ring's outline"""
        flat = lambda b: (b[0][0], b[0][1], b[1][0], b[1][1])
        gates = [flat(p.bounding_box()) for p in cell.polygons if (p.layer, p.datatype) == (66, 20)]
        fingers = [b for b in gates if b[3] - b[1] > 0.4]
        metal = [flat(p.bounding_box()) for p in cell.polygons if (p.layer, p.datatype) == MET1]
        on_gate = lambda b: any(f[0] <= (b[0] + b[2]) / 2 <= f[2] for f in fingers)
        pads = sorted((b for b in metal if on_gate(b)), key=lambda b: b[0])
        strips = sorted((b for b in metal if not on_gate(b)), key=lambda b: b[0])
        li = [flat(p.bounding_box()) for p in cell.polygons if (p.layer, p.datatype) == LI]
        ring = (min(b[0] for b in li), min(b[1] for b in li), max(b[2] for b in li), max(b[3] for b in li))
        return pads, strips, ring

    @staticmethod
    def centre(b):
        return (b[0] + b[2]) / 2

    def tie(self, strip, side):
        """Extend a strip over the ring and contact the ring there"""
        s = self.strips[strip]
        x = self.centre(s)
        y = self.ring[3] - 0.085 if side == "top" else self.ring[1] + 0.085
        box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def drain_via(self, strip, outward=0):
        """A via1 on a strip, its met1 widened to the side given (-1 left, +1 right, 0 both)"""
        s = self.strips[strip]
        x = self.centre(s) + outward * 0.03
        top_y = s[3] if s[3] - s[1] < 1.2 else s[3] - 0.3
        box(MET1, x - 0.145, top_y - 0.4, x + 0.145, top_y)
        via1(x, top_y - 0.2)
        return x, top_y - 0.2


# draw the MIM unit: met3 plate with a tab for its via, capm, via3 pairs at both sides
def mim_cell(name, tab_side, contacts=True):
    cell = gdstk.Cell(name)
    below, above = (TAB, PLATE) if tab_side == "bottom" else (PLATE, TAB)
    box(MET3, -PLATE, -below, CAP + PLATE, CAP + above, cell)
    box(CAPM, 0, 0, CAP, CAP, cell)
    if contacts:
        for x in (0.2, CAP - 0.4):
            for y in (CAP / 2 - 0.3, CAP / 2 + 0.1):
                box(VIA3, x, y, x + 0.2, y + 0.2, cell)
            box(MET4, x - 0.065, CAP / 2 - 0.365, x + 0.265, CAP / 2 + 0.365, cell)
    return cell


def dummy_cell():
    """Both plates joined by met4 along the lower edge, clear of the links across the middle"""
    cell = mim_cell("mim_dummy", "bottom", contacts=False)
    via_row(VIA3, 0.14, CAP - 0.14, 0.35, cell=cell)
    via_row(VIA3, 0.14, CAP - 0.14, -0.35, cell=cell)
    box(MET4, 0.05, -0.52, CAP - 0.05, 0.52, cell)
    return cell


def main():
    devices = generate_devices()
    unit = mim_cell("mim_unit", "bottom")
    bridge_unit = mim_cell("mim_bridge", "top")
    dummy = dummy_cell()

    grid = array_grid()

    # place the units
    for (column, row), net in grid.items():
        cell = {"vss": dummy, "bridge": bridge_unit}.get(net, unit)
        top.add(gdstk.Reference(cell, (x_of(column), y_of(row))))

    # assign met2 tracks under each column, one per net, in the column's left half
    tracks = {}
    for column in range(-1, COLUMNS + 1):
        nets = sorted({net for (c, _), net in grid.items() if c == column and net != "bridge"})
        for index, net in enumerate(nets):
            tracks[column, net] = x_of(column) + 0.5 + index * 1.0
    lane_of = lambda column: x_of(column) + 10.0

    # stack the buses below the ring, one per net
    order = ["vss"] + [f"b{bit}" for bit in range(9, -1, -1)]
    bus_top = y_of(-1) - 2.5
    bus_y = {net: bus_top - 0.5 - 1.6 * n for n, net in enumerate(order)}
    bus_span = {net: [None, None] for net in order}

    def reach(net, x):
        span = bus_span[net]
        span[0] = x if span[0] is None else min(span[0], x)
        span[1] = x if span[1] is None else max(span[1], x)

    # draw the tracks with a via2 on each tab and a via1 stack at the bus
    for (column, net), x in tracks.items():
        rows = [row for (c, row), n in grid.items() if c == column and n == net]
        tab_y = y_of(max(rows)) - 0.4
        box(MET2, x - 0.2, bus_y[net] - 0.4, x + 0.2, tab_y + 0.2)
        for row in rows:
            via2(x, y_of(row) - 0.4)
        via1(x, bus_y[net] - 0.16)
        via1(x, bus_y[net] + 0.16)
        reach(net, x)

    # join the common plates in met4, pad to pad across the gaps
    gap = (PITCH - CAP) / 2
    pad_left = lambda column: x_of(column) + 0.465
    pad_right = lambda column: x_of(column) + CAP - 0.465

    def link(y, x0, x1):
        box(MET4, x0, y - 0.365, x1, y + 0.365)

    # Magic counts met4 over a plate through the capm, and a link across a gap couples to the plates
    # on both sides. So each unit of top gets two link ends and no other metal of top comes near a
    # bit line's plate: the rows cross the dummies, which only adds to top's capacitance to vss,
    # to a riser left of the ring, and end over the ring at the right.
    top_riser = x_of(-1) - PLATE - 0.86
    for row in range(4, 8):
        y = y_of(row) + CAP / 2
        units = [column for column in range(COLUMNS) if grid[column, row] != "vss"]
        link(y, top_riser - 0.2, pad_left(units[0]))
        for a, b in zip(units, units[1:]):
            link(y, pad_right(a), pad_left(b))
        link(y, pad_right(units[-1]), pad_left(COLUMNS))
    box(MET4, top_riser - 0.2, y_of(4) + CAP / 2 - 0.365, top_riser + 0.2, y_of(7) + CAP / 2 + 0.365)
    label(MET4, "top", top_riser, y_of(6) + CAP / 2)

    # Mid's capacitance to vss shrinks the whole LSB half through the bridge, so mid crosses no dummy
    # of the array: its rows end at a riser right of column 7, and the units left of the dummy hang
    # from the row above over the pads of column 0.
    mid_riser = x_of(COLUMNS - 1) + CAP + gap
    for row in range(0, 4):
        y = y_of(row) + CAP / 2
        units = [column for column in range(COLUMNS) if grid[column, row] != "vss"]
        for a, b in zip(units, units[1:]):
            if b - a == 1:
                link(y, pad_right(a), pad_left(b))
        link(y, pad_right(units[-1]), mid_riser + 0.2)
        if len(units) < COLUMNS:
            box(MET4, x_of(0) + 0.135, y, pad_left(0), y + PITCH)
    box(MET4, mid_riser - 0.2, y_of(0) + CAP / 2 - 0.365, mid_riser + 0.2, y_of(3) + CAP / 2 + 0.365)

    # join the bridge to row 4 and row 3
    bridge_x, bridge_y = x_of(BRIDGE_AT[0]), y_of(BRIDGE_AT[1])
    row4 = y_of(4) + CAP / 2
    tab_y = bridge_y + CAP + 0.35
    drop = x_of(COLUMNS) + CAP + gap
    link(row4, pad_left(COLUMNS), drop + 0.3)
    box(MET4, drop - 0.3, tab_y - 0.165, drop + 0.3, row4)
    box(MET4, drop - 0.3, tab_y - 0.165, bridge_x + CAP - 0.05, tab_y + 0.165)
    via_row(VIA3, bridge_x + 0.14, bridge_x + CAP - 0.14, tab_y)
    mid_y = bridge_y + CAP / 2
    link(mid_y, mid_riser - 0.2, bridge_x + 0.465)

    # leave room for the reset gate right of the bridge, at mid's height
    gate_x = bridge_x + CAP + 7.0

    # place the drivers in a row, one group under each column
    vss_y = 0.5
    parts = {}
    for bit in range(9, -1, -1):
        column = driver_column(bit)
        (pw, pl, copies), (nw, nl) = DRIVERS[bit]
        parts[bit] = (devices[device_name("plvt", pw, pl, copies)], devices[device_name("nfet", nw, nl)], column)
    n_height = max(c[1].bounding_box()[1][1] - c[1].bounding_box()[0][1] for c in parts.values())
    n_top_y = vss_y + 1.5 + n_height
    p_bottom_y = n_top_y + 2.4
    p_height = max(c[0].bounding_box()[1][1] - c[0].bounding_box()[0][1] for c in parts.values())
    vref_y = p_bottom_y + p_height + 1.2
    if vref_y + 1.0 > bus_y[order[-1]] - 0.5:
        sys.exit(f"cdac: the drivers reach {vref_y + 1.0:.2f} um, above the buses")

    for bit, (pcell, ncell, column) in parts.items():
        lane = lane_of(column)
        nbox = ncell.bounding_box()
        drain = Device.centre(Device.shapes(ncell)[1][1])
        nmos = Device(ncell, lane - drain, n_top_y - nbox[1][1])
        pbox = pcell.bounding_box()
        pmos = Device(pcell, lane - 3.2 - pbox[1][0], p_bottom_y - pbox[0][1])

        # tie the sources and rings to the rails
        s = nmos.strips[0]
        box(MET1, s[0], vss_y, s[2], s[3])
        nmos.tie(0, "bottom")
        for index in range(0, len(pmos.strips), 2):
            s = pmos.strips[index]
            box(MET1, s[0], s[1], s[2], vref_y)
            pmos.tie(index, "top")

        # join the gates on a met1 line between the rows
        gate_y = (n_top_y + p_bottom_y) / 2
        xs = []
        for pad in pmos.pads:
            box(MET1, pad[0], gate_y - 0.2, pad[2], pad[3])
            xs.append(Device.centre(pad))
        pad = nmos.pads[0]
        box(MET1, pad[0], pad[1], pad[2], gate_y + 0.2)
        xs.append(Device.centre(pad))
        box(MET1, min(xs) - 0.145, gate_y - 0.2, max(xs) + 0.145, gate_y + 0.2)
        label(MET1, f"d{bit}", min(xs), gate_y)

        # join the drains in met2 and run the output up its lane to its bus
        x, y = nmos.drain_via(1, +1)
        net = f"b{bit}"
        box(MET2, lane - 0.2, y - 0.2, lane + 0.2, bus_y[net] + 0.4)
        ys = []
        xs = [lane]
        for index in range(1, len(pmos.strips), 2):
            x, y = pmos.drain_via(index)
            xs.append(x)
            ys.append(y)
        line = min(ys)
        for x, y in zip(xs[1:], ys):
            box(MET2, x - 0.165, line - 0.165, x + 0.165, y + 0.165)
        box(MET2, min(xs) - 0.165, line - 0.165, max(xs) + 0.165, line + 0.165)
        via1(lane, bus_y[net] - 0.16)
        via1(lane, bus_y[net] + 0.16)
        reach(net, lane)

    # draw the buses and the rails
    left = -3.0
    right = gate_x + 6.0
    reach("vss", left + 0.5)
    for net, (x0, x1) in bus_span.items():
        box(MET1, x0 - 0.3, bus_y[net] - 0.5, x1 + 0.3, bus_y[net] + 0.5)
    box(MET1, left, vss_y - 0.5, right, vss_y + 0.5)
    box(MET1, left, vref_y, right, vref_y + 1.0)
    box(MET2, left + 0.3, vss_y - 0.3, left + 0.7, bus_y["vss"] + 0.3)
    for y in (vss_y, bus_y["vss"]):
        via1(left + 0.5, y - 0.16)
        via1(left + 0.5, y + 0.16)
    label(MET1, "vss", left + 1.5, vss_y)
    label(MET1, "vref", left + 1.5, vref_y + 0.5)
    print(f"cdac: {len(grid)} array positions, {len(tracks)} tracks")

    # cover the PMOS row with one nwell
    pmos_boxes = [r for r in top.references if r.cell.name.startswith("plvt")]
    xs = [b for r in pmos_boxes for b in (r.bounding_box()[0][0], r.bounding_box()[1][0])]
    box(NWELL, min(xs), p_bottom_y, max(xs), p_bottom_y + p_height)

    # place the reset gate, PMOS over NMOS, and join their strips across the gap at mid's height
    ncell, pcell = devices["reset_n"], devices["reset_p"]
    nbox, pbox = ncell.bounding_box(), pcell.bounding_box()
    gap_half = 1.2
    nmos = Device(ncell, gate_x, mid_y - gap_half - nbox[1][1])
    pmos = Device(pcell, gate_x, mid_y + gap_half - pbox[0][1])
    for index, side in ((0, -1), (1, 1)):
        low, high = nmos.strips[index], pmos.strips[index]
        box(MET1, low[0], low[1], low[2], high[3])
        x = Device.centre(low) + side * 0.03
        box(MET1, x - 0.145, mid_y - 0.2, x + 0.145, mid_y + 0.2)
        via1(x, mid_y)
        if side < 0:
            box(MET2, x - 2.5, mid_y - 0.2, x + 0.165, mid_y + 0.2)
            label(MET2, "mid_rst", x - 2.0, mid_y)
        else:
            box(MET2, x - 0.165, mid_y - 0.2, x + 0.3, mid_y + 0.2)
            via2(x + 0.1, mid_y)
            box(MET3, x - 0.2, mid_y - 0.25, x + 0.4, mid_y + 0.25)
            via3(x + 0.1, mid_y)
            box(MET4, bridge_x + CAP - 0.465, mid_y - 0.3, x + 0.4, mid_y + 0.3)
            label(MET4, "mid", x - 1.0, mid_y)

    # run the gates out to their labels and the rings to the rails at the right
    pad = nmos.pads[0]
    box(MET1, pad[0], nmos.ring[1] - 1.0, pad[2], pad[3])
    label(MET1, "reset", Device.centre(pad), nmos.ring[1] - 0.8)
    pad = pmos.pads[0]
    box(MET1, pad[0], pad[1], pad[2], pmos.ring[3] + 1.0)
    label(MET1, "reset_b", Device.centre(pad), pmos.ring[3] + 0.8)
    rail_x = {"vss": gate_x + 3.5, "vref": gate_x + 4.5}
    for device, net, rail in ((nmos, "vss", vss_y), (pmos, "vref", vref_y + 0.5)):
        side = device.ring[2] - 0.085
        y = (device.ring[1] + device.ring[3]) / 2
        box(MCON, side - 0.085, y - 0.085, side + 0.085, y + 0.085)
        x = rail_x[net]
        box(MET1, side - 0.115, y - 0.2, x + 0.2, y + 0.2)
        via1(x, y)
        box(MET2, x - 0.2, rail - 0.3, x + 0.2, y + 0.2)
        via1(x, rail)

    # write the cell with its devices
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    out = gdstk.Library("cdac")
    out.add(top, *top.dependencies(True))
    out.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cdac: wrote {OUTPUT.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
