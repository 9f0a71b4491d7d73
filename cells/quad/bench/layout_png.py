"""layout_png.py -- PNG view of a quad GDS for the docs (KLayout's renderer): device outline
(TRANS 26/0, Activ 1/0) and the routing metals 2-5 with their vias, so the symmetric wiring shows.
usage: $PYTHON_EXE layout_png.py CELL.gds OUT.png ?SIZE?"""
import sys
import klayout.lay as lay

SHOW = {(1, 0), (26, 0), (10, 0), (19, 0), (30, 0), (29, 0), (50, 0), (49, 0), (67, 0), (66, 0)}
lv = lay.LayoutView()
lv.load_layout(sys.argv[1])
lv.max_hier()
lv.add_missing_layers()
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOW
    lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lv.save_image(sys.argv[2], size, size)
