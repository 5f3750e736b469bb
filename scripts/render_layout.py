import sys
from pathlib import Path

import klayout.lay as lay

PIXELS_PER_UM = 120
MAX_WIDTH = 2000                # pixels, which keeps a wide cell's picture near 100 kB


def main(argv):
    if len(argv) != 3:
        print("usage: render_layout.py GDS LYP PNG", file=sys.stderr)
        return 2
    gds, properties, out = (Path(name) for name in argv)
    for path in (gds, properties):
        if not path.is_file():
            print(f"render_layout: {path} does not exist", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        print(f"render_layout: {gds} has no top cell", file=sys.stderr)
        return 1
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    scale = min(PIXELS_PER_UM, MAX_WIDTH / box.width())
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    view.save_image(str(out), width, height)
    if not out.is_file() or out.stat().st_size == 0:
        print(f"render_layout: no image written to {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
