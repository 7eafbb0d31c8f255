"""Kit devices from KLayout's PCells of IHP SG13G2, one at a time, with the shapes that the drawing connects to."""

import json
import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rhigh": "rhigh", "rppd": "rppd"}


def boxes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = {(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in cell.shapes(index).each() if not s.is_text())}
    return sorted([[v * layout.dbu for v in b] for b in found])


def main(variants_path, gds_path, geometry_path):
    variants = json.load(open(variants_path))
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = {}
    for name, variant in sorted(variants.items()):
        parameters = {"w": variant["w"], "l": variant["l"]}
        if "ng" in variant:
            parameters["ng"] = int(variant["ng"])
        pcell = layout.create_cell(PCELL[variant["model"]], "SG13_dev", parameters)
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        cell.flatten(True)
        geometry[name] = {
            "metal1": boxes(layout, cell, 8, 0),
            "poly": boxes(layout, cell, 5, 0),
            "active": boxes(layout, cell, 1, 0),
            "metal5": boxes(layout, cell, 67, 0),
            "mim": boxes(layout, cell, 36, 0),
            "bbox": [v * layout.dbu for v in (cell.bbox().left, cell.bbox().bottom, cell.bbox().right, cell.bbox().top)],
        }
    for cell in list(layout.each_cell()):
        if cell.name not in variants:
            layout.delete_cell(cell.cell_index())
    layout.write(gds_path)
    json.dump(geometry, open(geometry_path, "w"), indent=1)


if __name__ == "__main__":
    main(*sys.argv[1:4])
