# KLayout macro: registers the MCML_Devices PCell library (our own sg13_lv_nmos/pmos,
# rppd, rhigh) for the kit technology. GUI: `klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/
# klayout/tech/sg13g2.lyt -rm klayout/mcml_devices.py` (PDK_ROOT must be set).
# Batch check: the same with -b instead of -e, and `-rd check=1`.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from mcml.devices.library import LIBRARY, PCELLS, TECHNOLOGY, register  # noqa: E402

register()

if globals().get("check"):
    # headless proof: the library is found by name and every PCell produces geometry
    assert db.Library.library_by_name(LIBRARY, TECHNOLOGY) is not None, "library not registered"
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell("TOP")
    for name in PCELLS:
        cell = layout.create_cell(name, LIBRARY, {})
        assert cell is not None, f"no PCell {name}"
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        shapes = sum(cell.shapes(li).size() for li in layout.layer_indexes())
        assert shapes > 0, f"PCell {name} drew nothing"
        print(f"{name}: {shapes} shapes, bbox {cell.dbbox()}")
    out = globals().get("out")
    if out:
        layout.write(out)
    print("MCML_Devices OK")
