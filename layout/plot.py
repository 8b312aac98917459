"""Picture of the DAC array layout"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cdac.gds"
BARE = ROOT / "build" / "layout" / "cdac_bare.png"
PICTURE = ROOT / "doc" / "cdac_layout.png"

# hide the implants and markers, which would cover the metals
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

# The layout is drawn into this box at a whole number of pixels per micron, so the labels can be
# placed in layout coordinates.
BOX = (-9.0, -8.0, 171.0, 188.0)
PIXELS_PER_UM = 5
TITLE_PIXELS = 36
SCALE_UM = 20


def box_pixels():
    x0, y0, x1, y1 = BOX
    return round((x1 - x0) * PIXELS_PER_UM), round((y1 - y0) * PIXELS_PER_UM)


def render():
    import klayout.db as db
    import klayout.lay as lay

    if not GDS.exists():
        sys.exit(f"plot: {GDS.relative_to(ROOT)} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier_levels = 20
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(entry, props)
        entry.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # draw exactly the box
    width, height = box_pixels()
    BARE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(BARE), width, height, 0, 1, 0, db.DBox(*BOX), False)
    print(f"plot: drew {GDS.relative_to(ROOT)} into {BARE.relative_to(ROOT)}, {width} x {height} px")


def annotate(commit):
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from cdac import CAP, DRIVERS, array_grid, device_name, x_of, y_of

    if not BARE.exists():
        sys.exit(f"plot: {BARE.relative_to(ROOT)} is missing, run plot.py render first")
    image = plt.imread(str(BARE))
    width, height = box_pixels()
    if image.shape[:2] != (height, width):
        sys.exit(f"plot: {BARE.relative_to(ROOT)} is {image.shape[1]} x {image.shape[0]} px, not {width} x {height}")
    cell = gdstk.read_gds(str(GDS)).top_level()[0]

    # place the drawing one layout pixel to one picture pixel, the title above
    figure = plt.figure(figsize=(width / 100, (height + TITLE_PIXELS) / 100), dpi=100)
    axes = figure.add_axes((0, 0, 1, height / (height + TITLE_PIXELS)))
    x0, y0, x1, y1 = BOX
    axes.imshow(image, extent=(x0, x1, y0, y1), interpolation="none")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_axis_off()
    figure.text(0.5, 1 - TITLE_PIXELS / 2 / (height + TITLE_PIXELS), f"DAC array layout, layout/cdac.py at commit {commit}",
                ha="center", va="center", fontsize=12)
    backing = dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.8)

    # mark every unit with its bit and shade the dummies
    grid = array_grid()
    for (column, row), net in grid.items():
        x, y = x_of(column), y_of(row)
        if net == "vss":
            axes.add_patch(plt.Rectangle((x, y), CAP, CAP, facecolor="0.55", edgecolor="none", alpha=0.35))
        else:
            text = "bridge" if net == "bridge" else net
            axes.text(x + CAP / 2, y + CAP / 2, text, ha="center", va="center", fontsize=8,
                      fontweight="bold", bbox=backing)

    # name the ring on its top row and the halves at the left
    columns = [column for column, _ in grid]
    rows = [row for _, row in grid]
    top_row = max(rows)
    middle = (x_of(min(columns)) + x_of(max(c for c, r in grid if r == top_row)) + CAP) / 2
    axes.text(middle, y_of(top_row) + CAP / 2, "dummy ring (shaded)", ha="center", va="center", fontsize=9, bbox=backing)
    for name, low, high in (("MSB half, b5 to b9", 4, 7), ("LSB half, b0 to b4", 0, 3)):
        axes.text(x0 + 2.5, (y_of(low) + y_of(high) + CAP) / 2, name, rotation=90, ha="center", va="center", fontsize=8)

    # label each driver group under it, d9 to d0 from the left
    groups = {}
    names = {}
    for bit, ((pw, pl, copies), (nw, nl)) in DRIVERS.items():
        names[device_name("plvt", pw, pl, copies)] = bit
        names[device_name("nfet", nw, nl)] = bit
    for reference in cell.references:
        bit = names.get(reference.cell.name)
        if bit is not None:
            (left, _), (right, _) = reference.bounding_box()
            groups.setdefault(bit, []).append((left, right))
    if sorted(groups) != sorted(DRIVERS):
        sys.exit(f"plot: found driver groups for bits {sorted(groups)} in the layout")
    for bit, spans in groups.items():
        centre = (min(s[0] for s in spans) + max(s[1] for s in spans)) / 2
        axes.text(centre, -1.2, f"d{bit}", ha="center", va="top", fontsize=9, fontweight="bold")
    row_right = max(s[1] for spans in groups.values() for s in spans)
    axes.text(row_right + 1.5, 12.5, "drivers", ha="left", va="center", fontsize=9)

    # name the rails at their left ends
    for label in cell.labels:
        if label.text in ("vss", "vref"):
            axes.text(-3.6, label.origin[1], label.text, ha="right", va="center", fontsize=8)

    # point at the mid reset gate
    gate = [r.bounding_box() for r in cell.references if r.cell.name in ("reset_n", "reset_p")]
    gate_x = (min(b[0][0] for b in gate) + max(b[1][0] for b in gate)) / 2
    gate_top = max(b[1][1] for b in gate)
    axes.annotate("mid reset\ngate", xy=(gate_x, gate_top), xytext=(gate_x + 1, gate_top + 12), ha="center", va="bottom",
                  fontsize=9, arrowprops=dict(arrowstyle="->", linewidth=0.8))

    # draw the scale bar in the free corner at the top right
    bar_right = x1 - 6
    bar_y = y1 - 10
    axes.plot((bar_right - SCALE_UM, bar_right), (bar_y, bar_y), color="black", linewidth=3, solid_capstyle="butt")
    axes.text(bar_right - SCALE_UM / 2, bar_y + 1.2, f"{SCALE_UM} um", ha="center", va="bottom", fontsize=9)

    figure.savefig(str(PICTURE), dpi=100, metadata={"Software": "layout/plot.py", "Description": f"generated from layout/cdac.py at commit {commit}"})
    plt.close(figure)
    print(f"plot: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("render", help="draw the GDS with KLayout")
    labels = steps.add_parser("annotate", help="add the labels, scale bar and title with matplotlib")
    labels.add_argument("--commit", required=True)
    arguments = parser.parse_args()
    if arguments.step == "render":
        render()
    else:
        annotate(arguments.commit)


if __name__ == "__main__":
    main()
