# ----------------------------------------------------------------------------
# plot_core.py    PNG of the drawn switch core
# ----------------------------------------------------------------------------

"""Draws build/layout/sw_core.gds into a small PNG with KLayout in batch.

Usage: $PYTHON_EXE layout/plot_core.py build/layout/sw_core.gds doc/plots/sw_core.png
"""

import sys

import klayout.lay as lay

SIZE_PX = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, SIZE_PX, SIZE_PX)


if __name__ == "__main__":
    main(*sys.argv[1:3])
