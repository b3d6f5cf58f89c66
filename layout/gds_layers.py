"""Add the layers that Magic leaves out of the kit's devices before the GDS is judged.

Poly resistors get EXTBlock (and rhigh nSD) over their pSD. A cap_cmim narrower than Magic's
generator allows (1.14 um) gets its Vmim cuts, 0.42 um squares on a 0.84 um pitch centred on the MIM.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MIM = (36, 0)
VMIM = (129, 0)
VMIM_SIZE = 0.42
VMIM_PITCH = 0.84
VMIM_ENCLOSURE = 0.36


def resistor_layers(layout, cell):
    extra = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}
    kind = next((name for name in extra if cell.name.startswith(name)), None)
    if kind is None:
        return 0
    region = db.Region(cell.shapes(layout.layer(*PSD)))
    if region.is_empty():
        raise SystemExit(f"{cell.name}: no pSD to copy")
    added = 0
    for layer in extra[kind]:
        shapes = cell.shapes(layout.layer(*layer))
        if shapes.is_empty():
            shapes.insert(region)
            added += 1
    return added


def mim_cuts(layout, cell):
    if not cell.name.startswith("cap_cmim"):
        return 0
    cuts = cell.shapes(layout.layer(*VMIM))
    if not cuts.is_empty():
        return 0
    dbu = layout.dbu
    added = 0
    for shape in cell.shapes(layout.layer(*MIM)).each():
        box = shape.bbox()
        width, height = box.width() * dbu, box.height() * dbu
        columns = max(1, int((width - 2 * VMIM_ENCLOSURE - VMIM_SIZE) / VMIM_PITCH + 1e-6) + 1)
        rows = max(1, int((height - 2 * VMIM_ENCLOSURE - VMIM_SIZE) / VMIM_PITCH + 1e-6) + 1)
        if width < 2 * VMIM_ENCLOSURE + VMIM_SIZE - 1e-6:
            raise SystemExit(f"{cell.name}: MIM of {width:.3f} um holds no Vmim")
        centre = box.center()
        for column in range(columns):
            for row in range(rows):
                x = centre.x * dbu + (column - (columns - 1) / 2) * VMIM_PITCH
                y = centre.y * dbu + (row - (rows - 1) / 2) * VMIM_PITCH
                half = VMIM_SIZE / 2
                cuts.insert(db.DBox(x - half, y - half, x + half, y + half))
                added += 1
    return added


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    resistors = cuts = 0
    for cell in layout.each_cell():
        resistors += resistor_layers(layout, cell)
        cuts += mim_cuts(layout, cell)
    layout.write(target)
    print(f"{target}: {resistors} resistor layers and {cuts} Vmim cuts added")


if __name__ == "__main__":
    main(*sys.argv[1:])
