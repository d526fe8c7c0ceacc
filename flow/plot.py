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
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # only the metals are drawn, so the routing stays readable
    metals = [f"M{level} drawing" for level in range(1, 8)]
    for layer in view.each_layer():
        layer.visible = any(metal in layer.name for metal in metals)

    view.save_image_with_options(args.png, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
