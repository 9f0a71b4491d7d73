# klayout -zz -rd gds=X -r layers.py : prints "L/D count" per layer of the flattened top cell
import pya
ly = pya.Layout(); ly.read(gds)
top = ly.top_cell(); top.flatten(True)
for li in ly.layer_indexes():
    n = top.shapes(li).size()
    if n: print("LAYER %d/%d %d" % (ly.get_info(li).layer, ly.get_info(li).datatype, n))
