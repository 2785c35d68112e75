# Renders the drawn core to a PNG: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LAYERS
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Implants and markers hide the devices, so only wells, diffusion, poly and metals are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 44), (69, 44), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 1500)

# The picture is committed, so it must stay small
size = os.path.getsize(png)
if size >= 100000:
    raise RuntimeError(png + " is " + str(size) + " bytes, over 100 kB")
print("wrote " + png + " from " + gds)
