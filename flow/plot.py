import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from the flow's GDS")
    parser.add_argument("gds")
    parser.add_argument("layers", help="KLayout layer properties (.lyp)")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # cell outlines and the lower layers are hidden, so the routing stays readable
    for layer in view.each_layer():
        name = layer.source_name if hasattr(layer, "source_name") else ""
        layer.visible = any(name.startswith(metal) for metal in ("M2", "M3", "M4", "M5", "M6", "M7"))

    view.save_image_with_options(args.png, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
