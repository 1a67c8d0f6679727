# ---------------------------------------------------------------------------
# finish_gds.py  adds the EXTBlock layer that Magic omits on rppd
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (klayout module): finish_gds.py IN.gds OUT.gds
# Magic writes its rppd devices without EXTBlock (111/0), which the kit's
# rules need. The kit's own PCell draws EXTBlock over the pSD of the device,
# so the same shapes are copied here, in every cell that Magic named rppd_*.

import sys

import klayout.db as db

PSD      = (14, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        print("usage: finish_gds.py IN.gds OUT.gds", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.read(argv[1])
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in resistors:
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(region.merged())

    layout.write(argv[2])
    print(f"finish_gds: EXTBlock on {len(resistors)} rppd cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
