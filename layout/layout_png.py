# ------------------------------------------------------------------------------
# layout_png.py  Small PNG picture of a drawn stage
# ------------------------------------------------------------------------------
# Run by make layout-png through klayout -zz with -rd gds=... -rd png=...,
# KLAYOUT_PATH pointing at the kit's klayout folder for the layer colours.

import os
import struct
import zlib

import pya

WIDTH = 400


class PictureError(RuntimeError):
    pass


def text_chunk(key, value):
    data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    crc = zlib.crc32(b"tEXt" + data) & 0xFFFFFFFF
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", crc)


def main():
    source = globals().get("gds", "")
    target = globals().get("png", "")
    if not source or not target:
        raise PictureError("give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        raise PictureError(f"no layout in {source}")
    if "KLAYOUT_PATH" not in os.environ:
        raise PictureError("KLAYOUT_PATH must point at the kit's klayout folder")
    colours = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(colours)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(round(WIDTH * box.height() / box.width()))
    pixels = view.get_pixels_with_options(WIDTH, height, 0, 2, 0.0, box)

    # tEXt chunks go right after the 33 bytes of signature and IHDR
    data = pixels.to_png_data()
    if data[12:16] != b"IHDR":
        raise PictureError("KLayout returned no PNG")
    cell = os.path.splitext(os.path.basename(source))[0]
    notes = text_chunk("Title", f"{cell} layout") + text_chunk(
        "Software", f"layout/layout_png.py (make layout-png) from {source}")
    with open(target, "wb") as stream:
        stream.write(data[:33] + notes + data[33:])
    print(f"layout_png: wrote {target}, {WIDTH} x {height} pixels")


main()
