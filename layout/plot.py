import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (40, 0), (32, 0), (14, 0)}  # text, thermal and marker layers, nBuLay, pSD

for cell in ("vc_comp", "vc_timing"):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(KIT)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN or props.source_datatype not in (0,):
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 900
    width = int(height * box.width() / box.height())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(f"doc/{cell}_layout.png", width, height)
