import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # registers the library SG13_dev

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.technology_name = "sg13g2"

for spec in sys.argv[2:]:
    name, pcell, *pairs = spec.split(":")
    parameters = dict(pair.split("=", 1) for pair in pairs)
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), parameters)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans()))
    cell.flatten(True)

layout.write(sys.argv[1])
