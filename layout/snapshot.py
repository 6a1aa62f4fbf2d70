import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# nofill markings cover the whole block and would hide it; a view of the pins shows Metal4 alone
zoomed = "box" in globals()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_datatype == 23 or (zoomed and props.source_layer != 50):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

if zoomed:
    view.zoom_box(pya.DBox(*(float(v) for v in box.split(","))))
else:
    view.zoom_fit()
view.save_image(png, int(width), int(height))
