"""Draw the core's GDS as a PNG for the documents

Generated figure: doc/cds_core_layout.png is written by this script from
build/layout/cds_core.gds (make layout-png). It runs under the Python that
carries the klayout module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def render(gds, png, layers, box):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(str(png), WIDTH, height)


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cds_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/cds_core_layout.png")
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not gds.is_file():
        sys.exit(f"plot_layout: no {gds}; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_layout: {top.name} is {box.width():.2f} um x {box.height():.2f} um")
    print(f"plot_layout: drawing {gds} into {png}")
    render(gds, png, layers, box)


if __name__ == "__main__":
    main()
