import klayout.db as db
import klayout.lay as lay

# klayout -zz -rd gds=build/layout/vco.gds -rd lyp=.../sg13g2.lyp -rd png=doc/plots/layout_vco.png -r layout/plot.py

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the channel's tracks and drops hide the devices, so metal3 and above are drawn faint
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    if node.source_layer in (30, 49, 50, 66, 67, 125, 126):
        node.fill_color = node.frame_color
        node.dither_pattern = 2
        node.transparent = True
    layers.current().assign(node)
    layers.next()

frame = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
view.zoom_box(frame)
view.save_image(png, 1400, round(1400 * frame.height() / frame.width()))
