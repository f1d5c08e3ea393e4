"""Layout pictures for the documents, drawn with KLayout's own layer colours for sky130A."""

import os
import struct
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def add_note(path, note):
    """Insert a tEXt comment chunk after the PNG header, so the picture names its generator."""
    text = b"Comment\0" + note.encode()
    data = open(path, "rb").read()
    end_of_header = 8 + 4 + 4 + 13 + 4
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    with open(path, "wb") as out:
        out.write(data[:end_of_header] + chunk + data[end_of_header:])


def save(layout, out, width, height, note):
    """Every layer of every level, on white, fitted into width by height pixels."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
    add_note(out, note)
