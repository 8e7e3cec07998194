import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rostrx_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/rostrx_core_layout.png"
WIDTH = 1400

# Metal, MIM and the device layers that show the floorplan, in the kit's colours.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (33, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.0")
view.set_config("apply-text-trans", "true")
index = view.load_layout(GDS, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN or props.source_datatype == 25
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()

# caption under the drawing, in the view only
cell = view.cellview(index).cell
box = cell.dbbox()
caption = f"{cell.name} from {GDS}, {box.width():.1f} x {box.height():.1f} um"
ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, box.bottom - 4)
ruler.p2 = db.DPoint(box.right, box.bottom - 4)
ruler.fmt = caption
ruler.style = lay.Annotation.StyleLine
view.insert_annotation(ruler)

view.zoom_box(box.enlarged(8, 8))
height = int(WIDTH * (box.height() + 16) / (box.width() + 16))
view.save_image_with_options(PNG, WIDTH, height, 1, 2, 0, db.DBox(), False)
print(f"{PNG}: {caption}")
