# Renders a drawn cell's GDS to a PNG with the kit's layer colours: $PYTHON_EXE scripts/plot_layout.py IN.gds OUT.png
import argparse
import os
import struct
import zlib

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900, help="pixels; the height follows the cell")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Fill and markers that hide the devices stay off
hidden = {"HeatTrans", "HeatRes", "EXTBlock", "Substrate", "TEXT"}
for layer in view.each_layer():
    if any(name in layer.source_name or name in layer.name for name in hidden):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
height = int(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)

# a text chunk after the header names the generator
with open(args.png, "rb") as handle:
    image = handle.read()
text = b"Comment\0Written by scripts/plot_layout.py from " + args.gds.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(args.png, "wb") as handle:
    handle.write(image[:33] + chunk + image[33:])
