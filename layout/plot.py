import os

import pya

# drawing layers only, in the kit's colours
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
for props in view.each_layer():
    index = props.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 1000, 1400, 0, 0, 0, pya.DBox(), False)
