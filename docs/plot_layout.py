"""docs/layout.png: a picture of the drawn core, from build/gds/hak24e_core.gds (make layout-plot)."""

import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

SOURCE = os.environ.get("CORE_GDS", "build/gds/hak24e_core.gds")
TARGET = os.environ.get("CORE_PNG", "docs/layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GENERATOR = "docs/plot_layout.py (KLayout LayoutView) from build/gds/hak24e_core.gds"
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

view.save_image_with_options(TARGET, 900, 640, 0, 0, 0, db.DBox(), False)
tag_generator(TARGET, GENERATOR)
print(f"plot_layout: wrote {TARGET}")
