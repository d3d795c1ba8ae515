# Ixthal datasheet picture: the cell's GDS rendered to PNG by KLayout in batch, with the kit's layer
# properties (colours and stipples of libs.tech/klayout/tech/sg13g2.lyp).
#
#   klayout -b -r views/datasheet_png.py -rd gds=build/<CELL>/<CELL>.gds -rd cell=<CELL> \
#           -rd lyp=<kit sg13g2.lyp> -rd width=<pixels> -rd png=build/<CELL>/<CELL>.png
#
# The picture shows the top cell's bounding box exactly (no margin), every hierarchy level, at
# `width` pixels; its height keeps the box's aspect ratio. Any missing input is an error (exit 1).
import sys
import pya

def need(name):
    v = globals().get(name)
    if v is None or str(v) == "":
        sys.stderr.write("datasheet_png: missing -rd %s\n" % name)
        sys.exit(1)
    return str(v)

gds, cellname, lyp, png = need("gds"), need("cell"), need("lyp"), need("png")
width = int(need("width"))

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
ly = view.cellview(0).layout()
top = ly.cell(cellname)
if top is None:
    sys.stderr.write("datasheet_png: %s has no cell %s\n" % (gds, cellname))
    sys.exit(1)
view.select_cell(top.cell_index(), 0)
view.max_hier()
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    sys.stderr.write("datasheet_png: cell %s of %s is empty\n" % (cellname, gds))
    sys.exit(1)
height = max(1, int(round(width * box.height() / box.width())))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print("datasheet_png: %s (%d x %d px) of %s, box %.3f x %.3f um" % (png, width, height, gds, box.width(), box.height()))
