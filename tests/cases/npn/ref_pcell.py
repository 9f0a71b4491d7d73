# Reference only: the kit SG13_dev npn13G2 PCell, dumped per layer.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd nx=1 -r ref_pcell.py  (writes ref<nx>.gds in cwd)
import pya, sys
nx = globals().get('nx','1')
ly = pya.Layout()
ly.technology_name = 'sg13g2'
top = ly.create_cell('ref')
lib = pya.Library.library_by_name('SG13_dev')
print(lib)
pc = lib.layout().pcell_declaration('npn13G2')
for p in pc.get_parameters(): print(p.name, p.default, p.description)
params = {'Nx': nx}
c = ly.create_cell('npn13G2', 'SG13_dev', params)
top.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
ly.write('ref%s.gds' % nx)
flat = ly.dup() if False else ly
top.flatten(True)
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in top.shapes(li).each():
        print(info, s.to_s())
