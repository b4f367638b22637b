# klayout -zz -r layout/coupling.py -rd gds=GDS -rd out=FILE [-rd probes=FILE]
# Without probes: one line for every placed inductor2 PCell, its instance path, placement in um
# (x, y, rotation, mirror about x before rotation) and the parameters of the PCell's own label.
# With probes: for every line "name layer datatype x y" of the file, whether the point lies on
# drawn metal of that layer, 1 or 0.
import re
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu
label_layer = layout.find_layer(63, 0)
if label_layer is None:
    raise SystemExit(f"coupling: {gds} has no text layer 63/0")

def pcell_label(cell):
    texts = [shape.text_string for shape in cell.shapes(label_layer).each() if shape.is_text()]
    if "inductor2" not in texts:
        return None
    for text in texts:
        found = re.match(r"\s*width=(\S+)\s+space=(\S+)\s+diameter=(\S+)\s+turns=(\d+)\s*$", text)
        if found:
            return found.groups()
    raise SystemExit(f"coupling: cell {cell.name} is an inductor2 without its parameter label")

def instance_name(instance):
    name = instance.property(61)
    if name is None:
        raise SystemExit("coupling: an instance on the way to a spiral has no name (GDS property 61)")
    return str(name)

lines = []
if "probes" not in globals():
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        label = pcell_label(cell)
        if label is not None:
            path = [instance_name(element.inst()) for element in iterator.path()]
            path.append(instance_name(iterator.current_inst_element().inst()))
            placement = iterator.trans() * iterator.inst_trans()
            if abs(placement.mag - 1.0) > 1e-9 or placement.angle % 90:
                raise SystemExit(f"coupling: {'/'.join(path)} is scaled or turned off the 90 degree grid")
            lines.append("%s %.4f %.4f %g %d %s %s %s %s" % (
                "/".join(path), placement.disp.x * dbu, placement.disp.y * dbu, placement.angle,
                1 if placement.is_mirror() else 0, *label))
        iterator.next()
    if not lines:
        raise SystemExit(f"coupling: {gds} places no inductor2")
else:
    with open(probes) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 5:
                raise SystemExit(f"coupling: probe line \"{line.strip()}\" is not: name layer datatype x y")
            name, number, datatype, x, y = words
            layer = layout.find_layer(int(number), int(datatype))
            if layer is None:
                raise SystemExit(f"coupling: {gds} has no layer {number}/{datatype}")
            point = pya.DPoint(float(x), float(y))
            near = pya.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
            inside = 0
            shapes = top.begin_shapes_rec_touching(layer, near)
            while not shapes.at_end():
                polygon = shapes.shape().dpolygon.transformed(shapes.dtrans())
                if polygon.inside(point):
                    inside = 1
                    break
                shapes.next()
            lines.append(f"{name} {inside}")

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
