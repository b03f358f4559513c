#!/usr/bin/env python3
"""Small PNG of each drawn cell for the docs: layout_png.py OUTDIR CELL.gds ..."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py OUTDIR CELL.gds ...")
    outdir = argv[1]
    for gds in argv[2:]:
        if not os.path.isfile(gds):
            sys.exit(f"no layout {gds}")
        cell = os.path.splitext(os.path.basename(gds))[0]
        draw(gds, os.path.join(outdir, f"layout_{cell}.png"))
        print(f"wrote {outdir}/layout_{cell}.png")


if __name__ == "__main__":
    main(sys.argv)
