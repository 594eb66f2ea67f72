# gds, png and size come from klayout -rd
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# LAYER STYLE
# layer: (colour, dither pattern); pattern 0 is solid, the others are hatches
styles = {
    (64, 20): (0xe4f0e4, 0), (65, 20): (0x30a030, 0), (65, 44): (0x207020, 0),
    (66, 20): (0xd03030, 0), (68, 20): (0x3050e0, 5), (69, 20): (0xe09010, 9),
    (70, 20): (0x10a0a0, 5), (71, 20): (0x9040b0, 9), (89, 44): (0x505050, 2),
}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = view.cellview(0).layout().get_info(node.layer_index())
    key = (info.layer, info.datatype)
    node.visible = key in styles
    if key in styles:
        colour, pattern = styles[key]
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
    iterator.next()

view.zoom_fit()
view.save_image(png, int(size), int(size))
