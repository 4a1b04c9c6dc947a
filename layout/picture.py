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

# Hide the implant and marker layers, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (64, 65, 66, 81, 93, 94, 95, 125, 235):
        layer.visible = False

view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
