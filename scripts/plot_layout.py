"""Picture of a GDS top cell, all levels drawn: plot_layout.py GDS PNG [WIDTH HEIGHT]."""
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH HEIGHT]")
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (1400, 700)
    view = lay.LayoutView()
    view.load_layout(argv[1], 0)
    if view.cellview(0).layout().top_cell() is None:
        sys.exit(f"{argv[1]} holds no top cell")
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], width, height)


if __name__ == "__main__":
    main(sys.argv)
