# run by klayout -zz: writes one kit PCell, flattened, as the only cell of a GDS
import json
import os

import pya

spec = json.loads(os.environ["PCELL_SPEC"])
layout = pya.Layout()
layout.technology_name = "sg13g2"
made = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
if made is None:
    raise SystemExit(f"no PCell {spec['pcell']} in SG13_dev; is KLAYOUT_PATH set?")
top = layout.create_cell(spec["name"])
top.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
top.flatten(True)
for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
    layout.delete_cell(index)
layout.write(spec["out"])
