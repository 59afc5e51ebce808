# Layout plot: one cell of a GDS drawn with the kit's layer colours

# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd cell=NAME -rd png=PNG
import os
import pya

# Show the metals, MIM and the resistors; hide implants and markers
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0), (5, 0), (1, 0), (7, 21)}
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
layout = view.active_cellview().layout()
view.active_cellview().cell = layout.cell(cell)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = 900
view.save_image(png, int(height * box.width() / box.height()), height)
