# pa_core devices: the kit's PCells for the ballast, decoupling and damping

# Run as: klayout -zz -r layout/pa_devices.py -rd out=GDS -rd rb_l=68u ...
import pya

# Read the sizes handed over by layout/pa_core.tcl
sizes = {key: globals()[key] for key in ("rb_w", "rb_l", "rb_b", "cb_w", "cdcb_w", "cdcr_w", "rdv_w", "rdv_l", "cdv_w")}
lib = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# Draw one flat cell a device, named so that no kit cell is shadowed
def device(name, pcell, params):
    declaration = lib.layout().pcell_declaration(pcell)
    values = {one.name: one.default for one in declaration.get_parameters()} | params
    variant = layout.cell(layout.add_pcell_variant(lib, declaration.id(), values))
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    return cell

device("pa_rb", "rhigh", {"w": sizes["rb_w"], "l": sizes["rb_l"], "b": sizes["rb_b"]})
device("pa_cb", "cmim", {"w": sizes["cb_w"], "l": sizes["cb_w"]})
device("pa_cdcb", "cmim", {"w": sizes["cdcb_w"], "l": sizes["cdcb_w"]})
device("pa_cdcr", "cmim", {"w": sizes["cdcr_w"], "l": sizes["cdcr_w"]})
device("pa_rdv", "rsil", {"w": sizes["rdv_w"], "l": sizes["rdv_l"]})
device("pa_cdv", "cmim", {"w": sizes["cdv_w"], "l": sizes["cdv_w"]})

# Keep only the named cells, no PCell variants
names = {"pa_rb", "pa_cb", "pa_cdcb", "pa_cdcr", "pa_rdv", "pa_cdv"}
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in names]:
    layout.delete_cell(index)
layout.write(out)

# Hand each device's extent, MIM and Metal1 pins back to the Magic script
def boxes(cell, layer, datatype):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return [[round(v * layout.dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)] for p in region.each()]

with open(out.replace(".gds", ".tcl"), "w") as tcl:
    for name in sorted(names):
        cell = layout.cell(name)
        box = cell.dbbox()
        tcl.write(f"set dev({name},bbox) {{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}\n")
        pins = sorted(boxes(cell, 8, 2), key=lambda b: (b[1], b[0]))
        tcl.write(f"set dev({name},pins) {{{' '.join('{' + ' '.join(map(str, b)) + '}' for b in pins)}}}\n")
        mim = boxes(cell, 36, 0)
        if mim:
            tcl.write(f"set dev({name},mim) {{{' '.join(map(str, mim[0]))}}}\n")
