"""PNG of a drawn cell from its GDS, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(arguments):
    if len(arguments) != 3:
        print("usage: picture.py GDS PNG WIDTH_PIXELS", file=sys.stderr)
        return 2
    gds, png, width = Path(arguments[0]), Path(arguments[1]), int(arguments[2])
    for path in (gds, PROPERTIES):
        if not path.is_file():
            print(f"picture: {path}: no such file", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
