import pya

device = globals()["device"]
params = dict(item.split("=", 1) for item in globals()["params"].split())

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("library SG13_dev not found, check KLAYOUT_PATH")
declaration = library.layout().pcell_declaration(device)
values = {parameter.name: params.get(parameter.name, parameter.default)
          for parameter in declaration.get_parameters()}
variant = layout.create_cell(device, "SG13_dev", values)
top = layout.create_cell(globals()["name"])
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(globals()["out"])
