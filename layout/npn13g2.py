# ---------------------------------------------------------------------------
# npn13g2.py  kit npn13G2 PCell of a given Nx, flattened
# ---------------------------------------------------------------------------
# Run in the klayout binary with the kit's PCell library on KLAYOUT_PATH:
#   klayout -zz -rd nx=8 -rd out=build/layout/npn13G2_nx8.gds -r layout/npn13g2.py
# The kit's own cell is named npn13G2 for every Nx, so the device is flattened
# into npn13G2_nxN; two sizes can then live in one Magic database.

import pya

count = int(nx)

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})

cell = layout.create_cell(f"npn13G2_nx{count}")
cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
cell.flatten(True)

layout.write(out)
