import os

import pya

props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = int(globals().get("size", "1200"))

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821  set by -rd
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, width, max(1, round(width * box.height() / box.width())))  # noqa: F821  set by -rd
