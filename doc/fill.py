"""Area of a drawn cell and the share of it that its blocks and devices cover, from the GDS.

Usage: fill.py GDS CELL. Devices are the kit generators' cells (sky130_fd_pr__*). Blocks are
the cells placed in fda_core, and bias_pd.
"""
import sys

import klayout.db as db


def walk(layout, cell, trans, devices, blocks):
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        to_top = trans * instance.cplx_trans
        box = child.bbox().transformed(to_top)
        if child.name.startswith("sky130_fd_pr__"):
            devices.append(box)
            continue
        if cell.name == "fda_core" or child.name == "bias_pd":
            blocks.append(box)
        walk(layout, child, to_top, devices, blocks)


def covered(layout, boxes):
    """Area in um2 of the union of the given boxes."""
    region = db.Region()
    for box in boxes:
        region.insert(box)
    region.merge()
    return region.area() * layout.dbu ** 2


def main():
    gds, name = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        sys.exit(f"error: no cell {name} in {gds}")
    top = layout.cell(name)
    devices, blocks = [], []
    walk(layout, top, db.ICplxTrans(), devices, blocks)
    if not devices or not blocks:
        sys.exit("error: no devices or blocks found")
    box = top.bbox()
    area = box.area() * layout.dbu ** 2
    print(f"{name}: {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um, {area:.0f} um2")
    print(f"block outlines cover {100 * covered(layout, blocks) / area:.0f} %")
    print(f"devices cover {100 * covered(layout, devices) / area:.0f} %")


if __name__ == "__main__":
    main()
