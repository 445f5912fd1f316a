"""Export of the kit's KLayout PCells to one GDS library."""

import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library


def export(request, gds_path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"

    # one PCell at a time, each copied into a static cell of our name
    for name, (pcell, params) in request.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            sys.exit(f"pcells: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        layout.delete_cell(proxy.cell_index())

    layout.write(gds_path)


if __name__ == "__main__":
    export(json.load(sys.stdin), sys.argv[1])
