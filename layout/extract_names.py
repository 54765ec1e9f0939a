import sys

import klayout.db as db

# A cell, flat, with the labels of the blocks in it moved into its own cell
# under the names that a flat netlist of its schematic gives them: a block's
# port takes the net on it, and an inner net becomes INSTANCE_NET, as
# xamp_FOLDR. Labels of the generator cells are dropped. Magic then names the
# extracted nets as the benches probe them. The cell's .subckt line goes to
# CELL.ports beside the GDS, for the extraction's port order.
gds, top_name, target = sys.argv[1:4]
netlists = sys.argv[4:]


def subcircuits(paths):
    ports, instances = {}, {}
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                ports[name] = words[2:]
                instances[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                instances[name].append((words[0], nodes[-1], nodes[:-1]))
    return ports, instances


ports, instances = subcircuits(netlists)
blocks = {}
for instance, cell, nets in instances[top_name]:
    if cell in ports:
        blocks[cell] = (instance, dict(zip(ports[cell], nets)))

layout = db.Layout()
layout.read(gds)
top = layout.cell(top_name)
text_layers = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 25]

for instance in top.each_inst():
    cell = instance.cell
    if cell.name not in blocks:
        continue
    name, nets = blocks[cell.name]
    for layer in text_layers:
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            label = shape.text.string
            text = shape.text.transformed(instance.cplx_trans)
            text.string = nets.get(label, f"{name}_{label}")
            top.shapes(layer).insert(text)

for index in top.called_cells():
    for layer in text_layers:
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
top.flatten(True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(target, options)

with open(target.rsplit("/", 1)[0] + f"/{top_name}.ports", "w") as file:
    file.write(" ".join([".subckt", top_name, *ports[top_name]]) + "\n")
