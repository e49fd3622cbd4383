# Layout picture of a cell with the kit's layer colours

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers left out of the picture, because they cover the devices they belong to
HIDDEN = {"pSD.drawing", "EXTBlock.drawing", "SalBlock.drawing", "NWell.drawing", "Substrate.drawing"}


def draw(gds, png, width=1200, height=750):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    properties = os.path.join(root, *LAYER_PROPERTIES)
    if not os.path.isfile(gds):
        raise RuntimeError(f"{gds} is missing: run make gds")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not view.load_layer_props(properties):
        raise RuntimeError(f"{properties}: the kit's layer properties could not be read")
    view.max_hier()

    # hide the implant and well layers
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_name in HIDDEN or node.name in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS cell with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png)
    except RuntimeError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    print(f"layout_picture: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
