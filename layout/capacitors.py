import gdstk

from layers import CAPM, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3

UNIT = 7.0
PLATE = 0.2
TOP_INSET = 0.5
CONTACTS = (1.1, 2.3, 3.5, 4.7, 5.9)
ROW_GAP = 2.0
LANE = 0.4
LANE_PITCH = 0.9
FRAME = 1.2
LEFT = 1.5

# met3 keeps 1.34 um from any capm it does not enclose (capm.11 in magic),
# which sets the first bottom-plate lane and the height of the lowest row
BOTTOM_LANE = 1.6
TOP_LANE = 1.0
BASE = 3.6

# 2 um between the bottom-plate and top-plate lanes of a channel halves the
# coupling of the summing nodes to the bottom plates of other nets
SEPARATION = 2.0

# top row first, x is a dummy on VSSA
# each column holds one side only, so SN and SP lanes never share a channel.
# the refresh units take the middle column, away from the summing lanes, and
# P and N sit between Cf units of their own side to load CMS alike.
ARRAY = (
    "xxxxxxxxxxx",
    "xSABBRsABDx",
    "xAPsdxdSNAx",
    "xDABBrsSBAx",
    "xxxxxxxxxxx",
)

# top plate, bottom plate
PLATES = {
    "A": ("SN", "OUTP"),
    "B": ("SP", "OUTN"),
    "S": ("xchopper/TX", "xchopper/BX"),
    "s": ("xchopper/TY", "xchopper/BY"),
    "D": ("xdac/TX", "xdac/BX"),
    "d": ("xdac/TY", "xdac/BY"),
    "P": ("OUTP", "CMS"),
    "N": ("OUTN", "CMS"),
    "R": ("xota/REFTP", "xota/REFBP"),
    "r": ("xota/REFTN", "xota/REFBN"),
    "x": ("VSSA", "VSSA"),
}

LANES = len(ARRAY) - 2
CHANNEL = BOTTOM_LANE + TOP_LANE + 2 * (LANES - 1) * LANE_PITCH + LANE + SEPARATION
PITCH_X = UNIT + CHANNEL
PITCH_Y = UNIT + ROW_GAP


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unit(cell, x, y):
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)
    box(cell, MET3, x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    box(cell, MET4, x + TOP_INSET, y + TOP_INSET, x + UNIT - TOP_INSET, y + UNIT - TOP_INSET)
    for dx in CONTACTS:
        for dy in CONTACTS:
            cut(cell, VIA3, x + dx, y + dy, 0.2)


def tie(cell, x0, y0, x1, y1, contacts):
    box(cell, MET4, x0, y0, x1, y1)
    for x, y in contacts:
        cut(cell, VIA3, x, y, 0.2)


def pin(cell, pins, net, x, metal):
    box(cell, MET1, x - 0.13, 0, x + 0.13, 1.0)
    cut(cell, VIA1, x, 0.825, 0.15)
    box(cell, MET2, x - 0.185, 0.695, x + 0.185, 1.485)
    cut(cell, VIA2, x, 1.3, 0.2)
    if metal == MET4:
        box(cell, MET3, x - 0.2, 1.1, x + 0.2, 2.1)
        cut(cell, VIA3, x, 1.9, 0.2)
    pins.append((net, x))


def capacitor_array():
    cell = gdstk.Cell("capacitor_array")
    pins = []
    rows = len(ARRAY)
    columns = len(ARRAY[0])
    right = LEFT + (columns - 1) * PITCH_X + UNIT
    ceiling = BASE + (rows - 1) * PITCH_Y + UNIT

    for row, line in enumerate(reversed(ARRAY)):
        for column, kind in enumerate(line):
            x = LEFT + column * PITCH_X
            y = BASE + row * PITCH_Y
            unit(cell, x, y)
            top_net, bottom_net = PLATES[kind]

            # straps, one lane per row on each side
            if 0 < row < rows - 1:
                lane = row - 1
                if column > 0:
                    center = x - TOP_LANE - lane * LANE_PITCH
                    box(cell, MET4, center - LANE / 2, y + 0.5, x + TOP_INSET, y + 0.9)
                    box(cell, MET4, center - LANE / 2, 1.7, center + LANE / 2, y + 0.9)
                    pin(cell, pins, top_net, center, MET4)
                if column < columns - 1:
                    center = x + UNIT + BOTTOM_LANE + lane * LANE_PITCH
                    box(cell, MET3, x + UNIT, y - PLATE, center + LANE / 2, y + PLATE)
                    box(cell, MET3, center - LANE / 2, 1.1, center + LANE / 2, y + PLATE)
                    pin(cell, pins, bottom_net, center, MET3)

            # ring dummies
            if row == 0:
                box(cell, MET3, x - PLATE, 1.1, x + UNIT + PLATE, y)
                tie(cell, x + TOP_INSET, y - 1.0, x + UNIT - TOP_INSET, y + TOP_INSET,
                    [(x + dx, y - 0.6) for dx in CONTACTS])
                pin(cell, pins, "VSSA", x + UNIT / 2, MET3)
            if row == rows - 1:
                tie(cell, x + TOP_INSET, y + UNIT - TOP_INSET, x + UNIT - TOP_INSET, y + UNIT + 1.0,
                    [(x + dx, y + UNIT + 0.6) for dx in CONTACTS])
            if column == 0:
                tie(cell, x - 1.0, y + TOP_INSET, x + TOP_INSET, y + UNIT - TOP_INSET,
                    [(x - 0.6, y + dy) for dy in CONTACTS])
            if column == columns - 1:
                tie(cell, x + UNIT - TOP_INSET, y + TOP_INSET, x + UNIT + 1.0, y + UNIT - TOP_INSET,
                    [(x + UNIT + 0.6, y + dy) for dy in CONTACTS])

    # vssa frame
    box(cell, MET3, LEFT - FRAME, ceiling, right + FRAME, ceiling + FRAME)
    box(cell, MET3, LEFT - FRAME, 1.1, LEFT - PLATE, ceiling + FRAME)
    box(cell, MET3, right + PLATE, 1.1, right + FRAME, ceiling + FRAME)
    pin(cell, pins, "VSSA", LEFT - FRAME / 2 - 0.1, MET3)
    pin(cell, pins, "VSSA", right + FRAME / 2 + 0.1, MET3)

    return cell, sorted(pins, key=lambda item: item[1])
