import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Each standard cell is drawn as its outline's box, filled by kind, because the
# metals and supply straps of the real layers hide the cells at the scale of the
# whole block. Vias placed as cells of their own are left out.
KINDS = (
    ("registers", 0x3f8fff, ("DFF", "ASYNC_DFF", "DHL", "DLL", "SDF")),
    ("clock gates", 0xff2020, ("ICG",)),
    ("buffers and inverters", 0xe8b830, ("BUF", "INV", "HB", "CKINV")),
    ("fill, taps and decaps", 0x282828, ("FILL", "TAP", "DECAP")),
    ("other logic", 0x9a9a9a, ("",)),
)


def kind(master):
    for index, (_, _, prefixes) in enumerate(KINDS):
        if master.startswith(prefixes):
            return index
    raise ValueError(master)


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic's cells from the flow's GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()

    # CELL BOXES
    cells = db.Layout()
    cells.dbu = layout.dbu
    drawn = cells.create_cell(top.name)
    layers = [cells.layer(index + 1, 0) for index in range(len(KINDS))]
    counts = [0] * len(KINDS)
    for instance in top.each_inst():
        if "_ASAP7_75t_" not in instance.cell.name:
            continue
        index = kind(instance.cell.name)
        drawn.shapes(layers[index]).insert(instance.bbox())
        counts[index] += instance.size()

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.show_layout(cells, False)
    for index, (name, colour, _) in enumerate(KINDS):
        layer = lay.LayerPropertiesNode()
        layer.source = f"{index + 1}/0@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)

    for (name, _, _), count in zip(KINDS, counts):
        print(f"{name}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
