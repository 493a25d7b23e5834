"""Picture of a GDS layout as PNG, in the kit's layer colours."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # Load the layout with the kit's layer properties
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()

    # Draw on white, without the grid
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Frame the top cell with a small margin
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    print(f"writing {args.png} ({args.width} x {height} pixels)")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
