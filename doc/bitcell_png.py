# Renders a PNG of a built GDS for the docs, for example
#   klayout -zz -r doc/bitcell_png.py -rd gds=build/magic/hydsa_bitcell.gds -rd png=doc/bitcell.png -rd hide=70/20
# with -rd size=WxH for another picture size than 1200x560
import os
import pya

gds = gds  # noqa: F821, set by -rd
png = png  # noqa: F821, set by -rd
extra = globals().get("hide", "")
size = globals().get("size", "1200x560")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# implants and the generated marker layers hide the drawing
hidden = {(93, 44), (94, 20), (81, 4), (235, 4), (236, 0)}
for pair in extra.split(","):
    if pair:
        number, datatype = pair.split("/")
        hidden.add((int(number), int(datatype)))
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
width, height = (int(part) for part in size.split("x"))
view.save_image(png, width, height)
