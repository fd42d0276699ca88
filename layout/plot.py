import klayout.db as db
import klayout.lay as lay

# klayout -zz -rd gds=build/layout/vco.gds -rd lyp=.../sg13g2.lyp -rd png=doc/plots/layout_vco.png -r layout/plot.py
# -rd bar=UM adds a scale bar of that length and names the pins

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if "bar" in globals() else "false")
view.set_config("text-font", "1")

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

cell = view.cellview(0).layout().top_cell().dbbox()
margin = min(2, 0.04 * max(cell.width(), cell.height()))
frame = cell.enlarged(margin, margin)

# scale bar below the cell, pins named at a size that follows the cell's
if "bar" in globals():
    length = float(bar)
    view.set_config("default-text-size", f"{0.05 * cell.height():.3g}")
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(cell.left, cell.bottom - margin)
    ruler.p2 = db.DPoint(cell.left + length, cell.bottom - margin)
    ruler.fmt = f"{length:g} um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)
    frame = frame.enlarged(0, margin)

view.zoom_box(frame)
view.save_image(png, 1400, round(1400 * frame.height() / frame.width()))
