# Picture of the pld_chain layout

# Run as: klayout -zz -r layout/pld_chain_png.py -rd gds=build/layout/pld_chain.gds -rd png=doc/pld_chain_layout.png
# The layer colours come from the kit's layer properties. The chain is tall and narrow, so
# the picture is drawn at a small fixed height to keep the file near 100 kB.
import os
import pya

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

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

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = 1600
width = max(200, int(height * box.width() / box.height()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"pld_chain_png: wrote {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB")
