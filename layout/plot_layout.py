#!/usr/bin/env python3
# ==========================================================================
# plot_layout.py  Renders the array layout for the datasheet
# ==========================================================================
"""Usage: plot_layout.py [LAYOUT.gds [OUTPUT.png]]; the defaults are
build/layout/ninrow_array.gds ('make gds') and doc/plots/ninrow_array_layout.png.
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "ninrow_array.gds"
OUTPUT = ROOT / "doc" / "plots" / "ninrow_array_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH, HEIGHT = 900, 1100
CAPTION = "ninrow_array, 16 x 16 cells and the row switches; drawn by layout/plot_layout.py from build/layout/ninrow_array.gds"


def with_caption(path, text):
    """Store text in a PNG tEXt chunk placed right after the header chunk."""
    data = path.read_bytes()
    body = b"tEXt" + b"Description\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    header_end = 8 + 25
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def main(argv):
    layout = Path(argv[1]) if len(argv) > 1 else LAYOUT
    output = Path(argv[2]) if len(argv) > 2 else OUTPUT
    if not layout.is_file():
        print(f"plot_layout: {layout} is missing; run 'make gds' first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, HEIGHT)
    with_caption(output, CAPTION)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
