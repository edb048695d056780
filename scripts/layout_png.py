# Layout picture
# Run as: klayout -zz -rd gds=CELL.gds -rd png=OUT.png -rd width=800 -r scripts/layout_png.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()

# Show the wiring and device layers only, in the usual colours
shown = {
    (64, 20): "#8ecae6",   # nwell
    (65, 20): "#2a9d8f",   # diffusion
    (66, 20): "#e63946",   # poly
    (67, 20): "#7b2cbf",   # local interconnect
    (68, 20): "#1d3557",   # metal 1
    (69, 20): "#f4a261",   # metal 2
    (70, 20): "#90be6d",   # metal 3
    (71, 20): "#f9c74f",   # metal 4
    (89, 44): "#577590",   # MIM capacitor
}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = int(shown[key][1:], 16)
        props.frame_color = int(shown[key][1:], 16)
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
size = int(width) if "width" in globals() else 800
view.save_image(png, size, size)
print("layout picture written to " + png)
