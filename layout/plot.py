"""Picture of the DAC array layout"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cdac.gds"
PICTURE = ROOT / "doc" / "cdac_layout.png"

# hide the implants and markers, which would cover the metals
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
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
    view.zoom_fit()
    view.save_image_with_options(str(PICTURE), 900, 1060, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
