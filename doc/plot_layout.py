"""Draw the drawn blocks' GDS side by side, at one scale, as a PNG for the documents

Generated figure: doc/drawn_layout.png is written by this script from
build/layout/cds_core.gds, cmp_sa.gds, col_load.gds and ls_up.gds (make
layout-png). It runs under the Python that carries the klayout module
($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 480
GAP_UM = 20.0
DEFAULT_GDS = [Path(f"build/layout/{cell}.gds") for cell in ("cds_core", "cmp_sa", "col_load", "ls_up")]
DEFAULT_PNG = Path("doc/drawn_layout.png")


def sheet(files):
    """One layout that places each file's top cell left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_blocks")
    x = 0.0
    for gds in files:
        source = db.Layout()
        source.read(str(gds))
        block = source.top_cell()
        box = block.dbbox()
        copy = layout.create_cell(block.name)
        copy.copy_tree(block)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"plot_layout: {block.name} is {box.width():.2f} um x {box.height():.2f} um, placed at x = {x:.1f} um")
        x += box.width() + GAP_UM
    return layout, top


def render(layout, top, png, layers):
    view = lay.LayoutView()
    index = view.show_layout(layout, True)
    view.active_cellview().cell = top
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(str(png), WIDTH, height)
    del index


def main():
    arguments = [Path(argument) for argument in sys.argv[1:]]
    png = arguments.pop() if arguments and arguments[-1].suffix == ".png" else DEFAULT_PNG
    files = arguments or DEFAULT_GDS
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for gds in files:
        if not gds.is_file():
            sys.exit(f"plot_layout: no {gds}; run make layout first")
    layout, top = sheet(files)
    print(f"plot_layout: drawing {', '.join(map(str, files))} into {png}")
    render(layout, top, png, layers)


if __name__ == "__main__":
    main()
