import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from hvst import kit

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1600


class PictureError(Exception):
    pass


def draw(gds, out, width=WIDTH, pdk_root=None):
    """A PNG of the top cell of a GDS, in the kit's layer colours, width pixels wide."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no such GDS")
    properties = kit.root(pdk_root=pdk_root) / LAYER_PROPERTIES
    if not properties.is_file():
        raise PictureError(f"{properties}: the kit's layer properties are missing")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise PictureError(f"{gds}: the top cell {tops[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.active_cellview_index = index
    view.max_hier()
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    view.destroy()
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.picture", description="Draw a GDS as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.out, args.width)
    except (PictureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {width} by {height} pixels from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
