# picture of a drawn block for the docs, run as klayout -zz -rd cell=hg_core -r layout/picture.py
import os
import struct
import zlib

import pya

GDS = "build/gds/%s.gds" % cell
PNG = "doc/%s_layout.png" % cell
TARGET = "make layout-png"
WIDTH = 480
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# caption drawn as polygons under the core, in the view only (Qt has no fonts in batch mode)
cellview = view.active_cellview()
box = cellview.cell.dbbox()
caption = "%s %.0f x %.0f um, drawn by %s" % (cell, box.width(), box.height(), TARGET)
caption_height = 0.03 * box.width()
generator = pya.TextGenerator.default_generator()
text = generator.text(caption, cellview.layout().dbu, caption_height / generator.dheight())
text_box = text.bbox().to_dtype(cellview.layout().dbu)
shift = pya.DVector(box.center().x - text_box.center().x, box.bottom - caption_height / 2 - text_box.top)
caption_layer = cellview.layout().layer(250, 0)
cellview.cell.shapes(caption_layer).insert(text.transformed(pya.DTrans(shift).to_itype(cellview.layout().dbu)))
properties = pya.LayerPropertiesNode()
properties.source = "250/0@1"
properties.fill_color = 0x000000
properties.frame_color = 0x000000
properties.dither_pattern = 0
view.insert_layer(view.end_layers(), properties)

# the picture takes the block's shape, caption included, with a small margin
os.makedirs(os.path.dirname(PNG), exist_ok=True)
shown = box + text_box.moved(shift)
shown = shown.enlarged(0.03 * shown.width(), 0.03 * shown.width())
height = int(round(WIDTH * shown.height() / shown.width()))
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, shown, False)

# the same note as a PNG text chunk, right after the header
with open(PNG, "rb") as handle:
    data = handle.read()
text = b"Comment\0" + ("written by %s from %s" % (TARGET, GDS)).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 8 + 13 + 4
with open(PNG, "wb") as handle:
    handle.write(data[:header_end] + chunk + data[header_end:])
print("%s picture: %s" % (cell, PNG))
