# ============================================================================
# plot.py    Generates doc/ring_layout.png from the ring GDS
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/ring_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run make layout first")

    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # view with every cell level shown
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # image proportional to the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
