# klayout -zz -r layout/strip_nofill.py -rd source=GDS -rd target=GDS
# a copy of a layout without TopMetal2.nofill (134/23), for the spiral capacitance probe
import pya

layout = pya.Layout()
layout.read(source)
nofill = layout.find_layer(134, 23)
if nofill is None:
    raise SystemExit(f"strip_nofill: {source} has no shape on 134/23")
removed = 0
for cell in layout.each_cell():
    removed += cell.shapes(nofill).size()
    cell.shapes(nofill).clear()
layout.write(target)
print(f"strip_nofill: {removed} shapes on 134/23 removed")
