"""A picture of a drawn layout for the docs: klayout -zz -rd GDS=build/layout/residue_amp.gds
-rd PNG=doc/residue_amp_layout.png -r layout/picture.py (optional -rd WIDTH=900)."""
import pya

# diffusion, tap, poly, resistor poly, li, metal1, metal2, metal3, n-well
COLOURS = {(65, 20): 0x44AA44, (65, 44): 0x226622, (66, 20): 0xCC3333, (66, 13): 0xAA6600,
           (67, 20): 0x8866DD, (68, 20): 0x3366FF, (69, 20): 0xFF9900, (70, 20): 0x00BBBB, (64, 20): 0x99CC99}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = COLOURS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if (props.source_layer, props.source_datatype) == (64, 20) else 5
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
width = int(globals().get("WIDTH", 900))
box = view.box()
view.save_image(PNG, width, int(width * box.height() / box.width()))
