# ============================================================================
# layout_png.py : picture of a layout, KLayout batch
# ============================================================================
# Run as klayout -zz -rd gds=GDS -rd lyp=LYP -rd png=PNG -rd size=WxH
#     -rd turn=0|1 -rd note=TEXT -r layout_png.py
import struct
import zlib

import pya

width, height = (int(value) for value in size.split("x"))

# ----------------------------------------------------------------------------
# Top cell, turned on its side if asked, so that a tall cell gives a wide
# picture
# ----------------------------------------------------------------------------
view = pya.LayoutView()
if turn == "1":
    source = pya.Layout()
    source.read(gds)
    original = source.top_cell()
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    layout.dbu = source.dbu
    top = layout.create_cell("picture")
    copy = layout.create_cell(original.name)
    copy.copy_tree(original)
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(pya.DTrans.R90, 0, 0)))
    view.select_cell(top.cell_index(), index)
elif turn == "0":
    index = view.load_layout(gds, True)
else:
    raise ValueError("turn must be 0 or 1, not " + repr(turn))

view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)

# ----------------------------------------------------------------------------
# Provenance in a PNG text chunk, after the header
# ----------------------------------------------------------------------------
with open(png, "rb") as stream:
    data = stream.read()
text = b"Comment\0" + note.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
header_end = 8 + 25
with open(png, "wb") as stream:
    stream.write(data[:header_end] + chunk + data[header_end:])
