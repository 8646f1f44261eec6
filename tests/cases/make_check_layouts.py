import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}

PITCH = 8.0
CAPM = 5.44
PLATE = 6.44  # met3 bottom plate, 0.5 um around the capm
COLUMNS = 7  # five active columns in a ring of dummies
ROWS = 5


class Sheet:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, x, y))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name))


# ARRAY CASES

def role(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    return "C2" if row == 2 or column == 3 else "C1"


def array(roles=None, shifts=None, missing=(), labels=(("RAMP", "met4", 4.0, 20.0),), trim=False):
    roles = roles or {}
    shifts = shifts or {}
    sheet = Sheet("array")
    units = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) not in missing:
                units[column, row] = roles.get((column, row), role(column, row))

    for (column, row), kind in units.items():
        dx, dy = shifts.get((column, row), (0.0, 0.0))
        x, y = column * PITCH + dx, row * PITCH + dy
        sheet.square("capm", x, y, CAPM)
        sheet.square("met3", x, y, PLATE)
        sheet.square("via3", x, y, 0.2)
        if kind == "dummy":
            sheet.square("met4", x, y, PLATE)
            sheet.box("via3", x - 3.07, y - 0.1, x - 2.87, y + 0.1)
            continue
        sheet.square("met4", x, y, CAPM)
        sheet.square("via4", x, y, 0.2)
        if kind == "C1":
            toward = 1 if row != 2 else -1  # the nearer RAMP channel
            edge = y + toward * CAPM / 2
            channel = row * PITCH + toward * PITCH / 2
            sheet.box("via3", x - 0.1, edge + toward * 0.2, x + 0.1, edge + toward * 0.4)
            sheet.box("met4", x - 0.3, edge + toward * 0.15, x + 0.3, channel + toward * 0.3)

    # VSS straps in met3 between neighbouring dummies and C2 units
    for (column, row), kind in units.items():
        if kind == "C1":
            continue
        x, y = column * PITCH, row * PITCH
        if units.get((column + 1, row)) in ("dummy", "C2"):
            sheet.box("met3", x + PLATE / 2 - 0.2, y - 0.5, x + PITCH - PLATE / 2 + 0.2, y + 0.5)
        if units.get((column, row + 1)) in ("dummy", "C2"):
            sheet.box("met3", x - 0.5, y + PLATE / 2 - 0.2, x + 0.5, y + PITCH - PLATE / 2 + 0.2)

    # RAMP channels in met4 and SENSE strips in met5
    for channel in (1.5 * PITCH, 3.5 * PITCH):
        sheet.box("met4", 3.7, channel - 0.3, 5 * PITCH + 0.3, channel + 0.3)
    sheet.box("met4", 3.7, 1.5 * PITCH - 0.3, 4.3, 3.5 * PITCH + 0.3)
    for row in (1, 2, 3):
        sheet.box("met5", PITCH - 2.0, row * PITCH - 1.5, 53.6, row * PITCH + 1.5)
    sheet.box("met5", 52.0, 6.5, 53.6, 25.5)
    sheet.label("met5", "SENSE", 52.8, 16.0)
    sheet.label("met3", "VSS", 0.0, 0.0)
    for text, layer, x, y in labels:
        sheet.label(layer, text, x, y)

    # C2 trim capacitor of 2 um beside the array
    if trim:
        sheet.square("capm", 60.0, 8.0, 2.0)
        sheet.square("met3", 60.0, 8.0, 3.0)
        sheet.square("met4", 60.0, 8.0, 2.0)
        sheet.square("via3", 60.0, 8.0, 0.2)
        sheet.square("via4", 60.0, 8.0, 0.2)
        sheet.box("met5", 53.0, 7.5, 60.5, 8.5)
        sheet.box("met3", 51.0, 7.5, 58.7, 8.5)
    return sheet


# RING CASES

def ring(net="VSS", gap=False, outside=False):
    sheet = Sheet("ring")
    width, height, side = 20.0, 14.0, 0.5
    gap_bottom, gap_top = 6.83, 7.17  # one contact pitch
    pieces = [(0, 0, width, side), (0, height - side, width, height), (0, side, side, height - side)]
    if gap:
        pieces += [(width - side, side, width, gap_bottom), (width - side, gap_top, width, height - side)]
    else:
        pieces.append((width - side, side, width, height - side))
    for piece in pieces:
        sheet.box("tap", *piece)
        sheet.box("li1", *piece)

    # Contacts at 0.34 um along the middle of each side
    steps = [1.0 + 0.34 * index for index in range(53)]
    for x in steps:
        for y in (side / 2, height - side / 2):
            sheet.square("licon", x, y, 0.17)
    for y in steps[:36]:
        sheet.square("licon", side / 2, y, 0.17)
        if not (gap and gap_bottom - 0.1 < y < gap_top + 0.1):
            sheet.square("licon", width - side / 2, y, 0.17)
    sheet.label("li1", net, width / 2, side / 2)

    sheet.box("diff", 4.0, 4.0, 8.0, 6.0)
    sheet.box("poly", 5.5, 3.5, 6.5, 6.5)
    sheet.box("nwell", 3.0, 8.0, 9.0, 12.0)
    sheet.box("tap", 3.5, 8.5, 4.5, 9.5)
    sheet.box("capm", 12.0, 8.0, 16.0, 12.0)
    if outside:
        sheet.box("diff", 22.0, 4.0, 24.0, 6.0)
    return sheet


def main(folder):
    os.makedirs(folder, exist_ok=True)
    swapped = {(1, 1): "C2", (1, 2): "C1"}
    array().write(folder, "array_good.gds")
    array(roles=swapped).write(folder, "array_swapped.gds")
    array(missing=[(0, 1)]).write(folder, "array_missing_dummy.gds")

    # A unit moved by a whole grid step would lose its neighbours, so the
    # case inside the limit moves every C1 unit by 0.002 um, off the grid.
    array(shifts={(1, 1): (0.08, 0.0)}).write(folder, "array_offset_c1.gds")
    array(shifts={(1, 2): (0.07, 0.0)}).write(folder, "array_offset_c2.gds")
    inside = {(column, row): (0.002, 0.0) for column in range(COLUMNS) for row in range(ROWS)
              if role(column, row) == "C1"}
    array(shifts=inside).write(folder, "array_offset_inside.gds")

    array(trim=True).write(folder, "array_trim.gds")
    array(labels=()).write(folder, "array_unlabelled.gds")
    array(labels=(("RAMP", "met4", 4.0, 20.0), ("VDD", "met3", 48.0, 32.0))).write(folder, "array_two_labels.gds")

    ring().write(folder, "ring_good.gds")
    ring(gap=True).write(folder, "ring_gap.gds")
    ring(net="VDD").write(folder, "ring_vdd.gds")
    ring(outside=True).write(folder, "ring_outside.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_check_layouts.py OUTDIR")
    main(sys.argv[1])
