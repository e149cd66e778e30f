# ==========================================================================
# snapshot.py  PNG of the drawn core
# ==========================================================================
# Run inside KLayout: klayout -zz -r layout/snapshot.py

import pya

GDS = "build/gds/core.gds"
PNG = "doc/core_layout.png"

# layer, colour
LAYERS = [
    ((64, 18), 0x9ec5e8),    # deep n-well
    ((64, 20), 0xc9daf8),    # n-well
    ((65, 20), 0x38a038),    # diffusion
    ((65, 44), 0x7fc97f),    # tap
    ((66, 20), 0xd04040),    # poly
    ((67, 20), 0xb080d0),    # li1
    ((68, 20), 0x4060d0),    # met1
    ((69, 20), 0xd0a020),    # met2
    ((70, 20), 0x20a0a0),    # met3
    ((71, 20), 0x808080),    # met4
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer < 67 else 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()

# image of the core's own aspect, 1200 pixels on its longer side
bbox = view.cellview(0).layout().top_cell().dbbox()
scale = 1200 / max(bbox.width(), bbox.height())
view.save_image(PNG, max(200, int(bbox.width() * scale)), max(200, int(bbox.height() * scale)))
