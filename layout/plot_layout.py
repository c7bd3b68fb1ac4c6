# ============================================================================
# plot_layout.py  PNG of a drawn block's GDS, by KLayout
# ============================================================================
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# implant, marker and fill-block layers hide the devices at this scale
hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "Recog", "NoRCX", "PolyRes", "TRANS", "EmWind"}
for layer in view.each_layer():
    if any(layer.source.startswith(name) or layer.name.startswith(name) for name in hidden):
        layer.visible = False

view.save_image(png, 900, 430)

# name the generator in a tEXt chunk after IHDR
with open(png, "rb") as f:
    data = f.read()
text = b"Software\0layout/plot_layout.py, KLayout " + db.__version__.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
with open(png, "wb") as f:
    f.write(data[:33] + chunk + data[33:])
print(f"plot_layout: {png} drawn by KLayout from {gds}")
