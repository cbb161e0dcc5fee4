# ============================================================================
# plot_core.py    Picture of the drawn unit array
# ============================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "70/20"}
WIDTH  = 880
HEIGHT = 820


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=Path("build/layout/pharb_core.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/pharb_core_layout.png"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # Wells, active, poly, met1 and the straps. The met2 tracks would hide the units.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = source in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()

    view.max_hier()
    cell = view.active_cellview().layout().top_cell()
    view.zoom_box(cell.dbbox().enlarged(db.DVector(10, 10)))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), WIDTH, HEIGHT)
    print(f"wrote {args.out}, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
