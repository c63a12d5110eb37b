"""A picture of a drawn cell from its GDS: docs/layout.png for the core (make layout-plot), docs/vco_layout.png
for the oscillator (make vco-plot). The cell is named by LAYOUT_CELL."""

import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

# picture and its size in pixels for each drawn cell
PICTURES = {"hak24e_core": ("docs/layout.png", 900, 640), "vco": ("docs/vco_layout.png", 360, 900)}
CELL = os.environ.get("LAYOUT_CELL", "hak24e_core")
if CELL not in PICTURES:
    raise SystemExit(f"plot_layout: no picture is kept for {CELL}; cells: {' '.join(PICTURES)}")
SOURCE = f"build/gds/{CELL}.gds"
TARGET, WIDTH, HEIGHT = PICTURES[CELL]
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GENERATOR = f"docs/plot_layout.py (KLayout LayoutView) from {SOURCE}"
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}


def tag_generator(path, text):
    """Add a tEXt chunk with key Software in front of the PNG's IEND chunk."""
    data = open(path, "rb").read()
    end = data.rindex(b"IEND") - 4
    body = b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    open(path, "wb").write(data[:end] + chunk + data[end:])


view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# kit markers only clutter the picture
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

view.save_image_with_options(TARGET, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
tag_generator(TARGET, GENERATOR)
print(f"plot_layout: wrote {TARGET}")
