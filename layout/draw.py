# ==============================================================================
# draw.py  command line that draws the analog cells
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from bias_mirror import draw_bias_mirror
from ota import draw_ota

CELLS = {"ota": draw_ota, "bias_mirror": draw_bias_mirror}

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def write_png(gds, png, width=900, height=800):
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        raise FileNotFoundError(f"no layer colours at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the analog cells as GDS")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS), help="cells to draw")
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--png", help="also write a picture of the first cell here")
    args = parser.parse_args(argv)

    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        path = Path(args.out) / f"{name}.gds"
        CELLS[name]().write(path)
        print(f"wrote {path}")
    if args.png:
        write_png(Path(args.out) / f"{args.cells[0]}.gds", Path(args.png))
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
