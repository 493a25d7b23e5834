"""Pictures of GDS layouts as PNG, in the kit's layer colours."""

import argparse
import os

import klayout.lay as lay


def draw(gds, out, scale, width_max, layers):
    # Load the layout with the kit's layer properties
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()

    # Draw on white, without the grid
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Frame the top cell with a small margin, every cell at one scale, which must fit the widest
    cell = view.active_cellview().cell
    box = cell.dbbox()
    width = int(round(box.width() * scale))
    if width > width_max:
        raise SystemExit(f"{cell.name} is {width} pixels wide at {scale} per um, over {width_max}")
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    # Name the picture after the top cell
    png = os.path.join(out, f"{cell.name}_layout.png")
    print(f"writing {png} ({width} x {height} pixels)")
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--scale", type=float, default=2.3, help="pixels per um, one for every cell")
    parser.add_argument("--width", type=int, default=900, help="widest picture in pixels")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for gds in args.gds:
        draw(gds, args.out, args.scale, args.width, layers)


if __name__ == "__main__":
    main()
