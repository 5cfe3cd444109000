import sys

import klayout.db as db

PSD_SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.find_layer(*PSD_SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if salblock is None or cell.shapes(salblock).is_empty():
            raise SystemExit(f"{path}: {cell.name} has no SalBlock to copy")
        for shape in cell.shapes(salblock).each():
            cell.shapes(extblock).insert(shape.polygon)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fix_gds.py GDS")
    print(f"EXTBlock added to {add_extblock(sys.argv[1])} rppd cells")
