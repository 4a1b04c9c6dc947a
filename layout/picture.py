# Layout picture of the pixel core
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import os
import pya

size = 480

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the implant and marker layers, and draw the capacitor plates as outlines
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_layer in (64, 65, 66, 81, 93, 94, 95, 125, 235):
        props.visible = False
    if (props.source_layer, props.source_datatype) in ((70, 44), (89, 44)):
        props.visible = False
    if props.source_layer == 71:
        props.dither_pattern = 1
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
