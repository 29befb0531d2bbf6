# Picture of the pld_chain layout

# Run as: klayout -zz -r layout/pld_chain_png.py -rd gds=build/layout/pld_chain.gds -rd png=doc/pld_chain_layout.png
# The whole chain stands on the left and stage 2 on the right, drawn large enough to read its
# rows. Stage 2 lies between the o1p and o2p port labels, which sit just below the tops of
# stages 1 and 2, and across the active area in that band. The layer colours come from the
# kit's layer properties.
import os
import pya

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
height = 1400
scale = 14.0
gap = 40

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the implant and marker layers, which only cover the drawing
hidden = {(14, 0), (7, 0), (111, 0), (128, 0), (1, 20), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
    layer.next()

# Find the port labels that bound stage 2
cell = view.cellview(0).cell
layout = view.cellview(0).layout()
labels = {}
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp.y * layout.dbu
for name in ("o1p", "o2p"):
    if name not in labels:
        raise RuntimeError(f"no {name} label in {gds}")

chain = cell.dbbox().enlarged(2.0, 2.0)
band = pya.Box(cell.bbox().left, int((labels["o1p"] + 0.3) / layout.dbu), cell.bbox().right, int((labels["o2p"] + 0.3) / layout.dbu))
active = (pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))) & pya.Region(band)).bbox()
stage = pya.DBox(active.left * layout.dbu, band.bottom * layout.dbu, active.right * layout.dbu, band.top * layout.dbu).enlarged(1.0, 0.0)

# Draw both views and set them side by side
view.zoom_box(chain)
whole = view.get_image(max(200, int(height * chain.width() / chain.height())), height)
view.zoom_box(stage)
large = view.get_image(int(scale * stage.width()), int(scale * stage.height()))
picture = pya.QImage(whole.width() + gap + large.width(), height, pya.QImage.Format_RGB32)
picture.fill(0xffffff)
painter = pya.QPainter(picture)
painter.drawImage(0, 0, whole)
painter.drawImage(whole.width() + gap, (height - large.height()) // 2, large)
painter.end()
picture.save(png)
print(f"pld_chain_png: wrote {png}, {picture.width()} x {picture.height()}, {os.path.getsize(png) // 1024} kB")
