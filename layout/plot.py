import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
