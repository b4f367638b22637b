# klayout -zz -r layout/pcells.py -rd list=DEVICES -rd out=GDS
# each line of DEVICES: cell_name pcell_name key value [key value ...]
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("pcells: library SG13_dev not found, check KLAYOUT_PATH")

top = layout.create_cell("pcells")
pcell_names = {}
with open(list) as devices:
    for number, line in enumerate(devices, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) % 2:
            raise SystemExit(f"pcells: {list}:{number}: parameters must come in key value pairs")
        name, pcell = words[:2]
        params = dict(zip(words[2::2], words[3::2]))
        for key in ("Nx", "nr_r", "vn_columns", "vn_rows", "vt1_columns", "vt1_rows", "vt2_columns", "vt2_rows"):
            if key in params:
                params[key] = int(params[key])
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"pcells: {list}:{number}: no PCell {pcell} in SG13_dev")
        cell.name = name
        pcell_names[name] = pcell
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

# pin shapes with the text that names them, for the Magic generators
with open(out.replace(".gds", ".pins"), "w") as pins:
    for cell in layout.each_cell():
        if cell.name == "pcells":
            continue
        texts = []
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(pya.Shapes.STexts):
                texts.append((shape.text.x, shape.text.y, shape.text.string))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 2:
                continue
            for shape in cell.shapes(index).each(pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths):
                box = shape.bbox()
                # the PCell also writes its own name over its emitters, which is no terminal
                names = [text for x, y, text in texts if box.contains(pya.Point(x, y)) and text != pcell_names[cell.name]]
                if names:
                    pins.write(f"{cell.name} {names[0]} {info.name or info.layer} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}\n")

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
