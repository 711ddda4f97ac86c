# =============================================================================
# render.py  --  a built layout's GDS to a PNG (drawn blocks, register)
# =============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "cgm_ref.gds")
PNG  = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "cgm_ref_layout.png")

# -----------------------------------------------------------------------------
# Palette: layer, datatype, colour, dither
# -----------------------------------------------------------------------------
# Dither numbers are KLayout's built-in patterns (0 solid, 1 hollow, 2.. hatches).
LAYERS = [
    ("NWell",     31, 0, 0x4f8f4f,  1),
    ("pSD",       14, 0, 0xc8a000,  1),
    ("Activ",      1, 0, 0x00a000,  5),
    ("GatPoly",    5, 0, 0xd02020,  0),
    ("PolyRes",  128, 0, 0xff7070,  9),
    ("Metal1",     8, 0, 0x2060ff,  3),
    ("Metal2",    10, 0, 0xb000b0,  4),
    ("Metal3",    30, 0, 0xe08000,  0),
    ("Metal4",    50, 0, 0x008080,  0),
    ("Metal5",    67, 0, 0x707070,  2),
    ("TopMetal1",126, 0, 0x404040,  1),
    ("MIM",       36, 0, 0x909090, 10),
]
WIDTH  = int(sys.argv[3]) if len(sys.argv) > 3 else 780     # pixels
HEIGHT = int(sys.argv[4]) if len(sys.argv) > 4 else 1300

# -----------------------------------------------------------------------------
# View
# -----------------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.5")
index = view.load_layout(GDS, False)
view.clear_layers()
for name, layer, datatype, colour, dither in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
for layer, datatype in ((8, 25), (10, 25), (30, 25), (10, 2), (30, 2)):
    props = lay.LayerProperties()  # top cell's labels and pins only
    props.source = f"{layer}/{datatype}@1"
    props.frame_color = 0x000000
    props.dither_pattern = 1
    props.set_upper_hier_level(1, False)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
print(f"render: {PNG} ({os.path.getsize(PNG)} bytes)")
